# ------------------------------------------------------------------------------
# test_model.py   Known answers and bad inputs of the error model
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import block_sims  # noqa: E402
import granite_bias_model as model  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SLOPE = 1.45
ISPEC = 20e-6
VT0 = 0.40
LSB = 0.0068


def weak_core(resistance=53e3, **changes):
    """A core whose specific current is so large that it sits deep in weak inversion."""
    device = model.Device(vt0=VT0, slope=SLOPE, ispec=1.0)
    return model.Core(device=device, resistance=resistance, temp_c=27.0, **changes)


def charge(ic):
    return (math.sqrt(1 + 4 * ic) - 1) / 2


# ------------------------------------------------------------------------------
# Pair equation
# ------------------------------------------------------------------------------
def test_weak_inversion_gives_ln4():
    assert model.gm_r(weak_core()) == pytest.approx(math.log(4), rel=1e-6)


def test_weak_inversion_current_is_n_ut_ln4_over_r():
    core = weak_core()
    expected = SLOPE * model.thermal_voltage(27.0) * math.log(4) / core.resistance
    assert model.branch_current(core) == pytest.approx(expected, rel=1e-6)


def test_moderate_inversion_factor():
    # choose R so that I_B is 1 uA, then gm*R is the pair term over (1 + q_A)
    branch = 1e-6
    q_a, q_b = charge(branch / ISPEC), charge(branch / (4 * ISPEC))
    pair = 2 * (q_a - q_b) + math.log(q_a / q_b)
    resistance = SLOPE * model.thermal_voltage(27.0) * pair / branch
    core = model.Core(device=model.Device(VT0, SLOPE, ISPEC), resistance=resistance, temp_c=27.0)
    assert model.branch_current(core) == pytest.approx(branch, rel=1e-9)
    factor = pair / math.log(4) / (1 + q_a)
    assert model.gm_r(core) == pytest.approx(math.log(4) * factor, rel=1e-9)
    assert factor < 0.99


@pytest.mark.parametrize("delta", [0.03, -0.03])
def test_mirror_error_shifts_by_ln_one_plus_delta(delta):
    shifted = model.gm_r(weak_core(mirror_error=delta))
    assert shifted - model.gm_r(weak_core()) == pytest.approx(math.log(1 + delta), abs=1e-7)


@pytest.mark.parametrize("ratio", [3.4, 4.4])
def test_pair_ratio_replaces_four(ratio):
    assert model.gm_r(weak_core(pair_ratio=ratio)) == pytest.approx(math.log(ratio), rel=1e-6)


@pytest.mark.parametrize("error", [1e-3, -1e-3])
def test_error_voltage_adds_to_ir(error):
    base, moved = weak_core(), weak_core(error_voltage=error)
    change = (model.branch_current(moved) - model.branch_current(base)) * base.resistance
    assert change == pytest.approx(error, rel=1e-6)


def test_weights_in_weak_inversion():
    core = weak_core()
    source, sink = model.output_weights(core, main_gm=10.0, sink_gm=20.0, drain_sensitivity=0.01)
    ir = model.branch_current(core) * core.resistance
    assert source["r"] == pytest.approx(-1.0, rel=1e-4)
    assert source["m1"] == pytest.approx(1 / ir, rel=1e-4)
    assert source["m2"] == pytest.approx(-1 / ir, rel=1e-4)
    assert source["main_a"] == pytest.approx(-10.0 / math.log(4), rel=1e-3)
    assert source["copy_main"] == -10.0
    assert sink["sink_main"] == -20.0 and sink["sink_reference"] == 20.0


# ------------------------------------------------------------------------------
# Spread, noise and worst
# ------------------------------------------------------------------------------
def test_combined_sigma_is_root_sum_square():
    assert model.combined_sigma({"a": 2.0, "b": -1.0}, {"a": 3e-3, "b": 4e-3}) == pytest.approx(
        math.hypot(6e-3, 4e-3))


def test_combined_sigma_without_a_sigma_fails():
    with pytest.raises(model.ModelError):
        model.combined_sigma({"a": 1.0}, {"b": 1.0})


def test_flat_noise_integrates_over_the_band():
    frequency = np.logspace(1, 7, 601)
    spectra = {"frequency": frequency, "a": np.full_like(frequency, 4e-12)}
    expected = math.sqrt(4e-12 * (1e6 - 100) * 0.25)
    assert model.integrated_noise({"a": 0.5}, spectra) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("values", [{"isnk0": 1.0, "isrc0": 2.0}, {"isrc0": 2.0, "isnk0": 1.0}])
def test_worst_in_both_orders(values):
    assert model.worst(values) == ("isrc0", 2.0)


def test_worst_of_nothing_fails():
    with pytest.raises(model.ModelError):
        model.worst({})


# ------------------------------------------------------------------------------
# A synthetic block folder
# ------------------------------------------------------------------------------
def ekv_iv(temp_c, slope=SLOPE, ispec=ISPEC):
    current = np.logspace(-9, -4, 400)
    return model.gate_voltage(current, VT0, slope, ispec, temp_c), current


def write_codes(folder, resistance, step=LSB):
    codes = np.array(model.CODES, dtype=float)
    np.savetxt(folder / model.CODES_FILE, np.column_stack([codes, resistance * (1 - step * codes)]))


def write_folder(folder, transistors, trim_code=0, gm_trimmed_pct=0.0, resistance=53e3, trim_resistance=None):
    values = {
        "corner_temp": 27.0, "resistance": resistance, "pair_ratio_at_vr": 4.0, "mirror_ratio": 1.0,
        "m1_drain_ratio_50mv": 1.0, "ota_offset_mv": 3.0, "ota_loop_offset_mv": 2.0,
        "main_current": 1e-6, "main_gm_over_i": 8.0, "sink_gm_over_i": 12.0,
        "source_current": 1e-6, "sink_current": 1e-6, "gm_r_transistors": transistors,
        "trim_code_transistors": trim_code, "gm_trimmed_transistors_pct": gm_trimmed_pct,
        "gm_typical": 25e-6,
    }
    values.update({f"copy_{name}": 1.0 for name in model.SINKS + model.SOURCES})
    model.write_values(folder / model.BLOCKS_FILE, values)
    write_codes(folder, resistance)

    # the trim run at 27 C and 1.8 V holds the same blocks here
    trim = folder / model.TRIM_FOLDER
    trim.mkdir(exist_ok=True)
    trim_resistance = resistance if trim_resistance is None else trim_resistance
    model.write_values(trim / model.BLOCKS_FILE, dict(values, resistance=trim_resistance))
    write_codes(trim, trim_resistance)
    for temp_c in model.TEMPERATURES:
        vgs, current = ekv_iv(temp_c)
        np.savetxt(trim / f"pair_iv_{model.temperature_name(temp_c)}", np.column_stack([vgs, current]))
    for temp_c in model.TEMPERATURES:
        vgs, current = ekv_iv(temp_c)
        np.savetxt(folder / f"pair_iv_{model.temperature_name(temp_c)}", np.column_stack([vgs, current]))
    points = np.array(model.TEMPERATURES, dtype=float)
    np.savetxt(folder / "rdeg_temperature.txt", np.column_stack([points, 53e3 * (1 + 5e-4 * (points - 27))]))
    frequency = np.logspace(2, 6, 41)
    for name in ["pair_noise_m1.txt", "pair_noise_m2.txt", "ota_noise.txt", "mirror_noise_main.txt",
                 "rdeg_noise.txt", "mirror_noise_source.txt", "mirror_noise_sink.txt"]:
        np.savetxt(folder / name, np.column_stack([frequency, np.full_like(frequency, 1e-9)]))
    return values


def test_fit_recovers_slope_and_specific_current():
    vgs, current = ekv_iv(27.0)
    device = model.fit_device(vgs, current, 1e-7, 4e-6, 27.0)
    assert device.slope == pytest.approx(SLOPE, rel=1e-4)
    assert device.ispec == pytest.approx(ISPEC, rel=1e-3)
    assert device.vt0 == pytest.approx(VT0, abs=1e-5)


def test_prediction_from_a_synthetic_folder(tmp_path):
    write_folder(tmp_path, 1.35)
    figures, drift = model.predict(tmp_path)
    assert figures["model_slope_n"] == pytest.approx(SLOPE, rel=1e-3)
    assert figures["model_ispec_ua"] == pytest.approx(ISPEC * 1e6, rel=1e-2)
    assert figures["r_tc1_ppm_per_k"] == pytest.approx(500, rel=1e-3)
    assert len(drift) == len(model.TEMPERATURES)
    assert 1.30 < figures["gm_r_model"] < math.log(4)


@pytest.mark.parametrize("offset", [+0.01, -0.01])
def test_error_is_unsigned_in_both_orders(tmp_path, offset, capsys):
    write_folder(tmp_path, 1.35)
    predicted = model.predict(tmp_path)[0]["gm_r_model"]
    transistors = predicted * (1 - offset)
    write_folder(tmp_path, transistors)
    assert model.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    expected = abs(predicted - transistors) / transistors * 100
    assert float(printed["gmr_error_pp"]) == pytest.approx(expected, rel=1e-4)
    assert math.copysign(1, float(printed["gmr_error_signed_pp"])) == math.copysign(1, offset)
    assert (tmp_path / "gmr_temperature.txt").is_file()


# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("currents", [
    {-1: 0.990e-6, 0: 0.997e-6, 1: 1.004e-6},
    {1: 1.004e-6, 0: 0.997e-6, -1: 0.990e-6},
])
def test_nearest_code_in_both_orders(currents):
    assert model.nearest_code(currents) == 0


def test_nearest_code_above_the_target():
    assert model.nearest_code({3: 0.990e-6, 4: 0.9985e-6, 5: 1.001e-6}) == 5


@pytest.mark.parametrize("currents", [{2: 3.0, 1: 1.0}, {1: 1.0, 2: 3.0}])
def test_nearest_code_takes_the_lower_on_a_tie(currents):
    assert model.nearest_code(currents, target=2.0) == 1


def test_nearest_code_of_nothing_fails():
    with pytest.raises(model.ModelError):
        model.nearest_code({})


def test_relative_step_known_answer():
    currents = {code: 1e-6 * (1 + 0.007 * code) for code in range(-32, 32)}
    assert model.relative_step(currents, 10) == pytest.approx(0.007 / 1.07, rel=1e-9)
    assert model.relative_step(currents, 31) == pytest.approx(0.007 / (1 + 0.007 * 31), rel=1e-9)
    assert model.relative_step(currents, -32) == pytest.approx(0.007 / (1 - 0.007 * 32), rel=1e-9)


def test_relative_step_without_the_code_fails():
    with pytest.raises(model.ModelError):
        model.relative_step({0: 1e-6, 1: 1.01e-6}, 5)
    with pytest.raises(model.ModelError):
        model.relative_step({0: 1e-6}, 0)


@pytest.mark.parametrize("common", [0.0, 0.05])
def test_trim_removes_the_common_terms(common):
    source = {"r": -1.0, "copy_main": -2.0}
    sink = {"r": -1.0, "feeder": -2.0, "sink_main": -3.0}
    sigmas = {"r": common, "copy_main": 1e-3, "feeder": 1e-3, "sink_main": 2e-3}
    spread_source, spread_sink = model.trimmed_spreads(source, sink, sigmas, 0.0)

    # a source keeps three quarters of its copy variance; a sink keeps its own
    # terms and a quarter of one source copy
    assert spread_source == pytest.approx(2e-3 * math.sqrt(3 / 4), rel=1e-9)
    assert spread_sink == pytest.approx(math.sqrt(2e-3 ** 2 + 6e-3 ** 2 + (2e-3 / 2) ** 2), rel=1e-9)


def test_trim_residual_adds_to_every_output():
    source = {"r": -1.0, "copy_main": -2.0}
    sink = {"r": -1.0, "sink_main": -3.0}
    sigmas = {"r": 0.01, "copy_main": 1e-3, "sink_main": 2e-3}
    bare = model.trimmed_spreads(source, sink, sigmas, 0.0)
    with_residual = model.trimmed_spreads(source, sink, sigmas, 3e-3)
    assert with_residual[0] == pytest.approx(math.hypot(bare[0], 3e-3), rel=1e-9)
    assert with_residual[1] == pytest.approx(math.hypot(bare[1], 3e-3), rel=1e-9)


def test_trimmed_spread_without_a_sigma_fails():
    with pytest.raises(model.ModelError):
        model.trimmed_spreads({"copy_main": 1.0}, {"sink_main": 1.0}, {"copy_main": 1e-3}, 0.0)


def test_untrimmed_spread_in_weak_inversion_is_larger():
    core = weak_core()
    source, sink = model.output_weights(core, main_gm=8.0, sink_gm=12.0, drain_sensitivity=0.01)
    sigmas = model.mismatch_sigmas()
    trimmed = model.trimmed_spreads(source, sink, sigmas, 0.0)
    assert trimmed[0] < model.combined_sigma(source, sigmas) / 2
    assert trimmed[1] < model.combined_sigma(sink, sigmas)


def test_codes_are_read(tmp_path):
    write_codes(tmp_path, 50e3)
    codes = model.read_codes(tmp_path / model.CODES_FILE)
    assert sorted(codes) == model.CODES
    assert codes[31] == pytest.approx(50e3 * (1 - 31 * LSB))
    assert codes[-32] == pytest.approx(50e3 * (1 + 32 * LSB))


@pytest.mark.parametrize("edit", [
    lambda table: table[1:],                                  # a code missing
    lambda table: np.vstack([table, table[:1]]),              # a code twice
    lambda table: np.column_stack([table[:, 0] + 0.5, table[:, 1]]),    # not a code
    lambda table: np.column_stack([table[:, 0], -table[:, 1]]),         # negative R
])
def test_bad_codes_fail(tmp_path, edit):
    write_codes(tmp_path, 50e3)
    np.savetxt(tmp_path / model.CODES_FILE, edit(np.loadtxt(tmp_path / model.CODES_FILE)))
    with pytest.raises(model.ModelError):
        model.read_codes(tmp_path / model.CODES_FILE)


def test_garbled_codes_fail():
    # all 64 codes of a tt run, with R at code -3 written as 5.45k
    with pytest.raises(model.ModelError, match="5.45k"):
        model.read_codes(CASES / "model_rdeg_codes_garbled.txt")


def resistance_for(branch):
    """R that puts the synthetic core's I_B at branch, from the moderate-inversion pair term."""
    q_a, q_b = charge(branch / ISPEC), charge(branch / (4 * ISPEC))
    return SLOPE * model.thermal_voltage(27.0) * (2 * (q_a - q_b) + math.log(q_a / q_b)) / branch


@pytest.mark.parametrize("target_code", [5, -7])
def test_trim_picks_the_code_that_gives_one_microampere(tmp_path, target_code):
    # R at target_code puts the mean source exactly on 1 uA; the step in R
    # runs with the code as in gb_rdeg, so a swapped sign picks -target_code
    code_zero = resistance_for(1e-6) / (1 - LSB * target_code)
    write_folder(tmp_path, 1.35, trim_resistance=code_zero)
    figures = model.predict(tmp_path)[0]
    assert figures["trim_code_model"] == target_code
    assert figures["trim_residual_model_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["trim_mean_model_ua"] == pytest.approx(1.0, rel=1e-6)


def test_trimmed_gm_known_answer(tmp_path):
    # the corner folder's R at code 3 also gives 1 uA, so gm = I / (n UT (1 + q_A))
    code_zero = resistance_for(1e-6) / (1 - LSB * 3)
    write_folder(tmp_path, 1.35, resistance=code_zero, trim_resistance=code_zero)
    figures = model.predict(tmp_path)[0]
    gm = 1e-6 / (SLOPE * model.thermal_voltage(27.0) * (1 + charge(1e-6 / ISPEC)))
    assert figures["trim_code_model"] == 3
    assert figures["gm_trimmed_model_us"] == pytest.approx(gm * 1e6, rel=1e-6)
    assert figures["gm_trimmed_model_pct"] == pytest.approx((gm / 25e-6 - 1) * 100, abs=1e-4)


def test_trimmed_gm_uses_the_corner_resistance(tmp_path):
    # the corner's R 10% higher than the trim run's gives less gm at the same code
    code_zero = resistance_for(1e-6)
    write_folder(tmp_path, 1.35, resistance=1.1 * code_zero, trim_resistance=code_zero)
    figures = model.predict(tmp_path)[0]
    assert figures["trim_code_model"] == 0
    assert figures["gm_trimmed_model_us"] < 0.93 * 1e-6 / (
        SLOPE * model.thermal_voltage(27.0) * (1 + charge(1e-6 / ISPEC))) * 1e6


def test_residual_is_the_step_over_root_twelve(tmp_path):
    write_folder(tmp_path, 1.35)
    figures = model.predict(tmp_path)[0]
    assert figures["trimmed_mean_residual_pct"] == pytest.approx(
        figures["trim_step_model_pct"] / math.sqrt(12), rel=0.05)
    assert 0.5 < figures["trim_step_model_pct"] < 0.9


def test_range_of_r_at_the_trim(tmp_path):
    write_folder(tmp_path, 1.35, resistance=60e3, trim_resistance=50e3)
    figures = model.predict(tmp_path)[0]
    assert figures["trim_r_ratio_m32"] == pytest.approx(1 + 32 * LSB, rel=1e-9)
    assert figures["trim_r_ratio_p31"] == pytest.approx(1 - 31 * LSB, rel=1e-9)


@pytest.mark.parametrize("shift", [+1, -1])
def test_trim_errors_are_unsigned_in_both_orders(tmp_path, shift, capsys):
    write_folder(tmp_path, 1.35)
    predicted = model.predict(tmp_path)[0]
    write_folder(tmp_path, 1.35, trim_code=predicted["trim_code_model"] + shift,
                 gm_trimmed_pct=predicted["gm_trimmed_model_pct"] + 0.3 * shift)
    assert model.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["trim_code_error"]) == 1
    assert float(printed["gm_trimmed_error_pp"]) == pytest.approx(0.3, rel=1e-4)


def test_missing_transistor_trim_fails(tmp_path):
    write_folder(tmp_path, 1.35)
    text = (tmp_path / model.BLOCKS_FILE).read_text()
    (tmp_path / model.BLOCKS_FILE).write_text(
        "".join(line + "\n" for line in text.splitlines() if not line.startswith("trim_code_transistors")))
    with pytest.raises(model.ModelError, match="trim_code_transistors"):
        model.main([str(tmp_path)])


def test_missing_trim_run_fails(tmp_path):
    write_folder(tmp_path, 1.35)
    (tmp_path / model.TRIM_FOLDER / model.CODES_FILE).unlink()
    with pytest.raises(model.ModelError, match=model.CODES_FILE):
        model.predict(tmp_path)


def test_missing_typical_gm_fails(tmp_path):
    write_folder(tmp_path, 1.35)
    text = (tmp_path / model.BLOCKS_FILE).read_text()
    (tmp_path / model.BLOCKS_FILE).write_text(
        "".join(line + "\n" for line in text.splitlines() if not line.startswith("gm_typical")))
    with pytest.raises(model.ModelError, match="gm_typical"):
        model.predict(tmp_path)


# ------------------------------------------------------------------------------
# Missing and garbled block figures
# ------------------------------------------------------------------------------
def test_missing_figure_fails(tmp_path):
    write_folder(tmp_path, 1.35)
    text = (tmp_path / model.BLOCKS_FILE).read_text()
    (tmp_path / model.BLOCKS_FILE).write_text(
        "".join(line + "\n" for line in text.splitlines() if not line.startswith("mirror_ratio")))
    with pytest.raises(model.ModelError, match="mirror_ratio"):
        model.predict(tmp_path)


def test_garbled_figure_fails(tmp_path):
    write_folder(tmp_path, 1.35)
    text = (tmp_path / model.BLOCKS_FILE).read_text().replace("resistance = 53000.0", "resistance = 53k0")
    (tmp_path / model.BLOCKS_FILE).write_text(text)
    with pytest.raises(model.ModelError, match="garbled"):
        model.predict(tmp_path)


def test_missing_sweep_fails(tmp_path):
    write_folder(tmp_path, 1.35)
    (tmp_path / "pair_iv_85").unlink()
    with pytest.raises(model.ModelError, match="pair_iv_85"):
        model.predict(tmp_path)


def test_garbled_sweep_fails(tmp_path):
    write_folder(tmp_path, 1.35)
    (tmp_path / "rdeg_noise.txt").write_text("100 nan\n1000 abc\n")
    with pytest.raises(model.ModelError):
        model.predict(tmp_path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.main([str(tmp_path)])


# ------------------------------------------------------------------------------
# Deck output of the block simulations
# ------------------------------------------------------------------------------
def test_deck_values_are_read():
    text = "noise\nresistance = 5.3e+04\ndeck_done = 1\n"
    assert block_sims.parse_values(text, ["resistance"], "rdeg") == {"resistance": 53e3}


@pytest.mark.parametrize("text", [
    "resistance = 5.3e+04\n",                       # never reached its end
    "deck_done = 1\n",                              # value missing
    "resistance = \ndeck_done = 1\n",               # empty value
    "resistance = 53k\ndeck_done = 1\n",            # garbled value
])
def test_bad_deck_output_fails(text):
    with pytest.raises(block_sims.BlockError):
        block_sims.parse_values(text, ["resistance"], "rdeg")


@pytest.mark.parametrize("values", [
    {"deck_temp": 85.0, "deck_vdd": 1.8},           # temperature not taken
    {"deck_temp": 27.0, "deck_vdd": 1.98},          # supply not taken
])
def test_deck_away_from_its_conditions_fails(values):
    with pytest.raises(block_sims.BlockError):
        block_sims.check_conditions(values, 27.0, 1.8, "rdeg")


def test_deck_at_its_conditions_passes():
    block_sims.check_conditions({"deck_temp": -40.0, "deck_vdd": 1.62}, -40.0, 1.62, "pair")


def test_transistor_trim_is_passed_on(monkeypatch, tmp_path):
    figures = {"trim_code": -5, "trim_residual_pct": 0.1, "gm_trimmed_pct": -1.5,
               "mean_source_ua": 1.001, "gm_trimmed_us": 25.1}
    monkeypatch.setattr(block_sims.trim_search, "trim_figures", lambda folder, check_typical=True: figures)
    passed = block_sims.transistor_trim(tmp_path)
    assert passed["trim_code_transistors"] == -5
    assert passed["gm_trimmed_transistors_pct"] == -1.5
    assert passed["gm_typical"] == block_sims.trim_search.GM_TYPICAL


def test_failed_transistor_trim_fails(monkeypatch, tmp_path):
    def failed(folder, check_typical=True):
        raise block_sims.trim_search.TrimError("no code proved nearest")
    monkeypatch.setattr(block_sims.trim_search, "trim_figures", failed)
    with pytest.raises(block_sims.BlockError, match="no code proved nearest"):
        block_sims.transistor_trim(tmp_path)


@pytest.mark.parametrize("figures", [
    {"trim_code": 2.5, "gm_trimmed_pct": 0.0},      # not a code
    {"gm_trimmed_pct": 0.0},                        # no code
    {"trim_code": 2},                               # no gm
])
def test_garbled_transistor_trim_fails(monkeypatch, tmp_path, figures):
    monkeypatch.setattr(block_sims.trim_search, "trim_figures", lambda folder, check_typical=True: figures)
    with pytest.raises(block_sims.BlockError):
        block_sims.transistor_trim(tmp_path)


def test_trim_deck_takes_its_conditions_after_the_corner(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", "/corner/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/corner/cells.spice")
    deck = block_sims.write_deck(tmp_path, "rdeg", [], {"op_vg": 0.5}, "27",
                                 [".temp 27", ".param vdd=1.8"]).read_text().splitlines()
    assert deck.index(".temp 27") > deck.index('.include "/corner/header.spice"')
    assert deck.index(".param vdd=1.8") > deck.index('.include "/corner/cells.spice"')
    assert deck.index(".param vdd=1.8") < [index for index, line in enumerate(deck) if "rdeg.spice" in line][0]
    assert "set num_threads=1" in deck and "set corner_temp = 27" in deck
