# ------------------------------------------------------------------------------
# test_measure.py   Known answers for the bench measurements
# ------------------------------------------------------------------------------
import glob
import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import measure  # noqa: E402

ROOT = os.path.join(HERE, "..")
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


def overshooting(peak, at):
    """Output that rises to peak times its final 1 uA at the given time, then decays."""
    bump = (peak - 1) * np.exp(-((TIME - at) / 3e-6) ** 2)
    return np.where(TIME < EVENT, 0.0, 1e-6 * (1 + bump))


def test_overshoot_of_one_output():
    ratio, index = measure.overshoot(TIME, [overshooting(2.5, 40e-6)], EVENT)
    assert ratio == pytest.approx(2.5, rel=1e-3)
    assert index == 0


@pytest.mark.parametrize("order", [0, 1])
def test_overshoot_takes_the_worst_output(order):
    outputs = [overshooting(1.3, 40e-6), overshooting(3.1, 60e-6)]
    if order:
        outputs.reverse()
    ratio, index = measure.overshoot(TIME, outputs, EVENT)
    assert ratio == pytest.approx(3.1, rel=1e-3)
    assert index == 1 - order


def test_overshoot_of_a_monotonic_rise_is_one():
    ratio, index = measure.overshoot(TIME, [rising(5e-6)], EVENT)
    assert ratio == pytest.approx(1.0, abs=1e-6)


def test_overshoot_counts_from_the_wake():
    glitch = rising(2e-6) + np.where(np.abs(TIME - 10e-6) < 0.05e-6, 3e-6, 0.0)
    assert measure.overshoot(TIME, [glitch], EVENT)[0] == pytest.approx(1.0, abs=1e-6)
    assert measure.overshoot(TIME, [glitch], 5e-6)[0] == pytest.approx(3.0, rel=1e-3)


def test_overshoot_with_the_wake_outside_the_run_fails():
    with pytest.raises(measure.MeasureError, match="outside the run"):
        measure.overshoot(TIME, [rising(2e-6)], 300e-6)


def test_overshoot_of_a_dead_output_fails():
    with pytest.raises(measure.MeasureError, match="no overshoot ratio"):
        measure.overshoot(TIME, [rising(2e-6), np.full_like(TIME, 1.3e-12)], EVENT)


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
    (tmp_path / "event.txt").write_text(f"event {EVENT}\nwake {EVENT}\n")
    assert measure.main(["settle", str(tmp_path / "settle.txt"), "--event-file", str(tmp_path / "event.txt")]) == 0
    printed = capsys.readouterr().out
    settle = float(printed.split("settle_us = ")[1].split()[0])
    assert settle == pytest.approx(6 * math.log(50), abs=0.1)
    assert "startup_na = 25\n" in printed
    assert "release_overshoot = 1\n" in printed


def test_settle_command_with_a_dead_output_prints_no_overshoot(tmp_path, capsys):
    names = measure.OUTPUTS + ["ivdd_su"]
    columns = [TIME] + [rising(2e-6)] * 11 + [np.full_like(TIME, 4e-10), np.full_like(TIME, 25e-9)]
    np.savetxt(tmp_path / "settle.txt", np.array(columns).T[::10], fmt="%.9e",
               header=" time " + " ".join(names), comments="")
    (tmp_path / "event.txt").write_text(f"event {EVENT}\nwake {EVENT}\n")
    assert measure.main(["settle", str(tmp_path / "settle.txt"), "--event-file", str(tmp_path / "event.txt")]) == 0
    printed = capsys.readouterr().out
    assert "not settled" in printed
    assert f"settle_us = {(TIME[-1] - EVENT) * 1e6:.4g}" in printed
    assert "release_overshoot =" not in printed
    assert "no release_overshoot" in printed


def test_settle_command_without_wake_line_fails(tmp_path, capsys):
    write_settle_file(tmp_path / "settle.txt", [2e-6] * 12)
    (tmp_path / "event.txt").write_text(f"event {EVENT}\n")
    assert measure.main(["settle", str(tmp_path / "settle.txt"), "--event-file", str(tmp_path / "event.txt")]) == 1
    assert "release_overshoot" not in capsys.readouterr().out


def test_settle_command_without_event_line_fails(tmp_path, capsys):
    write_settle_file(tmp_path / "settle.txt", [2e-6] * 12)
    (tmp_path / "event.txt").write_text("stop 1e-4\n")
    assert measure.main(["settle", str(tmp_path / "settle.txt"), "--event-file", str(tmp_path / "event.txt")]) == 1
    assert "settle_us" not in capsys.readouterr().out


# ------------------------------------------------------------------------------
# Nets and junctions from the cells
# ------------------------------------------------------------------------------
NETLIST = measure.ip_netlist()


@pytest.mark.parametrize("net", ["xdut.vr", "xdut.xcore.sa", "xdut.xdist.snk_mid3", "xdut.xstartup.pull2",
                                 "xdut.xrdeg.n4", "xdut.xota.tail", "xdut.xdist.vcn", "xdut.xstartup.kick"])
def test_inner_nets_of_every_leaf(net):
    assert net in NETLIST.inner


@pytest.mark.parametrize("net", ["vdd_pin", "0", "vdd_su", "pd", "isnk0", "isrc3"])
def test_pins_and_outputs_are_not_inner(net):
    assert net not in NETLIST.inner


def test_bench_names_of_the_rails():
    assert (NETLIST.vdd, NETLIST.substrate) == ("vdd_pin", "0")


@pytest.mark.parametrize("p, n", [
    ("xdut.vr", "vdd_pin"),            # M2's p-well in its deep n-well
    ("xdut.vr", "xdut.vg"),            # M2's drain in its own p-well
    ("0", "xdut.vr"),                  # the kick clamp's source in the substrate
    ("0", "isnk5"),                    # a sink output
    ("isrc2", "vdd_pin"),              # a source output
    ("xdut.xstartup.sense", "vdd_su"),  # p+ in the start-up n-well
    ("0", "xdut.xstartup.pull1"),
])
def test_junctions_of_the_cells(p, n):
    assert (p, n) in NETLIST.junctions


def test_no_junction_on_resistor_or_capacitor_nets():
    # the links between resistor units add nets but no diffusion, the trim
    # switches' nets do
    links = [net for pair in NETLIST.junctions for net in pair if net.startswith("xdut.xrdeg.n")]
    assert not links
    assert ("0", "xdut.xrdeg.seg0") in NETLIST.junctions
    assert ("0", "xdut.xstartup.pull1") in NETLIST.junctions


def test_generated_include_is_current():
    with open(os.path.join(ROOT, measure.NETS_FILE)) as handle:
        assert handle.read() == measure.nets_include(NETLIST)


def test_include_names_every_saved_net_once():
    text = measure.nets_include(NETLIST)
    words = text.split("( ", 1)[1].split(" )", 1)[0].replace("\n+", " ").split()
    assert words == NETLIST.saved()
    assert len(set(words)) == len(words)
    assert "0" not in words


def copy_cells(tmp_path, cell, extra):
    """The cells in tmp_path, with extra lines before the .ends of cell."""
    folder = tmp_path / "cells"
    folder.mkdir()
    for path in glob.glob(os.path.join(ROOT, "cells", "*.spice")):
        text = open(path).read()
        if os.path.basename(path) == f"{cell}.spice":
            text = text.replace(f".ends {cell}", extra + f"\n.ends {cell}")
        (folder / os.path.basename(path)).write_text(text)
    return str(folder)


def test_a_net_added_to_a_cell_is_judged(tmp_path):
    cells = copy_cells(tmp_path, "gb_ota", "xspare spare out tail vdd sky130_fd_pr__pfet_01v8 w=1 l=1")
    netlist = measure.ip_netlist(cells=cells)
    assert "xdut.xota.spare" in netlist.inner
    assert ("xdut.xota.spare", "vdd_pin") in netlist.junctions
    assert "xdut.xota.spare" in netlist.saved()


@pytest.mark.parametrize("line", ["xd1 tail vss sky130_fd_pr__diode_pw2nd_05v5 area=1",
                                  "d1 tail vss diode",
                                  "xbad tail out vdd sky130_fd_pr__pfet_01v8 w=1 l=1"])
def test_an_element_that_cannot_be_placed_fails(tmp_path, line):
    with pytest.raises(measure.MeasureError, match="gb_ota.spice"):
        measure.ip_netlist(cells=copy_cells(tmp_path, "gb_ota", line))


# ------------------------------------------------------------------------------
# Excursion beyond the rails and forward bias
# ------------------------------------------------------------------------------
def quiet_nets(**changes):
    """Every saved net at mid-supply and both supply pins at 1.8 V."""
    waves = {net: np.full(50, 0.9) for net in NETLIST.saved()}
    waves["vdd_pin"] = np.full(50, 1.8)
    waves["vdd_su"] = np.full(50, 1.8)
    for name, value in changes.items():
        waves[name.replace("__", ".")] = np.broadcast_to(np.asarray(value, dtype=float), (50,)).copy()
    return waves


def test_quiet_nets_give_zero():
    assert measure.net_excursions(NETLIST, quiet_nets()) == ((0.0, None), (0.0, None))


def test_inner_net_below_vss():
    rail, junction = measure.net_excursions(NETLIST, quiet_nets(xdut__xcore__sa=-0.4))
    assert rail == (pytest.approx(0.4), "xdut.xcore.sa below vss")
    assert junction == (pytest.approx(0.4), "n+ xdut.xcore.sa in p-substrate vss forward-biased")


def test_inner_net_above_vdd_at_that_instant():
    supply = np.linspace(0, 1.8, 50)
    waves = {net: supply / 2 for net in NETLIST.saved()}
    waves.update(vdd_pin=supply, vdd_su=supply)
    waves["xdut.xdist.vgnd"] = supply + np.where(supply > 1.0, 0.2, 0.0)
    rail, _ = measure.net_excursions(NETLIST, waves)
    assert rail == (pytest.approx(0.2), "xdut.xdist.vgnd above vdd")


def test_p_plus_above_its_own_well():
    # sense stays under vdd, but its n-well is vdd_su
    rail, junction = measure.net_excursions(NETLIST, quiet_nets(vdd_su=1.4, xdut__xstartup__sense=1.8))
    assert rail == (0.0, None)
    assert junction == (pytest.approx(0.4), "p+ xdut.xstartup.sense in n-well vdd_su forward-biased")


def test_n_plus_below_its_own_p_well():
    # M2's drain inside the rails, but under its p-well on vr
    rail, junction = measure.net_excursions(NETLIST, quiet_nets(xdut__vr=0.7, xdut__vg=0.3))
    assert rail == (0.0, None)
    assert junction == (pytest.approx(0.4), "n+ xdut.vg in p-well xdut.vr forward-biased")


def test_isolated_p_well_above_its_deep_n_well():
    # M2's drain a little over vdd too, so that its own junctions are not the worst
    _, junction = measure.net_excursions(NETLIST, quiet_nets(xdut__vr=2.15, xdut__vg=1.9))
    assert junction == (pytest.approx(0.35), "p-well xdut.vr in deep n-well vdd forward-biased")


@pytest.mark.parametrize("output, level, label", [
    ("isnk3", -0.35, "n+ isnk3 in p-substrate vss"),
    ("isrc1", 2.15, "p+ isrc1 in n-well vdd"),
])
def test_outputs_are_judged_as_junctions_only(output, level, label):
    rail, junction = measure.net_excursions(NETLIST, quiet_nets(**{output: level}))
    assert rail == (0.0, None)
    assert junction == (pytest.approx(0.35), label + " forward-biased")


@pytest.mark.parametrize("first, second", [(-0.25, -0.32), (-0.32, -0.25)])
def test_worst_of_two_inner_nets_in_either_order(first, second):
    rail, _ = measure.net_excursions(NETLIST, quiet_nets(xdut__xrdeg__n4=first, xdut__xota__tail=second))
    worst = "xdut.xrdeg.n4" if first < second else "xdut.xota.tail"
    assert rail == (pytest.approx(0.32), f"{worst} below vss")


@pytest.mark.parametrize("kick, well", [(0.4, 0.3), (0.3, 0.4)])
def test_worst_of_two_junctions_in_either_order(kick, well):
    # kick over its n-well on vdd_su, and vr over M2's drain vg
    waves = quiet_nets(vdd_su=1.0, xdut__xstartup__kick=1.0 + kick, xdut__vg=0.1, xdut__vr=0.1 + well)
    _, junction = measure.net_excursions(NETLIST, waves)
    if kick > well:
        assert junction == (pytest.approx(0.4), "p+ xdut.xstartup.kick in n-well vdd_su forward-biased")
    else:
        assert junction == (pytest.approx(0.4), "n+ xdut.vg in p-well xdut.vr forward-biased")


def test_rail_and_junction_figure_is_the_worse(tmp_path, capsys):
    write_rails_file(tmp_path, quiet_nets(xdut__xstartup__pull2=-0.21, isnk7=-0.26))
    assert measure.main(settle_arguments(tmp_path)) == 0
    printed = capsys.readouterr().out
    assert "worst inner net: xdut.xstartup.pull2 below vss, 210 mV\n" in printed
    assert "worst junction: n+ isnk7 in p-substrate vss forward-biased, 260 mV\n" in printed
    assert "rail_excursion_mv = 260\n" in printed


def write_rails_file(folder, waves, names=None, garble=None):
    names = NETLIST.saved() if names is None else names
    columns = [TIME[:50]] + [waves[name] for name in names]
    rows = [" ".join(f"{value:.9e}" for value in row) for row in np.array(columns).T]
    if garble is not None:
        rows[garble] = rows[garble].replace("e", "x", 1)
    (folder / "rails.txt").write_text(" time " + " ".join(names) + "\n" + "\n".join(rows) + "\n")


def settle_arguments(folder):
    write_settle_file(folder / "settle.txt", [2e-6] * 12)
    (folder / "event.txt").write_text(f"event {EVENT}\nwake {EVENT}\n")
    return ["settle", str(folder / "settle.txt"), "--event-file", str(folder / "event.txt"),
            "--rails", str(folder / "rails.txt")]


def test_settle_command_prints_a_node_below_vss(tmp_path, capsys):
    write_rails_file(tmp_path, quiet_nets(xdut__xcore__sa=-0.4))
    assert measure.main(settle_arguments(tmp_path)) == 0
    printed = capsys.readouterr().out
    assert "worst inner net: xdut.xcore.sa below vss, 400 mV\n" in printed
    assert "rail_excursion_mv = 400\n" in printed


def test_settle_command_of_quiet_nets(tmp_path, capsys):
    write_rails_file(tmp_path, quiet_nets())
    assert measure.main(settle_arguments(tmp_path)) == 0
    printed = capsys.readouterr().out
    assert "every inner net within the rails" in printed
    assert "rail_excursion_mv = 0\n" in printed


@pytest.mark.parametrize("missing", ["xdut.xdist.snk_mid3", "vdd_su", "isrc0", "vdd_pin"])
def test_rails_file_without_a_net_fails(tmp_path, capsys, missing):
    write_rails_file(tmp_path, quiet_nets(), names=[name for name in NETLIST.saved() if name != missing])
    assert measure.main(settle_arguments(tmp_path)) == 1
    captured = capsys.readouterr()
    assert "rail_excursion_mv" not in captured.out
    assert missing in captured.err


def test_rails_file_with_a_net_the_cells_lack_fails(tmp_path, capsys):
    waves = quiet_nets()
    waves["xdut.xcore.sc"] = np.full(50, 0.9)
    write_rails_file(tmp_path, waves, names=NETLIST.saved() + ["xdut.xcore.sc"])
    assert measure.main(settle_arguments(tmp_path)) == 1
    captured = capsys.readouterr()
    assert "rail_excursion_mv" not in captured.out
    assert "xdut.xcore.sc" in captured.err


def test_rails_file_with_a_garbled_value_fails(tmp_path, capsys):
    write_rails_file(tmp_path, quiet_nets(), garble=17)
    assert measure.main(settle_arguments(tmp_path)) == 1
    captured = capsys.readouterr()
    assert "rail_excursion_mv" not in captured.out
    assert "does not parse" in captured.err


def test_rails_data_without_a_net_added_to_the_cells_fails(tmp_path):
    cells = copy_cells(tmp_path, "gb_rdeg", "xr9 n7 spare vss sky130_fd_pr__res_high_po w=1.41 l=27.6")
    netlist = measure.ip_netlist(cells=cells)
    write_rails_file(tmp_path, quiet_nets())
    with pytest.raises(measure.MeasureError, match="xdut.xrdeg.spare"):
        measure.read_net_columns(str(tmp_path / "rails.txt"), netlist)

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
SUPPLIES = [1.62, 1.71, 1.80, 1.89, 1.98]


def line_points(**changes):
    """Every output at 1 uA at the five supplies; changes give an output's five currents."""
    points = {output: {supply: 1.0e-6 for supply in SUPPLIES} for output in measure.OUTPUTS}
    for output, currents in changes.items():
        points[output] = dict(zip(SUPPLIES, currents))
    return points


def test_line_kink_that_the_end_points_miss():
    change, output, low, high = measure.line_sensitivity(measure.read_line_points(case("line_kink.txt")))
    assert change == pytest.approx(0.009 / 1.0045 / 0.09 * 100, rel=1e-6)
    assert (output, low, high) == ("isrc2", 1.71, 1.80)


def test_line_steady_slope():
    currents = [1.0e-6 * (1 + 0.004 * (supply - 1.8)) for supply in SUPPLIES]
    change, _, _, _ = measure.line_sensitivity(line_points(isnk2=currents))
    assert change == pytest.approx(0.4, rel=2e-3)


@pytest.mark.parametrize("first, second", [(0.003, 0.005), (0.005, 0.003)])
def test_line_worst_of_two_outputs_in_either_order(first, second):
    points = line_points(isnk1=[1e-6, 1e-6, 1e-6 * (1 + first), 1e-6 * (1 + first), 1e-6 * (1 + first)],
                         isrc3=[1e-6, 1e-6, 1e-6, 1e-6 * (1 + second), 1e-6 * (1 + second)])
    change, output, low, high = measure.line_sensitivity(points)
    assert change == pytest.approx(0.005 / (1 + 0.0025) / 0.09 * 100, rel=1e-9)
    assert (output, low, high) == (("isrc3", 1.80, 1.89) if second > first else ("isnk1", 1.71, 1.80))


@pytest.mark.parametrize("step", [0.006e-6, -0.006e-6])
def test_line_change_of_either_sign(step):
    currents = [1e-6, 1e-6, 1e-6, 1e-6 + step, 1e-6 + step]
    change, _, _, _ = measure.line_sensitivity(line_points(isnk6=currents))
    assert change == pytest.approx(abs(step) / (1e-6 + step / 2) / 0.09 * 100, rel=1e-9)


def test_line_missing_point_fails():
    with pytest.raises(measure.MeasureError, match="isnk6 at 1.89 V"):
        measure.line_sensitivity(measure.read_line_points(case("line_missing_point.txt")))


def test_line_missing_output_fails():
    points = line_points()
    del points["isrc3"]
    with pytest.raises(measure.MeasureError, match="isrc3"):
        measure.line_sensitivity(points)


def test_line_two_end_points_are_too_few():
    points = {output: {1.62: 1e-6, 1.98: 1e-6} for output in measure.OUTPUTS}
    with pytest.raises(measure.MeasureError, match="fewer than 5"):
        measure.line_sensitivity(points)


def test_line_short_of_the_range_fails():
    points = {output: {supply: 1e-6 for supply in [1.62, 1.68, 1.74, 1.80, 1.86]} for output in measure.OUTPUTS}
    with pytest.raises(measure.MeasureError, match="do not span"):
        measure.line_sensitivity(points)


def test_line_dead_output_fails():
    with pytest.raises(measure.MeasureError, match="not delivering"):
        measure.line_sensitivity(line_points(isnk0=[1e-6, 1e-6, 0.0, 1e-6, 1e-6]))


@pytest.mark.parametrize("text, message", [
    ("supply = 1.62\ni_isnk0 = 1.0e-6x\n", "not a number"),
    ("supply = 1.62\ni_isnk0\n", "expected 'name = value'"),
    ("i_isnk0 = 1e-6\n", "before any supply"),
    ("supply = 1.62\ni_isnk9 = 1e-6\n", "no output current"),
    ("supply = 1.62\ni_isnk0 = 1e-6\ni_isnk0 = 1e-6\n", "given twice"),
])
def test_line_file_that_does_not_parse_fails(tmp_path, text, message):
    (tmp_path / "line.txt").write_text(text)
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_line_points(str(tmp_path / "line.txt"))


def test_line_command_prints_the_worst(capsys):
    assert measure.main(["line", case("line_kink.txt")]) == 0
    printed = capsys.readouterr().out
    assert "worst output: isrc2 from 1.71 to 1.8 V\n" in printed
    assert "sens_pct_per_v = 9.955\n" in printed


def test_line_command_fails_on_a_missing_point(capsys):
    assert measure.main(["line", case("line_missing_point.txt")]) == 1
    assert "sens_pct_per_v" not in capsys.readouterr().out


# ------------------------------------------------------------------------------
# Supply rejection
# ------------------------------------------------------------------------------
SWEEP = np.logspace(2, 7, 101)


def rejection_inputs(supply=0.5 + 0j, **ripples):
    """A flat sweep: vdd ripple supply, outputs at 1 uA DC and no ripple but ripples."""
    supply = np.full(SWEEP.size, supply, dtype=complex)
    currents = {output: np.zeros(SWEEP.size, dtype=complex) for output in measure.OUTPUTS}
    for output, ripple in ripples.items():
        currents[output] = np.broadcast_to(ripple, SWEEP.shape).astype(complex)
    dc = {output: 1.0e-6 for output in measure.OUTPUTS}
    return supply, currents, dc


def test_rejection_known_answer():
    # 2.5 nA of ripple for 0.5 V on the pin, on 1 uA: 0.5% per volt
    supply, currents, dc = rejection_inputs(isnk2=2.5e-9)
    curves = measure.supply_rejection(SWEEP, supply, currents, dc)
    assert curves["isnk2"] == pytest.approx(np.full(SWEEP.size, 0.5))
    assert curves["isnk3"] == pytest.approx(np.zeros(SWEEP.size))


def test_rejection_divides_by_the_pin_ripple_and_the_output():
    supply, currents, dc = rejection_inputs(supply=0.25j, isrc1=2.5e-9)
    dc["isrc1"] = 2.0e-6
    curves = measure.supply_rejection(SWEEP, supply, currents, dc)
    assert curves["isrc1"] == pytest.approx(np.full(SWEEP.size, 0.5))


@pytest.mark.parametrize("ripple", [2.5e-9, -2.5e-9, 2.5e-9j])
def test_rejection_of_ripple_in_any_phase(ripple):
    supply, currents, dc = rejection_inputs(isrc0=ripple)
    figures, output = measure.rejection_figures(SWEEP, measure.supply_rejection(SWEEP, supply, currents, dc))
    assert figures["worst_pct_per_v"] == pytest.approx(0.5)
    assert output == "isrc0"


def test_rejection_spots_and_worst_frequency():
    # a sink that rises to a peak at 400 kHz, and a flat source
    peak = 4e5
    sink = 5e-9 / (1 + np.log10(SWEEP / peak) ** 2)
    supply, currents, dc = rejection_inputs(supply=1.0, isnk4=sink, isrc2=1e-9)
    figures, output = measure.rejection_figures(SWEEP, measure.supply_rejection(SWEEP, supply, currents, dc))
    index = int(np.argmin(np.abs(np.log10(SWEEP / peak))))
    assert output == "isnk4"
    assert figures["worst_freq_khz"] == pytest.approx(SWEEP[index] / 1e3)
    assert figures["worst_pct_per_v"] == pytest.approx(0.5 / (1 + np.log10(SWEEP[index] / peak) ** 2))
    assert figures["snk_100k_pct_per_v"] == pytest.approx(0.5 / (1 + np.log10(1e5 / peak) ** 2), rel=1e-3)
    assert figures["snk_1m_pct_per_v"] == pytest.approx(0.5 / (1 + np.log10(1e6 / peak) ** 2), rel=1e-3)
    assert figures["src_100k_pct_per_v"] == pytest.approx(0.1)
    assert figures["src_1m_pct_per_v"] == pytest.approx(0.1)


@pytest.mark.parametrize("first, second", [(3e-9, 4e-9), (4e-9, 3e-9)])
def test_rejection_worst_of_two_outputs_in_either_order(first, second):
    supply, currents, dc = rejection_inputs(supply=1.0)
    currents["isnk7"][SWEEP > 1e6] = first
    currents["isrc3"][SWEEP < 1e3] = second
    figures, output = measure.rejection_figures(SWEEP, measure.supply_rejection(SWEEP, supply, currents, dc))
    assert figures["worst_pct_per_v"] == pytest.approx(0.4)
    assert output == ("isrc3" if second > first else "isnk7")
    assert figures["snk_1m_pct_per_v"] == pytest.approx(0.0)
    assert figures["src_100k_pct_per_v"] == pytest.approx(0.0)


def test_rejection_output_flowing_backwards_fails():
    supply, currents, dc = rejection_inputs(isnk1=1e-9)
    dc["isnk1"] = -1.0e-6
    with pytest.raises(measure.MeasureError, match="isnk1 is not delivering"):
        measure.supply_rejection(SWEEP, supply, currents, dc)


def test_rejection_missing_output_fails():
    supply, currents, dc = rejection_inputs()
    del currents["isrc2"]
    with pytest.raises(measure.MeasureError, match="isrc2"):
        measure.supply_rejection(SWEEP, supply, currents, dc)


@pytest.mark.parametrize("sweep, message", [
    (np.logspace(2, 6, 81), "does not cover"),
    (np.logspace(3, 7, 81), "does not cover"),
    (np.logspace(2, 7, 51), "fewer than 20"),
    (np.logspace(7, 2, 101), "not rising"),
])
def test_rejection_sweep_short_of_the_band_fails(sweep, message):
    supply, currents, dc = rejection_inputs()
    supply, currents = supply[:sweep.size], {name: value[:sweep.size] for name, value in currents.items()}
    with pytest.raises(measure.MeasureError, match=message):
        measure.supply_rejection(sweep, supply, currents, dc)


def test_rejection_without_ripple_on_the_pin_fails():
    supply, currents, dc = rejection_inputs(supply=0.0)
    with pytest.raises(measure.MeasureError, match="no ac voltage"):
        measure.supply_rejection(SWEEP, supply, currents, dc)


def write_rejection_files(folder, ripple, drop=None, garble=None):
    supply, currents, dc = rejection_inputs(supply=0.5 + 0.5j)
    currents["isrc2"] = np.full(SWEEP.size, ripple, dtype=complex)
    (folder / "psrr_dc.txt").write_text("\n" + "".join(f"{output} {value:.6e}\n" for output, value in dc.items()))
    names, columns = ["frequency", "vdd_re", "vdd_im"], [SWEEP, supply.real, supply.imag]
    for output in measure.OUTPUTS:
        names += [f"{output}_re", f"{output}_im"]
        columns += [currents[output].real, currents[output].imag]
    keep = [index for index, name in enumerate(names) if name != drop]
    rows = [" ".join(f"{row[index]:.9e}" for index in keep) for row in np.array(columns).T]
    if garble is not None:
        rows[garble] = rows[garble].replace("e", "#", 1)
    (folder / "psrr.txt").write_text(" " + " ".join(names[index] for index in keep) + "\n" + "\n".join(rows) + "\n")
    return ["psrr", str(folder / "psrr_dc.txt"), str(folder / "psrr.txt")]


def test_rejection_command_prints_figures(tmp_path, capsys):
    # 3.5355 nA on 0.7071 V of ripple, on 1 uA: 0.5% per volt
    assert measure.main(write_rejection_files(tmp_path, 2.5e-9 + 2.5e-9j)) == 0
    printed = capsys.readouterr().out
    assert "worst output: isrc2\n" in printed
    assert "worst_pct_per_v = 0.5\n" in printed
    assert "src_1m_pct_per_v = 0.5\n" in printed
    assert "snk_1m_pct_per_v = 0\n" in printed


@pytest.mark.parametrize("drop, garble", [("isnk3_im", None), ("vdd_re", None), (None, 40)])
def test_rejection_command_fails_on_a_broken_file(tmp_path, capsys, drop, garble):
    assert measure.main(write_rejection_files(tmp_path, 2.5e-9, drop=drop, garble=garble)) == 1
    assert "worst_pct_per_v" not in capsys.readouterr().out


def test_rejection_command_fails_without_the_operating_point(tmp_path, capsys):
    arguments = write_rejection_files(tmp_path, 2.5e-9)
    (tmp_path / "psrr_dc.txt").write_text("isnk0 1e-6\n")
    assert measure.main(arguments) == 1
    assert "worst_pct_per_v" not in capsys.readouterr().out
