import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import modulator  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
REPORT = """descriptors = 5
evaluations = 1000
limit_v = 3
beyond_limit = {beyond}
peak_v = {peak}
peak_time_s = 1e-06
peak_instance = n.xdut.x1.nsg13_lv_nmos
"""


def watched_run(folder, devices, sources, analysis=".op", limit=None):
    """Run ngspice on a few kit transistors with the Newton watch preloaded, and read its report."""
    (folder / ".spiceinit").write_text(f"osdi {KIT}/osdi/psp103.osdi\n")
    (folder / "deck.sp").write_text(f"""watched devices
.lib {KIT}/models/cornerMOSlv.lib mos_tt
{sources}
{devices}
{analysis}
.end
""")
    report = folder / "newton.txt"
    environment = dict(os.environ, LD_PRELOAD=str(modulator.WATCH), NEWTON_WATCH_REPORT=str(report))
    if limit is not None:
        environment["NEWTON_WATCH_LIMIT"] = str(limit)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True)
    assert done.returncode == 0, done.stdout.decode(errors="replace")[-2000:]
    return modulator.newton_report(report)


NMOS = "xm{name} {drain} {gate} 0 0 sg13_lv_nmos w=1u l=0.13u"


def test_the_watch_is_built():
    assert modulator.WATCH.is_file(), "make aids builds the Newton watch"


def test_a_known_operating_point(tmp_path):
    report = watched_run(tmp_path, NMOS.format(name=1, drain="d", gate="g"), "vd d 0 1.2\nvg g 0 0.8")
    assert report["descriptors"] >= 1 and report["evaluations"] >= 2
    assert report["peak_v"] == pytest.approx(1.2, abs=1e-9)
    assert report["beyond_limit"] == 0
    assert report["peak_instance"].startswith("n.xm1.")


def test_a_terminal_beyond_the_limit_is_counted(tmp_path):
    report = watched_run(tmp_path, NMOS.format(name=1, drain="d", gate="g"), "vd d 0 3.4\nvg g 0 0.8")
    assert report["peak_v"] == pytest.approx(3.4, abs=1e-9)
    assert report["beyond_limit"] >= 1


def test_a_negative_terminal_counts_by_its_size(tmp_path):
    report = watched_run(tmp_path, NMOS.format(name=1, drain="d", gate="g"), "vd d 0 -3.4\nvg g 0 0.3")
    assert report["peak_v"] == pytest.approx(3.4, abs=1e-9)
    assert report["beyond_limit"] >= 1


def test_the_limit_is_read_from_the_environment(tmp_path):
    report = watched_run(tmp_path, NMOS.format(name=1, drain="d", gate="g"), "vd d 0 1.2\nvg g 0 0.8", limit=1.0)
    assert report["beyond_limit"] >= 1


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_the_larger_of_two_devices_is_the_peak(tmp_path, order):
    lines = {1: NMOS.format(name=1, drain="low", gate="g"), 2: NMOS.format(name=2, drain="high", gate="g")}
    report = watched_run(tmp_path, "\n".join(lines[index] for index in order),
                         "vlow low 0 2.0\nvhigh high 0 2.5\nvg g 0 0.8")
    assert report["peak_v"] == pytest.approx(2.5, abs=1e-9)
    assert report["peak_instance"].startswith("n.xm2.")


def test_a_transient_peak_and_its_time(tmp_path):
    report = watched_run(tmp_path, NMOS.format(name=1, drain="d", gate="g"),
                         "vd d 0 pwl(0 0 1u 2.0 2u 0.5)\nvg g 0 0.8", analysis=".tran 10n 2u\n.print tran v(d)")
    assert report["peak_v"] == pytest.approx(2.0, abs=1e-6)
    assert report["peak_time_s"] == pytest.approx(1e-6, rel=1e-6)


# REPORT READER

def test_a_report_round_trip(tmp_path):
    (tmp_path / "newton.txt").write_text(REPORT.format(beyond=7, peak=3.25))
    report = modulator.newton_report(tmp_path / "newton.txt")
    assert (report["beyond_limit"], report["peak_v"], report["evaluations"]) == (7, 3.25, 1000)


@pytest.mark.parametrize("text", [
    "",
    "garbled\n",
    REPORT.format(beyond=0, peak="1.2V"),
    REPORT.format(beyond="none", peak=1.2),
    REPORT.format(beyond=0, peak=1.2).replace("descriptors = 5", "descriptors = 0"),
    REPORT.format(beyond=0, peak=1.2).replace("evaluations = 1000", "evaluations = 0"),
    REPORT.format(beyond=0, peak=1.2).replace("peak_v", "peak"),
])
def test_a_garbled_or_empty_report_fails(tmp_path, text):
    (tmp_path / "newton.txt").write_text(text)
    with pytest.raises(modulator.MeasurementError):
        modulator.newton_report(tmp_path / "newton.txt")


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(modulator.MeasurementError, match="no report"):
        modulator.newton_report(tmp_path / "newton.txt")
