import subprocess
from pathlib import Path

import numpy as np
import pytest

GUARD = Path(__file__).resolve().parent.parent / "build" / "step_guard.osdi"
PERIOD = 1 / 5.12e6
DELAY = 1e-6


def steps(folder, parameters="", stop=3e-6, sources="", logic=(), slow=()):
    """Accepted time points of an RC with no breakpoint of its own, under the guard."""
    assert GUARD.is_file(), "make aids builds the step guard"
    terminals = " ".join(list(logic) + ["0"] * (40 - len(logic)) + list(slow) + ["0"] * (4 - len(slow)))
    (folder / "deck.sp").write_text(f"""step guard
vsource a 0 1
vsupply vdd 0 1.2
rload a b 1k
cload b 0 1p
{sources}
nguard a vdd {terminals} guard_model
.model guard_model step_guard period={PERIOD} delay={DELAY} {parameters}
.tran 20n {stop}
.control
pre_osdi {GUARD}
run
wrdata {folder / "points.txt"} v(b)
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True)
    assert done.returncode == 0, done.stdout.decode(errors="replace")[-2000:]
    return np.loadtxt(folder / "points.txt")[:, 0]


def largest(time, first, last, edge):
    """The longest step that starts between first and last after the given edge, in s."""
    after = (time[:-1] - DELAY - edge) % PERIOD
    inside = (time[:-1] >= DELAY) & (after >= first) & (after < last)
    return np.diff(time)[inside].max()


def test_the_caps_after_each_edge(tmp_path):
    time = steps(tmp_path)
    rising, falling = 0.0, PERIOD / 2
    assert largest(time, 0, 1.99e-9, rising) == pytest.approx(0.05e-9, rel=1e-3)
    assert largest(time, 0, 1.99e-9, falling) == pytest.approx(0.05e-9, rel=1e-3)
    assert largest(time, 2.5e-9, PERIOD / 2 - 1e-9, rising) > 5e-9
    assert largest(time, 2.5e-9, PERIOD / 2 - 1e-9, falling) > 5e-9


def test_the_supply_ramp_is_capped(tmp_path):
    time = steps(tmp_path)
    before = time[time < DELAY]
    assert np.diff(before).max() == pytest.approx(2e-9, rel=1e-3)


def longest_between(time, start, stop):
    inside = (time[:-1] >= start) & (time[:-1] < stop)
    return np.diff(time)[inside].max()


def test_the_first_strobes_after_the_ramp_are_capped(tmp_path):
    time = steps(tmp_path, "start_window=10n start_clocks=2 start_fine_step=0.01n")
    for clock in (0, 1):
        edge = DELAY + clock * PERIOD
        assert longest_between(time, edge, edge + 10e-9 - 0.011e-9) == pytest.approx(0.01e-9, rel=1e-3)
        assert longest_between(time, edge + 10e-9, edge + 12e-9) > 0.02e-9
    third = DELAY + 2 * PERIOD
    assert longest_between(time, third, third + 1.99e-9) == pytest.approx(0.05e-9, rel=1e-3)
    assert longest_between(time, third + 2.5e-9, third + 10e-9) > 0.1e-9


def test_no_start_window_by_default(tmp_path):
    time = steps(tmp_path)
    assert longest_between(time, DELAY, DELAY + 1.99e-9) == pytest.approx(0.05e-9, rel=1e-3)
    assert longest_between(time, DELAY + 2.5e-9, DELAY + PERIOD / 2 - 1e-9) > 5e-9


def test_no_step_passes_an_edge_by_more_than_the_fine_step(tmp_path):
    time = steps(tmp_path)
    edges = DELAY + np.arange(0, 2 * 9) * PERIOD / 2
    for edge in edges:
        landed = time[time >= edge][0]
        assert landed - edge <= 0.05e-9 * 1.001


@pytest.mark.parametrize("parameters, cap", [
    ("step=0.05n fine_step=0.1n", 0.05e-9),
    ("step=0.1n fine_step=0.05n", 0.05e-9),
])
def test_the_smallest_cap_holds_where_caps_overlap(tmp_path, parameters, cap):
    # a slow node between the rails during the window after each edge
    time = steps(tmp_path, parameters, stop=5e-6, sources=CROSSING, slow=["node"])
    after = (time[:-1] - DELAY) % (PERIOD / 2)
    inside = between_the_rails_anywhere(time[:-1]) & (after < 1.99e-9)
    assert inside.sum() > 100
    assert np.diff(time)[inside].max() == pytest.approx(cap, rel=1e-3)


# WATCHED NODES
# A node ramps slowly across the rails from 3.9 to 4.9 us, with no breakpoint in between.
CROSSING = "vnode node 0 pwl(0 0 3.9u 0 4.9u 1.2)"


def between_the_rails_anywhere(time):
    level = np.clip((time - 3.9e-6) / 1e-6, 0, 1) * 1.2
    return (level > 0.07 * 1.2) & (level < 0.93 * 1.2)


def between_the_rails(time):
    level = np.clip((time - 3.9e-6) / 1e-6, 0, 1) * 1.2
    quiet = ((time - DELAY) % (PERIOD / 2)) > 12e-9
    return (level > 0.07 * 1.2) & (level < 0.93 * 1.2) & quiet


@pytest.mark.parametrize("kind, cap", [("logic", 0.05e-9), ("slow", 0.1e-9)])
def test_a_node_between_the_rails_caps_the_step(tmp_path, kind, cap):
    time = steps(tmp_path, stop=5e-6, sources=CROSSING, **{kind: ["node"]})
    inside = between_the_rails(time[:-1])
    assert inside.sum() > 1000
    assert np.diff(time)[inside].max() == pytest.approx(cap, rel=1e-3)


@pytest.mark.parametrize("parameters, fine", [("step=0.1n fine_step=0.05n", 0.05e-9),
                                              ("step=0.05n fine_step=0.1n", 0.1e-9)])
def test_a_logic_node_takes_the_fine_step(tmp_path, parameters, fine):
    time = steps(tmp_path, parameters, stop=5e-6, sources=CROSSING, logic=["node"])
    assert np.diff(time)[between_the_rails(time[:-1])].max() == pytest.approx(fine, rel=1e-3)


def test_nodes_at_the_rails_leave_the_step_alone(tmp_path):
    time = steps(tmp_path, stop=5e-6, sources="vhigh high 0 1.2\nvlow low 0 0",
                 logic=["high", "low"], slow=["high"])
    assert largest(time, 12e-9, PERIOD / 2 - 1e-9, 0.0) > 5e-9
