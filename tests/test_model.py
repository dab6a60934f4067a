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

SLOPE = 1.45
ISPEC = 20e-6
VT0 = 0.40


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


def write_folder(folder, transistors):
    values = {
        "corner_temp": 27.0, "resistance": 53e3, "pair_ratio_at_vr": 4.0, "mirror_ratio": 1.0,
        "m1_drain_ratio_50mv": 1.0, "ota_offset_mv": 3.0, "ota_loop_offset_mv": 2.0,
        "main_current": 1e-6, "main_gm_over_i": 8.0, "sink_gm_over_i": 12.0,
        "source_current": 1e-6, "sink_current": 1e-6, "gm_r_transistors": transistors,
    }
    values.update({f"copy_{name}": 1.0 for name in model.SINKS + model.SOURCES})
    model.write_values(folder / model.BLOCKS_FILE, values)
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
