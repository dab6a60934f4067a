#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# measure.py   Figures of the benches from their data files
# ------------------------------------------------------------------------------
"""Reduce what the benches write into `name = number` figures.

Every reader refuses a missing file, a missing column or a value that does not
parse, so a broken run can never print a figure.
"""

import argparse
import math
import os
import sys

import numpy as np
from scipy import stats

SINKS = [f"isnk{index}" for index in range(8)]
RAIL_NODES = ["da", "vg", "vgn", "vcp", "vcn", "vr", "kick"]
SOURCES = [f"isrc{index}" for index in range(4)]
OUTPUTS = SINKS + SOURCES


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------
def read_pairs(path, split):
    """Yield (name, value) from the lines that split takes apart, checked."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = split(path, number, line)
            if fields is None:
                continue
            name, text = fields
            try:
                value = float(text)
            except ValueError:
                raise MeasureError(f"{path}:{number}: {text!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {name} is {text}")
            yield number, name, value


def split_value_line(path, number, line):
    fields = line.split()
    if not fields:
        return None
    if len(fields) != 2:
        raise MeasureError(f"{path}:{number}: expected 'name value', got {line.strip()!r}")
    return fields


def split_figure_line(path, number, line):
    if " = " not in line:
        return None
    name, _, text = line.strip().partition(" = ")
    return name, text


def read_values(path):
    """Read `name value` lines into a dict, refusing repeats and garbage."""
    values = {}
    for number, name, value in read_pairs(path, split_value_line):
        if name in values:
            raise MeasureError(f"{path}:{number}: {name} given twice")
        values[name] = value
    return values


def read_figures(path):
    """Read the `name = number` lines that a bench or script printed."""
    return {name: value for _, name, value in read_pairs(path, split_figure_line)}


def read_columns(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, 2):
            if not line.strip():
                continue
            try:
                rows.append([float(text) for text in line.split()])
            except ValueError:
                raise MeasureError(f"{path}:{number}: a value does not parse") from None
            if len(rows[-1]) != len(header):
                raise MeasureError(f"{path}:{number}: {len(rows[-1])} values under {len(header)} names")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows of data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: data holds nan or inf")
    columns = {}
    for name in names:
        if name not in header:
            raise MeasureError(f"{path}: no column {name!r} (has {', '.join(header)})")
        columns[name] = data[:, header.index(name)]
    return columns


# ------------------------------------------------------------------------------
# Output currents and quiescent current
# ------------------------------------------------------------------------------
def output_summary(values):
    """Figures of the twelve outputs, in uA and percent.

    values holds the twelve output currents, the vdd pin current ivdd and the
    start-up pin current ivdd_su, all in amperes and positive as delivered.
    iq is what the two supply pins draw less the four sources, because the
    sources' current leaves through vdd while the sinks' comes from vload.
    """
    missing = [name for name in OUTPUTS + ["ivdd", "ivdd_su"] if name not in values]
    if missing:
        raise MeasureError("missing: " + ", ".join(missing))
    currents = np.array([values[name] for name in OUTPUTS])
    mean = currents.mean()
    if mean <= 0:
        raise MeasureError(f"mean output current is {mean:g} A")
    figures = {f"{name}_ua": values[name] * 1e6 for name in OUTPUTS}
    figures["iout_min_ua"] = currents.min() * 1e6
    figures["iout_max_ua"] = currents.max() * 1e6
    figures["iout_spread_pct"] = np.max(np.abs(currents - mean)) / mean * 100
    source_total = sum(values[name] for name in SOURCES)
    figures["iq_ua"] = (values["ivdd"] + values["ivdd_su"] - source_total) * 1e6
    return figures


# ------------------------------------------------------------------------------
# Line sensitivity
# ------------------------------------------------------------------------------
def line_sensitivity(values):
    """Worst output change between the two supplies, percent of its mean per volt."""
    for name in ["vlow", "vhigh"] + [f"{end}_{output}" for end in ("low", "high") for output in OUTPUTS]:
        if name not in values:
            raise MeasureError(f"missing: {name}")
    span = values["vhigh"] - values["vlow"]
    if span <= 0:
        raise MeasureError(f"supply span {span:g} V is not positive")
    worst = 0.0
    for output in OUTPUTS:
        low, high = values[f"low_{output}"], values[f"high_{output}"]
        if low <= 0 or high <= 0:
            raise MeasureError(f"{output} is not delivering ({low:g} A, {high:g} A)")
        change = abs(high - low) / ((high + low) / 2) / span * 100
        worst = max(worst, change)
    return worst


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------
def settle_time(time, currents, event, band=0.02, final_span=10e-6, alive=0.1e-6):
    """Time from event until every current stays within band of its final value.

    currents is a list of arrays on the time axis. The final value is the mean
    over the last final_span of the run. Returns (seconds, settled); a run that
    ends outside the band, or whose final value is below alive (a dead output
    settles too, at picoamperes), gives the whole window and settled False.
    """
    time = np.asarray(time)
    if event < time[0] or event >= time[-1]:
        raise MeasureError(f"event at {event:g} s is outside the run ({time[0]:g} to {time[-1]:g} s)")
    tail = time >= time[-1] - final_span
    if tail.sum() < 2:
        raise MeasureError("too few points in the final span")
    window = time[-1] - event
    latest = event
    for current in currents:
        current = np.asarray(current)
        final = current[tail].mean()
        if final < alive:
            return window, False
        outside = np.abs(current - final) > band * final
        after = outside & (time >= event)
        if after[tail].any():
            return window, False
        if after.any():
            last = np.nonzero(after)[0][-1]
            latest = max(latest, time[last + 1])
    return latest - event, True


# ------------------------------------------------------------------------------
# Excursion beyond the rails
# ------------------------------------------------------------------------------
def rail_excursion(supply, nodes):
    """Worst excursion of any node above the supply or below vss, in volts.

    supply is the vdd waveform and nodes maps names to waveforms on the same
    time axis, all against vss. Returns (volts, node, side); a run that stays
    inside both rails gives 0 with node None.
    """
    supply = np.asarray(supply)
    worst, where, side = 0.0, None, None
    for name, voltage in nodes.items():
        voltage = np.asarray(voltage)
        above = np.max(voltage - supply)
        below = np.max(-voltage)
        if above > worst:
            worst, where, side = above, name, "above vdd"
        if below > worst:
            worst, where, side = below, name, "below vss"
    return worst, where, side


# ------------------------------------------------------------------------------
# Loop gain by double injection
# ------------------------------------------------------------------------------
def loop_gain(tv, ti):
    """Middlebrook's combination of the voltage and current injection ratios."""
    tv = np.asarray(tv)
    ti = np.asarray(ti)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, gain):
    """Phase margin in degrees at the first unity crossing of the loop gain.

    The loop gain is taken as positive at low frequency (negative feedback),
    so the margin is 180 degrees plus its unwrapped phase at the crossing.
    """
    frequency = np.asarray(frequency)
    gain = np.asarray(gain)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} at the lowest frequency is not above one")
    if np.real(gain[0]) <= 0:
        raise MeasureError("loop gain is not positive at the lowest frequency: the loop is not negative feedback")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls to one")
    upper = below[0]
    lower = upper - 1
    phase = np.unwrap(np.angle(gain))
    log_f = np.log10(frequency[[lower, upper]])
    log_m = np.log10(magnitude[[lower, upper]])
    share = (0 - log_m[0]) / (log_m[1] - log_m[0])
    crossing = 10 ** (log_f[0] + share * (log_f[1] - log_f[0]))
    phase_at = phase[lower] + share * (phase[upper] - phase[lower])
    return 180 + math.degrees(phase_at), crossing


# ------------------------------------------------------------------------------
# Mismatch spread over many samples
# ------------------------------------------------------------------------------
def spread_interval(values, confidence=0.95):
    """Sigma over mean of one output, with its two-sided confidence interval.

    The interval is the chi-square one for a normal sigma; the mean of many
    samples is taken as exact.
    """
    values = np.asarray(values, dtype=float)
    count = values.size
    if count < 3:
        raise MeasureError(f"{count} samples are too few for a spread")
    mean = values.mean()
    if mean <= 0:
        raise MeasureError(f"mean {mean:g} is not positive")
    ratio = values.std(ddof=1) / mean
    tail = (1 - confidence) / 2
    low = ratio * math.sqrt((count - 1) / stats.chi2.ppf(1 - tail, count - 1))
    high = ratio * math.sqrt((count - 1) / stats.chi2.ppf(tail, count - 1))
    return ratio, low, high


def run_spread(arguments):
    samples = [read_figures(path) for path in arguments.files]
    print(f"samples: {len(samples)}")
    for output in OUTPUTS:
        name = f"{output}_ua"
        missing = [path for path, values in zip(arguments.files, samples) if name not in values]
        if missing:
            raise MeasureError(f"{missing[0]}: no {name}")
        ratio, low, high = spread_interval([values[name] for values in samples])
        print(f"{output}: sigma/mean {ratio * 100:.3f}%, 95% interval {low * 100:.3f} to {high * 100:.3f}%")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def run_currents(arguments):
    figures = output_summary(read_values(arguments.file))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run_settle(arguments):
    names = OUTPUTS + ["ivdd_su"]
    columns = read_columns(arguments.file, ["time"] + names)
    time = columns["time"]
    event = arguments.event
    if event is None:
        event = read_values(arguments.event_file).get("event")
        if event is None:
            raise MeasureError(f"{arguments.event_file}: no line 'event'")
    seconds, settled = settle_time(time, [columns[name] for name in OUTPUTS], event)
    if not settled:
        print("not settled: an output is outside 2% at the end of the run, or dead")
    tail = time >= time[-1] - 10e-6
    startup = columns["ivdd_su"][tail].mean()
    print(f"settle_us = {seconds * 1e6:.4g}")
    print(f"startup_na = {startup * 1e9:.4g}")
    if arguments.rails:
        rails = read_columns(arguments.rails, ["time", "supply"] + RAIL_NODES)
        volts, node, side = rail_excursion(rails["supply"], {name: rails[name] for name in RAIL_NODES})
        if node:
            print(f"worst excursion: {node} {volts * 1e3:.4g} mV {side}")
        print(f"rail_excursion_mv = {volts * 1e3:.4g}")


def run_line(arguments):
    print(f"sens_pct_per_v = {line_sensitivity(read_values(arguments.file)):.4g}")


def run_loop(arguments):
    columns = read_columns(arguments.file, ["frequency", "tv_re", "tv_im", "ti_re", "ti_im"])
    tv = columns["tv_re"] + 1j * columns["tv_im"]
    ti = columns["ti_re"] + 1j * columns["ti_im"]
    margin, crossing = phase_margin(columns["frequency"], loop_gain(tv, ti))
    print(f"crossover: {crossing / 1e3:.4g} kHz")
    print(f"pm_deg = {margin:.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    currents = commands.add_parser("currents", help="output and quiescent currents")
    currents.add_argument("file")
    currents.set_defaults(action=run_currents)
    settle = commands.add_parser("settle", help="settling after an event")
    settle.add_argument("file")
    when = settle.add_mutually_exclusive_group(required=True)
    when.add_argument("--event", type=float, help="event time in seconds")
    when.add_argument("--event-file", help="file with a line 'event SECONDS'")
    settle.add_argument("--rails", help="wrdata file of the supply and the inner nodes")
    settle.set_defaults(action=run_settle)
    line = commands.add_parser("line", help="output change over the supply range")
    line.add_argument("file")
    line.set_defaults(action=run_line)
    loop = commands.add_parser("loop", help="phase margin by double injection")
    loop.add_argument("file")
    loop.set_defaults(action=run_loop)
    spread = commands.add_parser("spread", help="sigma over mean of the outputs over samples")
    spread.add_argument("files", nargs="+", help="figure files of the top bench, one a sample")
    spread.set_defaults(action=run_spread)
    arguments = parser.parse_args(argv)
    try:
        arguments.action(arguments)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
