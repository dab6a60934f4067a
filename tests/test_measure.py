# ------------------------------------------------------------------------------
# test_measure.py   Known answers for the bench measurements
# ------------------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import measure  # noqa: E402

CASES = os.path.join(HERE, "cases")


def case(name):
    return os.path.join(CASES, name)


def currents(**changes):
    values = {name: 1.0e-6 for name in measure.OUTPUTS}
    values.update(ivdd=6.0e-6, ivdd_su=0.0)
    values.update(changes)
    return values


# ------------------------------------------------------------------------------
# Output currents and iq
# ------------------------------------------------------------------------------
def test_summary_of_known_file():
    figures = measure.output_summary(measure.read_values(case("currents_known.txt")))
    assert figures["iout_min_ua"] == pytest.approx(0.94, abs=1e-9)
    assert figures["iout_max_ua"] == pytest.approx(1.05, abs=1e-9)
    assert figures["iout_spread_pct"] == pytest.approx(0.0591667 / 0.9991667 * 100, rel=1e-5)
    assert figures["iq_ua"] == pytest.approx(2.28, abs=1e-9)
    assert figures["isnk3_ua"] == pytest.approx(1.05)


def test_iq_takes_the_sources_away_and_adds_the_startup_pin():
    figures = measure.output_summary(currents(ivdd=7.5e-6, ivdd_su=0.03e-6, isrc1=1.2e-6))
    assert figures["iq_ua"] == pytest.approx(7.5 + 0.03 - 4.2, abs=1e-9)


def test_sinks_do_not_enter_iq():
    low = measure.output_summary(currents(isnk0=0.5e-6))
    high = measure.output_summary(currents(isnk0=2.0e-6))
    assert low["iq_ua"] == pytest.approx(high["iq_ua"])


@pytest.mark.parametrize("high, low", [("isnk0", "isrc3"), ("isrc3", "isnk0")])
def test_worst_outputs_in_either_position(high, low):
    figures = measure.output_summary(currents(**{high: 1.08e-6, low: 0.9e-6}))
    assert figures["iout_max_ua"] == pytest.approx(1.08)
    assert figures["iout_min_ua"] == pytest.approx(0.9)
    mean = (10 + 1.08 + 0.9) / 12
    assert figures["iout_spread_pct"] == pytest.approx((mean - 0.9) / mean * 100)


@pytest.mark.parametrize("value", [1.1e-6, 0.9e-6])
def test_spread_takes_deviation_of_either_sign(value):
    figures = measure.output_summary(currents(isnk4=value))
    mean = (11 + value * 1e6) / 12
    assert figures["iout_spread_pct"] == pytest.approx(abs(value * 1e6 - mean) / mean * 100)


def test_missing_supply_current_fails():
    with pytest.raises(measure.MeasureError, match="ivdd"):
        measure.output_summary(measure.read_values(case("currents_missing_vdd.txt")))


def test_garbled_value_fails():
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_values(case("currents_garbled.txt"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.read_values(str(tmp_path / "absent.txt"))


def test_repeated_name_fails(tmp_path):
    path = tmp_path / "twice.txt"
    path.write_text("isnk0 1e-6\nisnk0 2e-6\n")
    with pytest.raises(measure.MeasureError, match="twice"):
        measure.read_values(str(path))


def test_dead_circuit_fails():
    with pytest.raises(measure.MeasureError, match="mean output"):
        measure.output_summary({name: 0.0 for name in measure.OUTPUTS + ["ivdd", "ivdd_su"]})


def test_command_line_prints_figures(capsys):
    assert measure.main(["currents", case("currents_known.txt")]) == 0
    printed = capsys.readouterr().out
    assert "iq_ua = 2.28\n" in printed
    assert "iout_min_ua = 0.94\n" in printed


def test_command_line_fails_on_garbage(capsys):
    assert measure.main(["currents", case("currents_garbled.txt")]) == 1
    assert "= " not in capsys.readouterr().out


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------
TIME = np.linspace(0, 200e-6, 20001)
EVENT = 20e-6


def rising(tau):
    return np.where(TIME < EVENT, 0.0, 1e-6 * (1 - np.exp(-(TIME - EVENT) / tau)))


def falling(tau):
    return np.where(TIME < EVENT, 2e-6, 1e-6 * (1 + np.exp(-(TIME - EVENT) / tau)))


def test_settling_of_one_exponential():
    seconds, settled = measure.settle_time(TIME, [rising(5e-6)], EVENT)
    assert settled
    assert seconds == pytest.approx(5e-6 * math.log(50), abs=0.02e-6)


def test_settling_from_above():
    seconds, settled = measure.settle_time(TIME, [falling(4e-6)], EVENT)
    assert settled
    assert seconds == pytest.approx(4e-6 * math.log(50), abs=0.02e-6)


@pytest.mark.parametrize("order", [(3e-6, 8e-6), (8e-6, 3e-6)])
def test_settling_takes_the_slowest_output(order):
    seconds, settled = measure.settle_time(TIME, [rising(tau) for tau in order], EVENT)
    assert settled
    assert seconds == pytest.approx(8e-6 * math.log(50), abs=0.02e-6)


def test_settling_counts_from_the_event_not_the_start():
    late = np.where(TIME < 60e-6, 0.0, 1e-6)
    seconds, settled = measure.settle_time(TIME, [late], EVENT)
    assert settled
    assert seconds == pytest.approx(40e-6, abs=0.02e-6)


def test_output_still_moving_at_the_end_is_unsettled():
    ramp = 1e-6 * TIME / TIME[-1]
    seconds, settled = measure.settle_time(TIME, [ramp], EVENT)
    assert not settled
    assert seconds == pytest.approx(TIME[-1] - EVENT)


def test_dead_output_is_unsettled():
    seconds, settled = measure.settle_time(TIME, [rising(2e-6), np.zeros_like(TIME)], EVENT)
    assert not settled


@pytest.mark.parametrize("order", [0, 1])
def test_output_settled_at_picoamperes_is_dead(order):
    outputs = [rising(2e-6), np.full_like(TIME, 1.3e-12)]
    seconds, settled = measure.settle_time(TIME, outputs[order:] + outputs[:order], EVENT)
    assert not settled
    assert seconds == pytest.approx(TIME[-1] - EVENT)


def test_event_outside_the_run_fails():
    with pytest.raises(measure.MeasureError, match="outside the run"):
        measure.settle_time(TIME, [rising(2e-6)], 300e-6)


# ------------------------------------------------------------------------------
# Loop gain and phase margin
# ------------------------------------------------------------------------------
FREQUENCY = np.logspace(0, 9, 901)


def two_pole(gain, first, second):
    s = 1j * FREQUENCY
    return gain / ((1 + s / first) * (1 + s / second))


def exact_margin(gain, first, second):
    from scipy.optimize import brentq

    def excess(log_f):
        f = 10 ** log_f
        return gain / math.hypot(1, f / first) / math.hypot(1, f / second) - 1

    crossing = 10 ** brentq(excess, 0, 9)
    return 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second)), crossing


def test_single_pole_margin_is_about_ninety():
    margin, crossing = measure.phase_margin(FREQUENCY, two_pole(1000, 1e3, 1e15))
    assert margin == pytest.approx(180 - math.degrees(math.atan(math.sqrt(1000**2 - 1))), abs=0.1)
    assert crossing == pytest.approx(1e6, rel=0.01)


@pytest.mark.parametrize("second", [3e5, 1e6, 3e6])
def test_two_pole_margin(second):
    expected, crossing = exact_margin(1e4, 100, second)
    margin, found = measure.phase_margin(FREQUENCY, two_pole(1e4, 100, second))
    assert margin == pytest.approx(expected, abs=0.5)
    assert found == pytest.approx(crossing, rel=0.02)


def test_double_injection_recovers_the_loop_gain():
    gain = two_pole(1e4, 100, 1e6)
    ratio = 0.3 * (1 + 1j * FREQUENCY / 5e4)
    tv = gain + (gain + 1) * ratio
    ti = gain + (gain + 1) / ratio
    assert np.allclose(measure.loop_gain(tv, ti), gain, rtol=1e-9)
    assert np.allclose(measure.loop_gain(ti, tv), gain, rtol=1e-9)


def test_positive_feedback_is_refused():
    with pytest.raises(measure.MeasureError, match="negative feedback"):
        measure.phase_margin(FREQUENCY, -two_pole(1e4, 100, 1e6))


def test_gain_below_one_is_refused():
    with pytest.raises(measure.MeasureError, match="not above one"):
        measure.phase_margin(FREQUENCY, two_pole(0.5, 100, 1e6))


def test_loop_file_without_a_column_fails():
    with pytest.raises(measure.MeasureError, match="ti_im"):
        measure.read_columns(case("loop_missing_column.txt"), ["frequency", "tv_re", "tv_im", "ti_re", "ti_im"])


def write_settle_file(path, taus):
    names = measure.OUTPUTS + ["ivdd_su"]
    columns = [TIME] + [rising(tau) for tau in taus] + [np.full_like(TIME, 25e-9)]
    data = np.array(columns).T[::10]
    np.savetxt(path, data, fmt="%.9e", header=" time " + " ".join(names), comments="")


def test_settle_command_reads_event_file(tmp_path, capsys):
    taus = [2e-6] * 11 + [6e-6]
    write_settle_file(tmp_path / "settle.txt", taus)
    (tmp_path / "event.txt").write_text(f"event {EVENT}\n")
    assert measure.main(["settle", str(tmp_path / "settle.txt"), "--event-file", str(tmp_path / "event.txt")]) == 0
    printed = capsys.readouterr().out
    settle = float(printed.split("settle_us = ")[1].split()[0])
    assert settle == pytest.approx(6 * math.log(50), abs=0.1)
    assert "startup_na = 25\n" in printed


def test_settle_command_without_event_line_fails(tmp_path, capsys):
    write_settle_file(tmp_path / "settle.txt", [2e-6] * 12)
    (tmp_path / "event.txt").write_text("stop 1e-4\n")
    assert measure.main(["settle", str(tmp_path / "settle.txt"), "--event-file", str(tmp_path / "event.txt")]) == 1
    assert "settle_us" not in capsys.readouterr().out


# ------------------------------------------------------------------------------
# Excursion beyond the rails
# ------------------------------------------------------------------------------
def rails(**changes):
    supply = np.full(50, 1.8)
    nodes = {name: np.full(50, 0.5) for name in measure.RAIL_NODES}
    nodes.update(changes)
    return supply, nodes


def test_nodes_inside_the_rails_give_zero():
    supply, nodes = rails()
    assert measure.rail_excursion(supply, nodes) == (0.0, None, None)


def test_excursion_above_the_supply_at_that_instant():
    supply = np.linspace(0, 1.8, 50)
    nodes = {name: np.zeros(50) for name in measure.RAIL_NODES}
    nodes["da"] = supply + np.where(supply > 1.0, 0.2, 0.0)
    volts, node, side = measure.rail_excursion(supply, nodes)
    assert volts == pytest.approx(0.2)
    assert (node, side) == ("da", "above vdd")


@pytest.mark.parametrize("order", [("kick", "vr"), ("vr", "kick")])
def test_worst_of_either_side_and_either_node(order):
    below, above = order
    supply, nodes = rails(**{below: np.full(50, -0.35), above: np.full(50, 2.0)})
    volts, node, side = measure.rail_excursion(supply, nodes)
    assert volts == pytest.approx(0.35)
    assert (node, side) == (below, "below vss")


def test_settle_command_prints_the_excursion(tmp_path, capsys):
    write_settle_file(tmp_path / "settle.txt", [2e-6] * 12)
    (tmp_path / "event.txt").write_text(f"event {EVENT}\n")
    columns = [TIME, np.full_like(TIME, 1.8)] + [np.full_like(TIME, 0.4) for _ in measure.RAIL_NODES]
    columns[2 + measure.RAIL_NODES.index("kick")] = np.where(TIME > EVENT, -0.12, 0.0)
    np.savetxt(tmp_path / "rails.txt", np.array(columns).T[::10], fmt="%.9e",
               header=" time supply " + " ".join(measure.RAIL_NODES), comments="")
    arguments = ["settle", str(tmp_path / "settle.txt"), "--event-file", str(tmp_path / "event.txt"),
                 "--rails", str(tmp_path / "rails.txt")]
    assert measure.main(arguments) == 0
    assert "rail_excursion_mv = 120\n" in capsys.readouterr().out


def test_rails_file_without_a_node_fails(tmp_path, capsys):
    write_settle_file(tmp_path / "settle.txt", [2e-6] * 12)
    (tmp_path / "event.txt").write_text(f"event {EVENT}\n")
    np.savetxt(tmp_path / "rails.txt", np.ones((20, 3)), header=" time supply da", comments="")
    arguments = ["settle", str(tmp_path / "settle.txt"), "--event-file", str(tmp_path / "event.txt"),
                 "--rails", str(tmp_path / "rails.txt")]
    assert measure.main(arguments) == 1
    assert "rail_excursion_mv" not in capsys.readouterr().out


# ------------------------------------------------------------------------------
# Mismatch spread
# ------------------------------------------------------------------------------
def test_spread_of_known_samples():
    values = [0.98, 1.0, 1.02]
    ratio, low, high = measure.spread_interval(values)
    assert ratio == pytest.approx(0.02)
    assert low < ratio < high


def test_spread_interval_narrows_with_samples():
    generator = np.random.default_rng(7)
    few = 1.0 + 0.01 * generator.standard_normal(30)
    many = 1.0 + 0.01 * generator.standard_normal(300)
    _, low_few, high_few = measure.spread_interval(few)
    _, low_many, high_many = measure.spread_interval(many)
    assert high_many - low_many < (high_few - low_few) / 2


def test_spread_interval_of_thirty_samples():
    ratio, low, high = measure.spread_interval(1.0 + 0.01 * np.array([-1.0, 1.0] * 15))
    assert high / ratio == pytest.approx(1.3444, abs=1e-3)
    assert low / ratio == pytest.approx(0.7964, abs=1e-3)


def write_samples(folder, value):
    """Three sample files of the twelve outputs, value(index, output) each."""
    files = []
    for index in range(3):
        lines = [f"{output}_ua = {value(index, output)}" for output in measure.OUTPUTS]
        path = folder / f"post{index}.log"
        path.write_text("\n".join(line for line in lines if not line.endswith("= None")) + "\n")
        files.append(str(path))
    return files


def test_spread_command_prints_every_output(tmp_path, capsys):
    files = write_samples(tmp_path, lambda index, output: 1 + 0.01 * index)
    assert measure.main(["spread"] + files) == 0
    printed = capsys.readouterr().out
    assert "samples: 3" in printed
    assert "isrc3: sigma/mean 0.990%" in printed


def test_spread_command_fails_on_a_garbled_figure(tmp_path, capsys):
    files = write_samples(tmp_path, lambda index, output: "1.0x" if (index, output) == (1, "isnk2") else 1.0)
    assert measure.main(["spread"] + files) == 1
    assert "not a number" in capsys.readouterr().err


def test_spread_command_fails_on_a_missing_output(tmp_path, capsys):
    files = write_samples(tmp_path, lambda index, output: None if (index, output) == (2, "isrc3") else 1 + 0.01 * index)
    assert measure.main(["spread"] + files) == 1
    assert "isrc3" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Line sensitivity
# ------------------------------------------------------------------------------
def line_values(**changes):
    values = {"vlow": 1.62, "vhigh": 1.98}
    for output in measure.OUTPUTS:
        values[f"low_{output}"] = 1.0e-6
        values[f"high_{output}"] = 1.0e-6
    values.update(changes)
    return values


def test_line_sensitivity_known_answer():
    values = line_values(low_isrc2=0.99e-6, high_isrc2=1.01e-6)
    assert measure.line_sensitivity(values) == pytest.approx(2 / 0.36, rel=1e-9)


@pytest.mark.parametrize("low, high", [(0.995e-6, 1.0e-6), (1.0e-6, 0.995e-6)])
def test_line_sensitivity_of_either_sign(low, high):
    values = line_values(low_isnk6=low, high_isnk6=high, low_isnk1=0.999e-6)
    expected = 0.005 / 0.9975 / 0.36 * 100
    assert measure.line_sensitivity(values) == pytest.approx(expected, rel=1e-6)


def test_line_sensitivity_missing_output_fails():
    values = line_values()
    del values["high_isrc3"]
    with pytest.raises(measure.MeasureError, match="high_isrc3"):
        measure.line_sensitivity(values)


def test_line_sensitivity_dead_output_fails():
    with pytest.raises(measure.MeasureError, match="not delivering"):
        measure.line_sensitivity(line_values(low_isnk0=0.0))
