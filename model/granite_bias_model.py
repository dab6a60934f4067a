#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# granite_bias_model.py   Error model of the constant-gm core
# ------------------------------------------------------------------------------
"""gm*R, its temperature drift, output spread and noise from block figures.

The core settles where the pair equation holds,

    I_B * R = n * UT * [v(q_A) - v(q_B)] + e,    v(q) = 2 q + ln q,

with the charge-based EKV inversion charge q of each side (IC = q^2 + q),
branch A carrying I_A = (1 + delta) * I_B through the M1 unit, branch B
carrying I_B through M2, which is rho M1 units (4 when matched), and e a
voltage error in the loop (M1 less M2 threshold, the OTA offset through
M1's drain sensitivity). The replica is an M1 unit on an output copy, so

    gm * R = I_rep * R / (n * UT * (1 + q_rep)).

In weak inversion with delta = 0 and e = 0 this is exactly ln(rho).

A trim code v puts gb_rdeg's R(v) in place of R. Production chooses the v
whose mean source, mean(copy) * I_B, lies nearest 1 uA at 27 C and 1.8 V, and
the trimmed gm is gm/I times I_rep with that code's R at the corner.
"""

import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

BLOCKS_FILE = "blocks.txt"
CODES_FILE = "rdeg_codes.txt"
TRIM_FOLDER = "trim"
TEMPERATURES = [-40, -15, 10, 27, 35, 60, 85]
NOISE_BAND = (100.0, 1e6)

# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------
TRIM_TARGET = 1e-6                    # A, mean of the four sources
CODES = list(range(-32, 32))          # two's complement on trim5..trim0
SOURCE_OWN = ["copy_main"]            # drawn apart for every source
SINK_OWN = ["sink_main"]              # drawn apart for every sink

# ------------------------------------------------------------------------------
# Kit mismatch coefficients, one device (sigma = A / sqrt(W L))
# ------------------------------------------------------------------------------
AVT_NFET = 3.356e-3        # V um, nfet_01v8
AVT_PFET = 5.856e-3        # V um, pfet_01v8
AVT_PFET_LVT = 10.89e-3    # V um, pfet_01v8_lvt
AVT_NFET_LVT = 5.456e-3    # V um, nfet_01v8_lvt
AR_HIGH_PO = 2.06e-2       # um, res_high_po relative

# ------------------------------------------------------------------------------
# Gate and resistor areas of the output paths, um2
# ------------------------------------------------------------------------------
AREA_M1 = 176.0 * 1.0                 # M1 unit
AREA_M2 = 4 * AREA_M1                 # four units
# R at code 0 is 36 units in series and the 2-LSB and 1-LSB segments of two
# and four units in parallel, 36.75 units in all, so its spread is one unit's
# times sqrt(36 + 1/8 + 1/64) / 36.75
AREA_R = 1.41 * 5.06 * 36.75 ** 2 / (36 + 1 / 8 + 1 / 64)
AREA_MAIN = 8.0 * 20.0                # core mains, sources, sink feeder
AREA_SINK = 6.0 * 20.0                # sink reference and sink mains
AREA_OTA_INPUT = 8.0 * 1.0            # each input device
AREA_OTA_LOAD = 10.0 * 2.0            # each load device

SINKS = [f"isnk{index}" for index in range(8)]
SOURCES = [f"isrc{index}" for index in range(4)]


class ModelError(RuntimeError):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


# ------------------------------------------------------------------------------
# Charge-based EKV
# ------------------------------------------------------------------------------
def inversion_charge(ic):
    return (np.sqrt(1.0 + 4.0 * ic) - 1.0) / 2.0


def pinch_voltage(q):
    return 2.0 * q + np.log(q)


def gate_voltage(current, vt0, slope, ispec, temp_c):
    """Vgs of a device with its body on its source, from EKV."""
    return vt0 + slope * thermal_voltage(temp_c) * pinch_voltage(inversion_charge(current / ispec))


def gm_over_id(current, slope, ispec, temp_c):
    return 1.0 / (slope * thermal_voltage(temp_c) * (1.0 + inversion_charge(current / ispec)))


@dataclass
class Device:
    vt0: float
    slope: float
    ispec: float


def fit_device(vgs, current, low, high, temp_c):
    """n, Ispec and VT0 of the M1 unit, from its I-V between two currents."""
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(current, dtype=float)
    window = (current > low) & (current < high)
    if window.sum() < 8:
        raise ModelError(f"I-V at {temp_c} C has {window.sum()} points from {low:.3g} to {high:.3g} A")
    vgs, current = vgs[window], current[window]
    centre = np.sqrt(low * high)

    def residual(parameters):
        vt0, slope, log_ispec = parameters
        return gate_voltage(current, vt0, slope, np.exp(log_ispec), temp_c) - vgs

    start = [float(np.interp(np.log(centre), np.log(current), vgs)), 1.3, np.log(20 * centre)]
    fit = least_squares(residual, start, bounds=([-1.0, 1.0, np.log(centre)], [2.0, 3.0, np.log(1e4 * centre)]))
    if not fit.success:
        raise ModelError(f"EKV fit at {temp_c} C did not converge: {fit.message}")
    vt0, slope, log_ispec = fit.x
    return Device(vt0, slope, float(np.exp(log_ispec)))


# ------------------------------------------------------------------------------
# Pair equation and gm*R
# ------------------------------------------------------------------------------
@dataclass
class Core:
    device: Device            # M1 unit
    resistance: float         # ohm
    temp_c: float
    pair_ratio: float = 4.0   # M2 in M1 units, at equal Vgs
    mirror_error: float = 0.0 # I_A / I_B - 1
    error_voltage: float = 0.0
    copy_ratio: float = 1.0   # replica's output over I_B


def branch_current(core):
    """I_B that solves the pair equation."""
    device = core.device
    ut = thermal_voltage(core.temp_c)

    def balance(current):
        side_a = pinch_voltage(inversion_charge((1.0 + core.mirror_error) * current / device.ispec))
        side_b = pinch_voltage(inversion_charge(current / (core.pair_ratio * device.ispec)))
        return current * core.resistance - device.slope * ut * (side_a - side_b) - core.error_voltage

    low, high = 1e-12, 1e-2
    if balance(low) * balance(high) > 0:
        raise ModelError("the pair equation has no root between 1 pA and 10 mA")
    return brentq(balance, low, high, xtol=1e-18, rtol=1e-14)


def gm_r(core):
    replica = core.copy_ratio * branch_current(core)
    return gm_over_id(replica, core.device.slope, core.device.ispec, core.temp_c) * replica * core.resistance


def log_sensitivity(core, name, step):
    """d ln I_B / d parameter, by a central difference."""
    low = branch_current(replace(core, **{name: getattr(core, name) - step}))
    high = branch_current(replace(core, **{name: getattr(core, name) + step}))
    return (np.log(high) - np.log(low)) / (2.0 * step)


# ------------------------------------------------------------------------------
# Output spread and noise
# ------------------------------------------------------------------------------
def output_weights(core, main_gm, sink_gm, drain_sensitivity):
    """Weights of each independent source on ln I of a source and a sink.

    A gate source is in volts, r in relative R. Every pfet shift is of |VT|,
    so a positive shift lowers its current.
    """
    per_volt = log_sensitivity(core, "error_voltage", 1e-5)
    per_delta = log_sensitivity(core, "mirror_error", 1e-4)
    per_r = log_sensitivity(core, "resistance", core.resistance * 1e-4) * core.resistance
    common = {
        "m1": per_volt,
        "m2": -per_volt,
        "ota": -per_volt * drain_sensitivity,
        "r": per_r,
        "main_a": -per_delta * main_gm,
        "main_b": per_delta * main_gm + main_gm,
    }
    source = dict(common, copy_main=-main_gm)
    sink = dict(common, feeder=-main_gm, sink_reference=sink_gm, sink_main=-sink_gm)
    return source, sink


def mismatch_sigmas(ota_input_gm_ratio=1.0):
    """One-device sigma of each source: volts, or relative for r."""
    ota_input = AVT_PFET_LVT / np.sqrt(AREA_OTA_INPUT)
    ota_load = AVT_NFET_LVT / np.sqrt(AREA_OTA_LOAD)
    return {
        "m1": AVT_NFET / np.sqrt(AREA_M1),
        "m2": AVT_NFET / np.sqrt(AREA_M2),
        "ota": np.sqrt(2.0) * np.hypot(ota_input, ota_input_gm_ratio * ota_load),
        "r": AR_HIGH_PO / np.sqrt(AREA_R),
        "main_a": AVT_PFET / np.sqrt(AREA_MAIN),
        "main_b": AVT_PFET / np.sqrt(AREA_MAIN),
        "copy_main": AVT_PFET / np.sqrt(AREA_MAIN),
        "feeder": AVT_PFET / np.sqrt(AREA_MAIN),
        "sink_reference": AVT_NFET / np.sqrt(AREA_SINK),
        "sink_main": AVT_NFET / np.sqrt(AREA_SINK),
    }


def combined_sigma(weights, sigmas):
    missing = set(weights) - set(sigmas)
    if missing:
        raise ModelError(f"no sigma for {', '.join(sorted(missing))}")
    return float(np.sqrt(sum((weight * sigmas[name]) ** 2 for name, weight in weights.items())))


def integrated_noise(weights, spectra, band=NOISE_BAND):
    """rms of the relative output noise over band, from PSDs on one grid."""
    missing = set(weights) - set(spectra)
    if missing:
        raise ModelError(f"no noise spectrum for {', '.join(sorted(missing))}")
    frequency = spectra["frequency"]
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    density = sum(weight ** 2 * spectra[name] for name, weight in weights.items())
    return float(np.sqrt(np.trapezoid(density[inside], frequency[inside])))


def nearest_code(currents, target=TRIM_TARGET):
    """Code whose current lies nearest target; the lower code on a tie."""
    if not currents:
        raise ModelError("no code to choose from")
    return min(currents, key=lambda code: (abs(currents[code] - target), code))


def relative_step(currents, code):
    """Current change of one code about code, over the current at code."""
    if code not in currents:
        raise ModelError(f"no current at code {code}")
    low = code - 1 if code - 1 in currents else code
    high = code + 1 if code + 1 in currents else code
    if high == low:
        raise ModelError(f"code {code} has no neighbour")
    return (currents[high] - currents[low]) / (high - low) / currents[code]


def own_copies(weights, own, count):
    """Weights of count outputs, each with its own draw of the terms in own."""
    return [{(f"{name}{index}" if name in own else name): weight for name, weight in weights.items()}
            for index in range(count)]


def mean_weights(outputs):
    names = set().union(*outputs)
    return {name: sum(output.get(name, 0.0) for output in outputs) / len(outputs) for name in names}


def difference(weights, subtracted):
    names = set(weights) | set(subtracted)
    return {name: weights.get(name, 0.0) - subtracted.get(name, 0.0) for name in names}


def trimmed_spreads(source_weights, sink_weights, sigmas, residual):
    """sigma/mean of a source and of a sink once the mean of the four sources is trimmed.

    The trim sets ln of the source mean to its target, so it removes every
    term that the mean carries: all that sets I_B and vg, and a quarter of each
    source's own copy error. residual is the trimmed mean's own sigma, the
    code step that the nearest code leaves, common to every output.
    """
    sources = own_copies(source_weights, SOURCE_OWN, len(SOURCES))
    sink = own_copies(sink_weights, SINK_OWN, 1)[0]
    trimmed = mean_weights(sources)
    drawn = dict(sigmas)
    drawn.update({f"{name}{index}": sigma for name, sigma in sigmas.items()
                  for index in range(max(len(SINKS), len(SOURCES)))})
    source = combined_sigma(difference(sources[0], trimmed), drawn)
    sink = combined_sigma(difference(sink, trimmed), drawn)
    return float(np.hypot(source, residual)), float(np.hypot(sink, residual))


def worst(values):
    """Name and value of the largest entry."""
    if not values:
        raise ModelError("nothing to pick a worst from")
    name = max(values, key=lambda key: values[key])
    return name, values[name]


# ------------------------------------------------------------------------------
# Reading the block figures
# ------------------------------------------------------------------------------
def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path.name} is missing")
    values = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        name, equals, text = line.partition("=")
        try:
            if not equals:
                raise ValueError
            values[name.strip()] = float(text)
        except ValueError:
            raise ModelError(f"{path.name}: garbled line '{line}'")
    return values


def write_values(path, values):
    Path(path).write_text("".join(f"{name} = {float(value)!r}\n" for name, value in values.items()))


def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path.name} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ModelError(f"{path.name}: {error}")
    if table.shape[0] < 2 or table.shape[1] < columns or not np.all(np.isfinite(table)):
        raise ModelError(f"{path.name}: no usable table")
    return table


def read_codes(path):
    """R of gb_rdeg at each of the 64 codes."""
    table = read_table(path, 2)
    codes = table[:, 0]
    if not np.array_equal(codes, np.round(codes)) or sorted(codes.astype(int)) != CODES:
        raise ModelError(f"{Path(path).name}: codes are not -32 to 31, each once")
    if np.any(table[:, 1] <= 0):
        raise ModelError(f"{Path(path).name}: a resistance is not positive")
    return {int(code): float(resistance) for code, resistance in table[:, :2]}


def need(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"block figures lack {', '.join(missing)}")
    return [values[name] for name in names]


def temperature_name(temp_c):
    return f"{temp_c:g}"


def device_at(folder, temp_c, branch, pair_ratio):
    """The unit fitted over the currents that the pair's two sides carry, an octave wider."""
    table = read_table(Path(folder) / f"pair_iv_{temperature_name(temp_c)}", 2)
    return fit_device(table[:, 0], table[:, 1], branch / pair_ratio / 2.0, 2.0 * branch, temp_c)


def spectrum(folder, name, frequency=None):
    table = read_table(Path(folder) / name, 2)
    if frequency is not None and (len(table) != len(frequency) or not np.allclose(table[:, 0], frequency)):
        raise ModelError(f"{name}: frequency grid differs")
    return table[:, 0], table[:, 1]


# ------------------------------------------------------------------------------
# Prediction at one corner
# ------------------------------------------------------------------------------
def corner_core(folder, values):
    """The core at the corner's temperature, from the block figures."""
    (temp_c, resistance, pair_ratio, mirror_ratio, drain_ratio, loop_offset_mv, copy_src0,
     main_current) = need(
        values, "corner_temp", "resistance", "pair_ratio_at_vr", "mirror_ratio",
        "m1_drain_ratio_50mv", "ota_loop_offset_mv", "copy_isrc0", "main_current")

    # M1 unit, fitted about the block's current and again about the model's own
    device = device_at(folder, temp_c, main_current, pair_ratio)
    core = Core(device=device, resistance=resistance, temp_c=temp_c, pair_ratio=pair_ratio,
                mirror_error=mirror_ratio - 1.0, copy_ratio=copy_src0)
    core = replace(core, device=device_at(folder, temp_c, branch_current(core), pair_ratio))

    # The OTA's offset at the core's output level raises M1's drain above
    # M2's, so M1 needs less Vgs.
    gm_unit = gm_over_id(branch_current(core), core.device.slope, core.device.ispec, temp_c)
    drain_sensitivity = np.log(drain_ratio) / gm_unit / 0.05
    return replace(core, error_voltage=-drain_sensitivity * loop_offset_mv * 1e-3), drain_sensitivity


def with_resistance(folder, core, resistance):
    """The core on another R, its unit fitted again about the new branch current."""
    moved = replace(core, resistance=resistance)
    return replace(moved, device=device_at(folder, core.temp_c, branch_current(moved), core.pair_ratio))


def production_trim(folder, core, values):
    """The code that production chooses at 27 C and 1.8 V, and gm at the corner with it.

    The trim run's blocks hold the corner's process and passives at the trim's
    temperature and supply. The chosen code's R at the corner sets the trimmed
    core there.
    """
    trim_folder = Path(folder) / TRIM_FOLDER
    trim_values = read_values(trim_folder / BLOCKS_FILE)
    trim_core = corner_core(trim_folder, trim_values)[0]
    source_ratio = float(np.mean(need(trim_values, *[f"copy_{name}" for name in SOURCES])))
    currents = {code: source_ratio * branch_current(with_resistance(trim_folder, trim_core, resistance))
                for code, resistance in read_codes(trim_folder / CODES_FILE).items()}
    code = nearest_code(currents)

    trimmed = with_resistance(folder, core, read_codes(Path(folder) / CODES_FILE)[code])
    gm = gm_r(trimmed) / trimmed.resistance
    return code, currents, gm


def temperature_drift(folder, core):
    """gm*R and the replica's current from -40 to 85 C, and R's tempco."""
    table = read_table(Path(folder) / "rdeg_temperature.txt", 2)
    tc2, tc1, r27 = np.polyfit(table[:, 0] - 27.0, table[:, 1], 2)
    drift = []
    for point in TEMPERATURES:
        local = replace(core, temp_c=point, resistance=float(np.polyval([tc2, tc1, r27], point - 27.0)))
        local = replace(local, device=device_at(folder, point, branch_current(core), core.pair_ratio))
        local = replace(local, device=device_at(folder, point, branch_current(local), core.pair_ratio))
        drift.append((point, gm_r(local), core.copy_ratio * branch_current(local)))
    return np.array(drift), tc1 / r27


def output_noise(folder, values, source_weights, sink_weights):
    """rms noise of a source and a sink over their current, an estimate."""
    frequency, m1 = spectrum(folder, "pair_noise_m1.txt")
    spectra = {"frequency": frequency, "m1": m1 ** 2}
    for name, file in [("m2", "pair_noise_m2.txt"), ("ota", "ota_noise.txt"),
                       ("main_a", "mirror_noise_main.txt"), ("main_b", "mirror_noise_main.txt")]:
        spectra[name] = spectrum(folder, file, frequency)[1] ** 2
    resistance, source_current, sink_current = need(values, "resistance", "source_current", "sink_current")
    spectra["r"] = (spectrum(folder, "rdeg_noise.txt", frequency)[1] / (1e-6 * resistance)) ** 2

    # each copy path's own noise, with the gate line held
    source_path = spectrum(folder, "mirror_noise_source.txt", frequency)[1] / source_current
    sink_path = spectrum(folder, "mirror_noise_sink.txt", frequency)[1] / sink_current
    source = {key: weight for key, weight in source_weights.items() if key != "copy_main"}
    sink = {key: weight for key, weight in sink_weights.items()
            if key not in ("feeder", "sink_reference", "sink_main")}
    return (integrated_noise(dict(source, copy_path=1.0), dict(spectra, copy_path=source_path ** 2)),
            integrated_noise(dict(sink, copy_path=1.0), dict(spectra, copy_path=sink_path ** 2)))


def predict(folder):
    folder = Path(folder)
    values = read_values(folder / BLOCKS_FILE)
    core, drain_sensitivity = corner_core(folder, values)
    branch = branch_current(core)
    figures = {
        "gm_r_model": gm_r(core),
        "model_slope_n": core.device.slope,
        "model_ispec_ua": core.device.ispec * 1e6,
        "model_ic": core.copy_ratio * branch / core.device.ispec,
        "model_resistance_kohm": core.resistance / 1e3,
        "model_mirror_error_pct": core.mirror_error * 100,
        "model_pair_ratio": core.pair_ratio,
        "model_ota_offset_mv": need(values, "ota_offset_mv")[0],
        "model_loop_offset_mv": need(values, "ota_loop_offset_mv")[0],
        "model_drain_sensitivity_mv_per_v": drain_sensitivity * 1e3,
        "iout_model_ua": core.copy_ratio * branch * 1e6,
    }

    # over temperature
    drift, tempco = temperature_drift(folder, core)
    figures["r_tc1_ppm_per_k"] = tempco * 1e6
    figures["gm_r_model_min_temp"] = float(drift[:, 1].min())
    figures["gm_r_model_max_temp"] = float(drift[:, 1].max())
    figures["iout_model_min_temp_ua"] = float(drift[:, 2].min() * 1e6)
    figures["iout_model_max_temp_ua"] = float(drift[:, 2].max() * 1e6)

    # output copies and their mismatch
    copies = dict(zip(SINKS + SOURCES, need(values, *[f"copy_{name}" for name in SINKS + SOURCES])))
    figures["copy_error_worst_pct"] = worst({name: abs(ratio / core.copy_ratio - 1.0)
                                             for name, ratio in copies.items()})[1] * 100
    main_gm, sink_gm = need(values, "main_gm_over_i", "sink_gm_over_i")
    source_weights, sink_weights = output_weights(core, main_gm, sink_gm, drain_sensitivity)
    sigmas = mismatch_sigmas()
    figures["spread_source_pct"] = combined_sigma(source_weights, sigmas) * 100
    figures["spread_sink_pct"] = combined_sigma(sink_weights, sigmas) * 100

    # trim at 27 C and 1.8 V, gm at the corner
    code, currents, gm = production_trim(folder, core, values)
    gm_typical = need(values, "gm_typical")[0]
    residual = abs(relative_step(currents, code)) / np.sqrt(12.0)
    source_trimmed, sink_trimmed = trimmed_spreads(source_weights, sink_weights, sigmas, residual)
    figures["trim_code_model"] = code
    figures["trim_mean_model_ua"] = currents[code] * 1e6
    figures["trim_residual_model_pct"] = abs(currents[code] / TRIM_TARGET - 1.0) * 100
    figures["trim_step_model_pct"] = abs(relative_step(currents, 0)) * 100
    resistances = read_codes(folder / TRIM_FOLDER / CODES_FILE)
    figures["trim_r_ratio_m32"] = resistances[-32] / resistances[0]
    figures["trim_r_ratio_p31"] = resistances[31] / resistances[0]
    figures["gm_trimmed_model_us"] = gm * 1e6
    figures["gm_trimmed_model_pct"] = (gm / gm_typical - 1.0) * 100
    figures["spread_trimmed_isrc_pct"] = source_trimmed * 100
    figures["spread_trimmed_isnk_pct"] = sink_trimmed * 100
    figures["trimmed_mean_residual_pct"] = residual * 100

    # noise
    source_noise, sink_noise = output_noise(folder, values, source_weights, sink_weights)
    figures["noise_estimate_isrc0_pct"] = source_noise * 100
    figures["noise_estimate_isnk0_pct"] = sink_noise * 100
    return figures, drift


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1:
        raise ModelError("usage: granite_bias_model.py FOLDER")
    folder = Path(arguments[0])
    figures, drift = predict(folder)

    # against the transistors
    transistors = need(read_values(folder / BLOCKS_FILE), "gm_r_transistors")[0]
    error = (figures["gm_r_model"] - transistors) / transistors * 100
    figures["gm_r_transistors"] = transistors
    figures["gmr_error_signed_pp"] = error
    figures["gmr_error_pp"] = abs(error)

    # trim against the transistor search
    code, gm_trimmed = need(read_values(folder / BLOCKS_FILE),
                            "trim_code_transistors", "gm_trimmed_transistors_pct")
    figures["trim_code_transistors"] = code
    figures["trim_code_error"] = abs(figures["trim_code_model"] - code)
    figures["gm_trimmed_transistors_pct"] = gm_trimmed
    figures["gm_trimmed_error_pp"] = abs(figures["gm_trimmed_model_pct"] - gm_trimmed)

    header = "# temp_c gm_r_model iout_model_ua   generated by model/granite_bias_model.py\n"
    lines = "".join(f"{point:6.1f} {value:.6f} {current * 1e6:.6f}\n" for point, value, current in drift)
    (folder / "gmr_temperature.txt").write_text(header + lines)

    print("noise figures are an estimate from .noise of the blocks, 100 Hz to 1 MHz")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ModelError as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
