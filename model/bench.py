import json
import math
import os
import sys
from pathlib import Path
from time import monotonic

import numpy as np

from model import blocks, capacitors, comparator, loop, noise, spectrum
from model.spice import SimulationError, corner, inputs

BOLTZMANN = 1.380649e-23
FULL_SCALE = 0.6
FULL_SCALE_POWER = FULL_SCALE ** 2 / 2
BANDWIDTH = 20e3
AMPLITUDES_DBFS = (-12, -9, -7, -6, -5, -4.5, -4, -3.5, -3, -2.5, -2, -1)
# The peak SNDR averages the powers over seeds 1 to 8, and seeds 9 to 16 give a second estimate that
# the bench prints beside it, so that each run shows the spread over seeds.
SEEDS = tuple(range(1, 9))
CHECK_SEEDS = tuple(range(9, 17))
COMPARATOR_SEED = 1
COMPARATOR_COPIES = 8

# cap_cmim matching: the kit's mismatch model gives one capacitor a relative sigma of 1% divided by
# the square root of its area in um² (IHP SG13G2 open PDK, ngspice model library, MIM capacitor
# mismatch section).
CAPACITOR_MATCHING = 0.01


def gain_table(transfer):
    """The OTA's incremental gain against its differential output, over the part where the output rises."""
    output, gain = np.asarray(transfer.output), np.asarray(transfer.gain)
    highest_before = np.maximum.accumulate(np.concatenate(([-np.inf], output[:-1])))
    keep = (output > highest_before) & (gain > 0)
    return loop.GainTable(output[keep], gain[keep])


def settling_window(step):
    """The time that the loop's settling equation is given: the measured time from the end of slewing to
    the sample, plus the slewing that the equation itself works out for the largest measured step, which
    starts from a kick at the phase edge that the equation does not hold."""
    largest = float(np.max(np.abs(step.change_slow)))
    own_slewing = max(largest - step.slew_rate * step.time_constant, 0.0) / step.slew_rate
    return step.effective_time + own_slewing


def unit_mismatch(size):
    width, length = size
    return CAPACITOR_MATCHING / math.sqrt(width * length * 1e12)


def noise_budget(temperature, capacitance, integrating, clock, osr, record):
    """Input-referred noise of each source: the variance per clock (V²) and the in-band power (V²).

    These are estimates. ngspice has no periodic noise analysis, so the integrating phase comes from
    .noise of the first integrator held in phase 2, with the currents into its summing nodes
    referred as the clocked circuit refers them. What lies above the band is aliased evenly over
    the Nyquist band. What lies in it is the white floor with the flicker line fitted from 5 to
    200 kHz, because below about 1 kHz the held network integrates leakage that a clocked summing
    node never sees.
    """
    sampling = 2 * BOLTZMANN * temperature / capacitance["Cs1"]
    wideband = integrating["sampled_variance"]
    low = integrating["fitted_in_band"](clock / record, BANDWIDTH)
    stage2 = 4 * BOLTZMANN * temperature / (capacitance["Cs2"] + capacitance["Cd2"])
    return {
        "sampling": (sampling, sampling / osr),
        "integrating_wideband": (wideband, wideband / osr),
        "integrating_in_band": (low * osr, low),
        "stage2": (stage2, None),
    }


def saved(parameters):
    record = {name: value for name, value in parameters.__dict__.items() if name not in ("gain1", "gain2")}
    for name in ("gain1", "gain2"):
        table = getattr(parameters, name)
        record[name] = {"levels": table.levels, "gains": table.gains}
    return record


def restored(record):
    """Parameters from the record that a model bench run wrote."""
    record = dict(record)
    for name in ("gain1", "gain2"):
        record[name] = loop.GainTable(record[name]["levels"], record[name]["gains"])
    return loop.Parameters(**record)


def dbfs(power):
    return 10 * math.log10(power / FULL_SCALE_POWER)


def amplitude_sweep(parameters, osr, amplitudes_dbfs=AMPLITUDES_DBFS, length=spectrum.LENGTH):
    """SNDR at each amplitude over seeds 1 to 8, over seeds 9 to 16 and over seeds 1 to 8 without noise,
    with the peaks, the in-band noise powers in full scale squared and the records of I1 and I2.

    One batch runs every amplitude with each seed, and with seeds 1 to 8 once more without the noise
    sources for the quantization noise and distortion alone.
    """
    amplitudes = 10 ** (np.array(amplitudes_dbfs) / 20)
    tones = spectrum.tones(amplitudes, parameters.reference, length=length)
    bits, i1, i2 = loop.run_batch(parameters, tones, SEEDS + CHECK_SEEDS, quiet_seeds=SEEDS)
    noisy, check, quiet = np.split(bits, np.cumsum([len(SEEDS), len(CHECK_SEEDS)]), axis=1)
    found = {"bits": bits, "i1": i1, "i2": i2}
    found["sndr"], found["noise"] = spectrum.averaged_sweep(noisy, spectrum.CYCLES, osr)
    found["check_sndr"], _ = spectrum.averaged_sweep(check, spectrum.CYCLES, osr)
    found["quiet_sndr"], found["quantization"] = spectrum.averaged_sweep(quiet, spectrum.CYCLES, osr)
    found["peak"], found["peak_amplitude"] = spectrum.peak(amplitudes, found["sndr"])
    found["check_peak"], found["check_peak_amplitude"] = spectrum.peak(amplitudes, found["check_sndr"])
    found["at_peak"] = int(np.argmax(found["sndr"]))
    return found


def main():
    start = monotonic()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        header, netlist = inputs()
        temperature = corner("TEMP") + 273.15
        reference = corner("VREFP") - corner("VREFN")
        clock = corner("FCLK")
        osr = round(clock / (2 * BANDWIDTH))

        # CAPACITORS
        drawn = capacitors.read()
        sizes = [drawn.sizes["Cs1"], drawn.sizes["Cs2"]]
        units = dict(zip(sizes, blocks.unit_capacitance(folder / "capacitance", header, netlist, sizes)))
        capacitance = {name: np.mean(list(sides.values()))
                       for name, sides in capacitors.capacitances(drawn, lambda width, length: units[(width, length)]).items()}

        # BLOCK SIMULATIONS
        transfers = blocks.ota_transfer(folder / "transfer", header, netlist)
        step = blocks.int1_step(folder / "step", header, netlist)
        trips = comparator.comparator_mismatch(folder / "comparator", header, netlist, COMPARATOR_SEED, COMPARATOR_COPIES)
        integrating = noise.integrator_noise(folder / "noise", header, netlist)
    except (SimulationError, capacitors.NetlistError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    # PARAMETERS
    linear, quadratic, cubic = step.charge_coefficients
    worst = int(np.argmax(np.abs(trips["offset"])))
    clocked = integrating["clocked"]
    budget = noise_budget(temperature, capacitance, clocked, clock, osr, spectrum.LENGTH)
    input_variance = sum(budget[name][0] for name in ("sampling", "integrating_wideband", "integrating_in_band"))
    ota1, ota2 = transfers.ota1, transfers.ota2
    parameters = loop.Parameters(
        reference=reference,
        units=drawn.units,
        gain1=gain_table(ota1),
        gain2=gain_table(ota2),
        clip1=min(ota1.clip_positive, -ota1.clip_negative),
        clip2=min(ota2.clip_positive, -ota2.clip_negative),
        slew_rate=step.slew_rate,
        time_constant=step.time_constant,
        window=settling_window(step),
        # the fit is in the step a side, the loop's in the differential step, twice as large
        quadratic=quadratic / (2 * linear),
        cubic=cubic / (4 * linear),
        # the comparator decides on I2 - offset, the loop on I2 + offset
        offset=-float(trips["offset"][worst]),
        hysteresis=float(np.max(np.abs(trips["hysteresis"]))),
        mismatch1=unit_mismatch(drawn.sizes["Cs1"]),
        mismatch2=unit_mismatch(drawn.sizes["Cs2"]),
        input_noise=math.sqrt(input_variance),
        stage2_noise=math.sqrt(budget["stage2"][0]),
    )

    # AMPLITUDE SWEEP
    sweep_start = monotonic()
    found = amplitude_sweep(parameters, osr)
    sweep_time = monotonic() - sweep_start
    at_peak = found["at_peak"]

    # RECORDS FOR PLOTS
    columns = [AMPLITUDES_DBFS, found["sndr"], found["check_sndr"], found["quiet_sndr"]]
    np.savetxt(folder / "sweep.csv", np.column_stack(columns), delimiter=",",
               header="amplitude_dbfs,sndr_db,sndr_check_db,sndr_quiet_db", comments="")
    np.savetxt(folder / "peak_bits.txt", found["bits"][at_peak, 0], fmt="%d")
    (folder / "parameters.json").write_text(json.dumps(saved(parameters), indent=1))

    figures = {
        "sndr_peak_db": found["peak"],
        "peak_amplitude_dbfs": 20 * math.log10(found["peak_amplitude"]),
        "sndr_peak_check_db": found["check_peak"],
        "peak_check_amplitude_dbfs": 20 * math.log10(found["check_peak_amplitude"]),
        "sndr_seed_spread_db": found["peak"] - found["check_peak"],
        "i1_peak_v": float(np.max(np.abs(found["i1"][at_peak, :len(SEEDS)]))),
        "i2_peak_v": float(np.max(np.abs(found["i2"][at_peak, :len(SEEDS)]))),
        "noise_total_dbfs": dbfs(found["noise"][at_peak] * reference ** 2),
        "noise_quantization_dbfs": dbfs(found["quantization"][at_peak] * reference ** 2),
        "noise_sampling_dbfs": dbfs(budget["sampling"][1]),
        "noise_integrating_wideband_dbfs": dbfs(budget["integrating_wideband"][1]),
        "noise_integrating_in_band_dbfs": dbfs(budget["integrating_in_band"][1]),
        "cs1_pf": capacitance["Cs1"] * 1e12,
        "ota1_gain_db": 20 * math.log10(ota1.gain_at_zero),
        "ota2_gain_db": 20 * math.log10(ota2.gain_at_zero),
        "clip1_v": parameters.clip1,
        "clip2_v": parameters.clip2,
        "slew_rate_v_per_us": step.slew_rate * 1e-6,
        "time_constant_ns": step.time_constant * 1e9,
        "comparator_offset_mv": trips["offset"][worst] * 1e3,
        "comparator_offset_sigma_mv": np.std(trips["offset"]) * 1e3,
        "comparator_hysteresis_mv": parameters.hysteresis * 1e3,
        "input_noise_uv": parameters.input_noise * 1e6,
        "noise_integrating_in_band_direct_dbfs": dbfs(clocked["in_band"](clock / spectrum.LENGTH, BANDWIDTH)),
        "flicker_corner_khz": clocked["flicker_corner"] * 1e-3,
        "rppd_noise_share_in_band": clocked["rppd_share_in_band"],
        "sweep_wall_s": sweep_time,
        "wall_s": monotonic() - start,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
