import re
from pathlib import Path

import numpy as np

from model.comparator import parameters
from model.spice import SimulationError, run, values

ROOT = Path(__file__).resolve().parent.parent
BAND = 20e3
HIGHEST = 10e9
POINTS_PER_DECADE = 20
CLOCKS = 20
GAIN = 6 / 40
GAIN_TOLERANCE = 0.05
FLATNESS = 0.02
FLAT_FROM = 20.0
FIT = (5e3, 200e3)
RPPD = "n.xbias.xr1.nr1"
SETTLED = 2e-3
SERVO = 1e-6
DC_PATH = 1e10
PHASE2 = {
    "vphi1": "0", "vphi1b": "$high", "vphi1d": "0", "vphi1db": "$high",
    "vphi2": "$high", "vphi2b": "0", "vpositive_vrefp_b": "0", "vnegative_vrefn": "$high",
}


# SPECTRA

def band_power(frequency, density, low, high):
    """Integral of density squared (V^2) from low to high; between points a segment is a power law
    in frequency, or a straight line where either end is zero."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency.ndim != 1 or frequency.shape != power.shape or len(frequency) < 2:
        raise SimulationError("a spectrum needs matching frequency and density arrays of two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(power)) and frequency[0] > 0):
        raise SimulationError("a spectrum has a frequency or density that is not a positive finite number")
    if np.any(np.diff(frequency) <= 0):
        raise SimulationError("the frequencies of a spectrum do not rise")
    # ends written as round numbers may miss the sweep's own by rounding
    low = frequency[0] if np.isclose(low, frequency[0], rtol=1e-9, atol=0) else low
    high = frequency[-1] if np.isclose(high, frequency[-1], rtol=1e-9, atol=0) else high
    if not frequency[0] <= low < high <= frequency[-1]:
        raise SimulationError(f"the band {low:.4g} to {high:.4g} Hz is not inside the sweep "
                              f"{frequency[0]:.4g} to {frequency[-1]:.4g} Hz")

    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate([[low], frequency[inside], [high]])
    level = interpolate(grid, frequency, power)

    start, stop = grid[:-1], grid[1:]
    first, last = level[:-1], level[1:]
    ratio = stop / start
    linear = (stop - start) * (first + last) / 2
    with np.errstate(divide="ignore", invalid="ignore"):
        exponent = np.log(last / first) / np.log(ratio) + 1
        law = np.where(np.abs(exponent) < 1e-9, first * start * np.log(ratio),
                       first * start * (ratio ** exponent - 1) / exponent)
    return float(np.sum(np.where((first > 0) & (last > 0), law, linear)))


def interpolate(points, frequency, power):
    """Power at the points, log-log between neighbours that are both above zero, linear otherwise."""
    index = np.clip(np.searchsorted(frequency, points) - 1, 0, len(frequency) - 2)
    f1, f2 = frequency[index], frequency[index + 1]
    p1, p2 = power[index], power[index + 1]
    linear = p1 + (points - f1) / (f2 - f1) * (p2 - p1)
    with np.errstate(divide="ignore", invalid="ignore"):
        logarithmic = p1 * (p2 / p1) ** (np.log(points / f1) / np.log(f2 / f1))
    return np.where((p1 > 0) & (p2 > 0), logarithmic, linear)


def white_and_corner(frequency, density, top):
    """The white floor (V/sqrt(Hz)), the lowest density from 20 kHz up to top, where the gain stops
    being flat, and the flicker corner (Hz), where the density squared first falls to twice the
    floor squared."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    inside = (frequency >= BAND) & (frequency < top)
    if inside.sum() < 3:
        raise SimulationError("fewer than three points of flat gain above 20 kHz")
    white = float(density[inside].min())
    excess = density ** 2 / white ** 2 - 2
    below = np.nonzero(excess <= 0)[0]
    if len(below) == 0 or below[0] == 0:
        raise SimulationError("the flicker corner lies outside the sweep")
    k = below[0]
    f1, f2 = frequency[k - 1], frequency[k]
    return white, float(f1 * (f2 / f1) ** (excess[k - 1] / (excess[k - 1] - excess[k])))


def flicker_fit(frequency, density, white, band):
    """k and alpha of density squared = white squared + k / f**alpha, fitted on a log scale in band."""
    inside = (frequency >= band[0]) & (frequency <= band[1])
    excess = density[inside] ** 2 - white ** 2
    if inside.sum() < 3 or np.any(excess <= 0):
        raise SimulationError(f"no flicker above the white floor from {band[0]:g} to {band[1]:g} Hz to fit")
    slope, intercept = np.polyfit(np.log(frequency[inside]), np.log(excess), 1)
    return float(np.exp(intercept)), float(-slope)


def fitted_power(k, alpha, white, low, high):
    """Integral (V^2) from low to high of white squared + k / f**alpha."""
    if abs(alpha - 1) < 1e-9:
        flicker = k * np.log(high / low)
    else:
        flicker = k * (high ** (1 - alpha) - low ** (1 - alpha)) / (1 - alpha)
    return float(white ** 2 * (high - low) + flicker)


# RAW FILE

def rawfile(path):
    """The vectors of an ngspice ascii raw file of real data, by name."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise SimulationError(f"{path} is missing or empty")
    text = path.read_text(errors="replace")
    header, found, body = text.partition("\nValues:\n")
    if not found:
        raise SimulationError(f"{path} has no values")
    fields = dict(re.findall(r"(?m)^(Plotname|Flags|No\. Variables|No\. Points):\s*(.*)$", header))
    if fields.get("Plotname") != "Noise Spectral Density Curves":
        raise SimulationError(f"{path} holds no noise spectra")
    try:
        variables, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SimulationError(f"{path} does not give its number of variables and points") from None
    if "complex" in fields.get("Flags", ""):
        raise SimulationError(f"{path} holds complex data")
    names = [line.split("\t")[2] for line in header.partition("\nVariables:\n")[2].splitlines()
             if len(line.split("\t")) >= 3]
    if len(names) != variables:
        raise SimulationError(f"{path} names {len(names)} variables, not {variables}")
    try:
        numbers = np.array(body.split(), dtype=float)
    except ValueError:
        raise SimulationError(f"{path} has a value that is not a number") from None
    if numbers.size != points * (variables + 1):
        raise SimulationError(f"{path} has {numbers.size} numbers, not {points * (variables + 1)}")
    table = numbers.reshape(points, variables + 1)
    if np.any(table[:, 0] != np.arange(points)) or not np.all(np.isfinite(table)):
        raise SimulationError(f"{path} has its points out of order or a value that is not finite")
    return {name: table[:, index + 1] for index, name in enumerate(names)}


def spectra(vectors):
    """Frequency, output and input-referred densities, and the output density of each device and
    of each of its parts; ngspice names a part after its device with a suffix."""
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in vectors:
            raise SimulationError(f"the noise output has no vector {name}")
    names = {name[len("onoise_"):] for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"}
    stems = {name: {name[:cut] for cut in range(1, len(name)) if name[cut] == "_"} for name in names}
    owners = {stem for name in names for stem in stems[name] if stem in names}
    devices = {name: vectors[f"onoise_{name}"] for name in sorted(names) if not stems[name] & names}
    parts = {name: vectors[f"onoise_{name}"] for name in sorted(names - owners)}
    if not devices:
        raise SimulationError("the noise output has no contribution of any device")
    return vectors["frequency"], vectors["onoise_spectrum"], vectors["inoise_spectrum"], devices, parts


def current_parts(frequency, parts):
    """Parts whose density falls as 1/f or faster in both halves of 20 Hz to 20 kHz on a log scale.

    In the held network a current into a summing node is integrated and falls as 1/f, 1/f**1.5 if
    the current is flicker; a voltage falls as 1/f**0.5 at most. An OTA voltage also reaches the
    summing nodes' leakage and is integrated through it, steeply below a corner that rises with
    temperature; its slope changes across the band, so it stays a voltage, which overstates it."""
    ends = np.geomspace(FLAT_FROM, BAND, 3)
    currents = set()
    for name, vector in parts.items():
        power = interpolate(ends, frequency, np.asarray(vector, dtype=float) ** 2)
        if np.all(power > 0) and np.all(np.diff(np.log(power)) / np.diff(np.log(ends)) / 2 <= -0.9):
            currents.add(name)
    return currents


def clocked(frequency, devices, parts, fclk):
    """Held density (V/sqrt(Hz)), each device's and each part's, with the current parts moved from
    the held network's continuous integration to the clocked one, and the names of those parts.

    A current i into a summing node adds its integral to the held charge, while an input v adds
    Cs1 v each clock, fclk Cs1 v a second: the current is worth an input of i / (fclk Cs1), where
    the held network, which has no clock, refers it as i / (2 pi f Cs1). Below fclk / 2 pi such a
    part is scaled by 2 pi f / fclk; above, it is left as it is."""
    currents = current_parts(frequency, parts)
    scale = np.minimum(1, 2 * np.pi * frequency / fclk)
    parts = {name: vector * scale if name in currents else vector for name, vector in parts.items()}
    owned = {device: [name for name in parts if name == device or name.startswith(f"{device}_")] for device in devices}
    devices = {device: np.sqrt(sum(parts[name] ** 2 for name in names)) for device, names in owned.items()}
    density = np.sqrt(sum(vector ** 2 for vector in parts.values()))
    return density, devices, parts, currents


# DECK

def deck(header, netlist, fclk, output_raw, held_raw, points=POINTS_PER_DECADE, clocks=CLOCKS):
    period = 1 / fclk
    stop = clocks * period
    last_phase2 = (stop - period / 2 + 5e-9, stop - 5e-9)
    alters = "\n".join(f"alter {name} dc = {level}\nalter @{name}[pulse] = [ {level} {level} 0 1n 1n 1u 2u ]"
                       for name, level in PHASE2.items())
    return f"""first integrator in phase 2, noise estimate from .noise
.include "{header}"
.include "{netlist}"
.include "{ROOT}/circuits/integrator1.sp"
.param period={{1/fclk}} width={{period/2-4n}}
.csparam supply={{vdd}}

* SUPPLY AND CLOCKS
* Phase sources drive the clocked transient and are then altered to phase 2, dc and pulse alike:
* an operating point that falls back to a transient takes the pulse levels at time zero.
vsupply vdd 0 {{vdd}}
vphi1 phi1 0 dc 0 pulse(0 {{vdd}} 1n 1n 1n {{width}} {{period}})
vphi1b phi1b 0 dc {{vdd}} pulse({{vdd}} 0 1n 1n 1n {{width}} {{period}})
vphi1d phi1d 0 dc 0 pulse(0 {{vdd}} 1n 1n 1n {{width+1n}} {{period}})
vphi1db phi1db 0 dc {{vdd}} pulse({{vdd}} 0 1n 1n 1n {{width+1n}} {{period}})
vphi2 phi2 0 dc 0 pulse(0 {{vdd}} {{period/2+1n}} 1n 1n {{width}} {{period}})
vphi2b phi2b 0 dc {{vdd}} pulse({{vdd}} 0 {{period/2+1n}} 1n 1n {{width}} {{period}})

* BIT, POSITIVE PLATE TO VREFP AND NEGATIVE PLATE TO VREFN IN PHASE 2
vpositive_vrefp_b positive_vrefp_b 0 dc {{vdd}} pulse({{vdd}} 0 {{period/2+1n}} 1n 1n {{width}} {{period}})
vnegative_vrefn negative_vrefn 0 dc 0 pulse(0 {{vdd}} {{period/2+1n}} 1n 1n {{width}} {{period}})
vpositive_vrefn positive_vrefn 0 0
vnegative_vrefp_b negative_vrefp_b 0 {{vdd}}

* REFERENCES, 10 OHM AND DECOUPLING
* vrefp_source is the input of the noise analysis; through the positive plate its differential gain
* is Cs1/Ci1, that of the integrator's differential input.
vrefp_source vrefp_supply 0 {{vrefp}} ac 1
rrefp vrefp_supply vrefp 10
crefp vrefp 0 100p
vrefn_source vrefn_supply 0 {{vrefn}}
rrefn vrefn_supply vrefn 10
crefn vrefn 0 100p

* INPUTS
* Full scale with the bit high moves no net charge, so the clocked transient stays near rest.
vinp_source inp_source 0 {{vrefp}}
vinn_source inn_source 0 {{vrefn}}
rinp inp_source inp 1k
rinn inn_source inn 1k

xbias vdd 0 ota1_bias ota2_bias cgm_bias
xintegrator inp inn outp outn phi1 phi1b phi1d phi1db phi2 phi2b
+ positive_vrefp_b positive_vrefn negative_vrefp_b negative_vrefn vrefp vrefn ota1_bias cmfb vdd 0 integrator1

* DC PATH OF THE CAPACITIVE NETWORK
* Noiseless 10 Gohm from each output to its summing node. With 1 Tohm every operating point of
* the hold fell back to a transient and left the outputs 90 mV apart, and 1 pA, ngspice's current
* tolerance, is 1 V across 1 Tohm. 10 Gohm puts the corner with Ci1 at 1.6 Hz, below the band.
* The OTA input gates leak about 0.1 nA, so a noiseless common-mode current servo, off in the
* transient, supplies it and holds the summing nodes at their level of phase 2. It injects the
* same current into both nodes, so the differential response is that of the resistors alone.
rdc_p outp xintegrator.ota_inn {DC_PATH:g} noisy=0
rdc_n outn xintegrator.ota_inp {DC_PATH:g} noisy=0
vsumming_target summing_target 0 {{vrefn}}
esumming_error summing_error 0 value={{v(summing_target) - (v(xintegrator.ota_inn) + v(xintegrator.ota_inp))/2}}
gsumming_p 0 xintegrator.ota_inn summing_error 0 0
gsumming_n 0 xintegrator.ota_inp summing_error 0 0

* HELD CHARGE
* The differential voltage across the integrating capacitors, the charge kept from each clock.
* The OTA's noise reaches the outputs with a gain of 1 + Cs1/Ci1 but reaches this charge only
* through Cs1 and the summing node parasitics.
eheld held 0 value={{(v(outp) - v(xintegrator.ota_inn)) - (v(outn) - v(xintegrator.ota_inp))}}

* CMFB HOLD
* As in the OTA gain bench: 100 Mohm from the level found in the transient, with a slow
* common-mode servo behind it, noiseless because the real switched-capacitor CMFB is not here.
vcmfb_hold hold_level 0 {{vdd-0.45}}
vocm_target ocm_target 0 0.5
eocm_sense ocm_sense 0 value={{(v(outp) + v(outn))/2}}
ecmfb_servo cmfb_servo hold_level ocm_sense ocm_target 0
rcmfb_hold cmfb_servo cmfb 1e8 noisy=0

* With the default 100 iterations the hold's operating point at typical failed its direct solve and
* every stepping method, and the transient fallback left the outputs 90 mV apart.
.options itl1=500

* With the second cut's larger booster devices the same solve at typical failed again and fell back
* to a transient, so the fold nodes and booster outputs start near their levels in phase 2.
.nodeset v(xintegrator.xota.foldp)=0.19 v(xintegrator.xota.foldn)=0.19
.nodeset v(xintegrator.xota.boost_gate_p)=0.52 v(xintegrator.xota.boost_gate_n)=0.52

.control
* The clocked transient starts from uic, so no operating point comes before the hold's.
save outp outn cmfb xintegrator.ota_inn xintegrator.ota_inp
tran 0.5n {stop:.12e} uic
let ocm = (v(outp) + v(outn))/2
let summing = (v(xintegrator.ota_inn) + v(xintegrator.ota_inp))/2
let cmfb_early = -1
let cmfb_found = -1
let ocm_found = -1
let summing_found = -1
meas tran cmfb_early avg v(cmfb) from={stop - 4 * period:.12e} to={stop - 2 * period:.12e}
meas tran cmfb_found avg v(cmfb) from={stop - 2 * period:.12e} to={stop:.12e}
meas tran ocm_found avg ocm from={stop - 2 * period:.12e} to={stop:.12e}
meas tran summing_found avg summing from={last_phase2[0]:.12e} to={last_phase2[1]:.12e}
echo cmfb_early = $&cmfb_early
echo cmfb_found = $&cmfb_found
echo ocm_found = $&ocm_found
echo summing_found = $&summing_found
set cmfb_found = "$&cmfb_found"
set ocm_found = "$&ocm_found"
set summing_found = "$&summing_found"
set high = "$&supply"

* HOLD IN PHASE 2
{alters}
alter vcmfb_hold dc = $cmfb_found
alter vocm_target dc = $ocm_found
alter vsumming_target dc = $summing_found
alter @ecmfb_servo[gain] = 10
alter @gsumming_p[gain] = {SERVO:g}
alter @gsumming_n[gain] = {SERVO:g}
* The transient's save list would leave .noise nothing to store.
delete all
op
let output_cm = (v(outp) + v(outn))/2
let output_difference = v(outp) - v(outn)
let summing_cm = (v(xintegrator.ota_inn) + v(xintegrator.ota_inp))/2
let plate_drop = v(vrefp) - v(xintegrator.input_plate_p)
let summing_switch_drop = v(xintegrator.ota_inn) - v(xintegrator.bottom_plate_p)
echo output_cm = $&output_cm
echo output_difference = $&output_difference
echo summing_cm = $&summing_cm
echo plate_drop = $&plate_drop
echo summing_switch_drop = $&summing_switch_drop

* A summary every point gives each device's and each part's density. noise leaves its integrated
* plot current, and the densities are in the plot before it.
noise v(outp,outn) vrefp_source dec {points} 1 {HIGHEST:g} 1
setplot previous
set filetype=ascii
write {output_raw} all
noise v(held) vrefp_source dec {points} 1 {HIGHEST:g} 1
setplot previous
write {held_raw} all
.endc
.end
"""


OPERATING_POINT = ("cmfb_early", "cmfb_found", "ocm_found", "summing_found", "output_cm", "output_difference",
                   "summing_cm", "plate_drop", "summing_switch_drop")


def check_hold(found):
    """The hold must reproduce the transient's levels in phase 2."""
    for name in ("cmfb_early", "cmfb_found", "ocm_found", "summing_found"):
        if not found[name] > 0:
            raise SimulationError(f"the measure {name} of the clocked transient failed")
    limits = (
        ("the CMFB control net did not settle in the clocked transient",
         found["cmfb_found"] - found["cmfb_early"], SETTLED),
        ("the output common mode of the hold is not that of the transient",
         found["output_cm"] - found["ocm_found"], 5e-3),
        ("the summing nodes of the hold are not at their transient level",
         found["summing_cm"] - found["summing_found"], 2e-3),
        ("the differential output of the hold is far from rest", found["output_difference"], 50e-3),
        ("the positive plate is not on VREFP", found["plate_drop"], 1e-3),
        ("the summing switch is not closed", found["summing_switch_drop"], 1e-3),
    )
    for message, miss, limit in limits:
        if abs(miss) > limit:
            raise SimulationError(f"{message}: {miss * 1e3:.3f} mV, more than {limit * 1e3:g} mV")


def integrator_noise(folder, header, netlist, points=POINTS_PER_DECADE):
    """Noise estimate of the first integrator held in phase 2, from .noise: ngspice has no periodic
    noise analysis and its devices make no noise in a transient, so every figure is an estimate.

    Returns frequency (Hz) and three estimates, each a dict of the fields of estimate(), all
    referred to the integrator's differential input through the VREFP side, whose gain is Cs1/Ci1:
    output, of v(outp, outn); held, of the differential voltage across the integrating capacitors,
    the charge that the integrator keeps from each clock; clocked, held with each current into a
    summing node referred as the clocked integrator refers it (see clocked()), with current_parts,
    the names of those parts.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = parameters(Path(header).read_text(), ("fclk",))
    raws = [folder / f"integrator_noise_{name}.raw" for name in ("output", "held")]
    for raw in raws:
        raw.unlink(missing_ok=True)
    log = run(folder, "integrator_noise",
              deck(Path(header).resolve(), Path(netlist).resolve(), corner["fclk"], raws[0].name, raws[1].name, points))
    if re.search(r"(?i)using klu", log):
        raise SimulationError("the noise run used KLU, which breaks .noise")
    # The transient starts from uic, so any transient operating point is a failed op of the hold.
    if "Transient op started" in log:
        raise SimulationError("an operating point of the hold fell back to a transient")
    check_hold(values(log, OPERATING_POINT))

    frequency, *output = spectra(rawfile(raws[0]))
    held_frequency, *held = spectra(rawfile(raws[1]))
    if not np.array_equal(frequency, held_frequency):
        raise SimulationError("the two noise analyses have different frequencies")
    density, input_density, devices, parts = held
    clocked_density, clocked_devices, clocked_parts, currents = clocked(frequency, devices, parts, corner["fclk"])
    return {
        "frequency": frequency,
        "output": estimate(frequency, *output),
        "held": estimate(frequency, *held),
        "clocked": estimate(frequency, clocked_density, input_density * clocked_density / density,
                            clocked_devices, clocked_parts) | {"current_parts": sorted(currents)},
    }


def estimate(frequency, density, input_density, devices, parts):
    """The figures of one noise estimate: density and input_density (V/sqrt(Hz), differential);
    gain (V/V), the median from 20 Hz to 20 kHz of density over input_density, Cs1/Ci1 = 0.15 by
    design; sampled_variance, the power of density from 20 kHz to 10 GHz over gain squared (V^2 at
    the input per clock), which sampling aliases into the Nyquist band; in_band(low, high=20e3),
    the input-referred power (V^2) between two frequencies; white_density (V/sqrt(Hz)) and
    flicker_corner (Hz) of the input-referred density; flicker_exponent and fitted_in_band(low,
    high=20e3), the input-referred power (V^2) of white_density squared plus a flicker
    k / f**flicker_exponent fitted from 5 to 200 kHz, which leaves out the rise of the held network
    below about 1 kHz; rppd_share and rppd_share_in_band, the poly resistor's part of the power
    over the sweep and from 20 Hz to 20 kHz; shares_in_band, each device's part from 20 Hz to
    20 kHz, largest first.
    """
    if np.any(input_density <= 0) or np.any(density <= 0):
        raise SimulationError("a noise spectrum has a density that is not above zero")
    response = density / input_density
    flat = (frequency >= FLAT_FROM) & (frequency <= BAND)
    gain = float(np.median(response[flat]))
    if np.ptp(response[flat]) > FLATNESS * gain:
        raise SimulationError(f"the gain varies by {np.ptp(response[flat]) / gain:.1%} "
                              f"from {FLAT_FROM:g} to {BAND:g} Hz")
    if abs(gain / GAIN - 1) > GAIN_TOLERANCE:
        raise SimulationError(f"the low-frequency gain is {gain:.4f}, not Cs1/Ci1 = {GAIN:.3f}")

    for group in (devices, parts):
        summed = sum(vector ** 2 for vector in group.values())
        if np.max(np.abs(summed / density ** 2 - 1)) > 0.01:
            raise SimulationError("the contributions of the devices or of their parts do not add up to the total noise")
    if RPPD not in devices:
        raise SimulationError(f"the noise output lists no contribution of the poly resistor {RPPD}")
    whole = band_power(frequency, density, frequency[0], frequency[-1])
    in_band = band_power(frequency, density, FLAT_FROM, BAND)
    shares = {name: band_power(frequency, vector, FLAT_FROM, BAND) / in_band for name, vector in devices.items()}
    rppd_share = band_power(frequency, devices[RPPD], frequency[0], frequency[-1]) / whole
    if not shares[RPPD] > 0:
        raise SimulationError(f"the poly resistor {RPPD} makes no noise")

    deviates = (np.abs(response / gain - 1) > FLATNESS) & (frequency > BAND)
    white, corner = white_and_corner(frequency, input_density, frequency[deviates][0] if deviates.any() else np.inf)
    k, alpha = flicker_fit(frequency, input_density, white, FIT)
    return {
        "density": density,
        "input_density": input_density,
        "gain": gain,
        "sampled_variance": band_power(frequency, density, BAND, HIGHEST) / gain ** 2,
        "in_band": lambda low, high=BAND: band_power(frequency, input_density, low, high),
        "white_density": white,
        "flicker_corner": corner,
        "flicker_exponent": alpha,
        "fitted_in_band": lambda low, high=BAND: fitted_power(k, alpha, white, low, high),
        "rppd_share": rppd_share,
        "rppd_share_in_band": shares[RPPD],
        "shares_in_band": dict(sorted(shares.items(), key=lambda item: -item[1])),
    }
