#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# measure.py   Figures of the benches from their data files
# ------------------------------------------------------------------------------
"""Reduce what the benches write into `name = number` figures.

Every reader refuses a missing file, a missing column or a value that does not
parse, so a broken run can never print a figure.
"""

import argparse
import glob
import math
import os
import re
import sys

import numpy as np
from scipy import stats

SINKS = [f"isnk{index}" for index in range(8)]
SOURCES = [f"isrc{index}" for index in range(4)]
OUTPUTS = SINKS + SOURCES

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = os.path.join(ROOT, "cells")
FIXTURE = os.path.join(ROOT, "benches", "fixture.spice")
TOP_CELL = "granite_bias"
NETS_FILE = "benches/nets.spice"
GROUND = "0"


class MeasureError(Exception):
    pass


class DeadOutputError(MeasureError):
    """An output that ends below the live threshold, which has no ratio."""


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


def split_printed_line(path, number, line):
    if not line.strip():
        return None
    if " = " not in line:
        raise MeasureError(f"{path}:{number}: expected 'name = value', got {line.strip()!r}")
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
# Nets and junctions of the IP, from the cell netlists
# ------------------------------------------------------------------------------
def spice_statements(path):
    """(line number, lower-case fields) of each SPICE statement, continuations joined."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    statements = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("$")[0].strip().lower()
            if not text or text.startswith("*"):
                continue
            if text.startswith("+"):
                if not statements:
                    raise MeasureError(f"{path}:{number}: continuation of no statement")
                statements[-1][1].extend(text[1:].split())
            else:
                statements.append((number, text.split()))
    return statements


def read_subcircuits(paths):
    """Ports and element statements of every .subckt in the files."""
    cells = {}
    for path in paths:
        current = None
        for number, fields in spice_statements(path):
            where = f"{os.path.basename(path)}:{number}"
            if fields[0] == ".subckt":
                if current is not None:
                    raise MeasureError(f"{where}: .subckt inside {current}")
                current = fields[1]
                if current in cells:
                    raise MeasureError(f"{where}: {current} defined twice")
                cells[current] = {"ports": [field for field in fields[2:] if "=" not in field], "elements": []}
            elif fields[0] == ".ends":
                if current is None:
                    raise MeasureError(f"{where}: .ends outside a subcircuit")
                current = None
            elif current is None:
                raise MeasureError(f"{where}: {fields[0]} outside a subcircuit")
            elif fields[0][0] in "xcr":
                cells[current]["elements"].append((where, fields))
            else:
                raise MeasureError(f"{where}: {fields[0]} is no element whose nets can be placed")
        if current is not None:
            raise MeasureError(f"{path}: {current} has no .ends")
    return cells


def element_nodes(where, fields, cells):
    """(kind, nodes, model) of an element line: pfet, nfet, cap, res, wire or cell."""
    if fields[0][0] in "cr":
        if len(fields) < 4:
            raise MeasureError(f"{where}: {fields[0]} needs two nodes and a value")
        return "wire", fields[1:3], None
    words = [field for field in fields[1:] if "=" not in field]
    if len(words) < 2:
        raise MeasureError(f"{where}: {fields[0]} has no nodes")
    nodes, model = words[:-1], words[-1]
    if model in cells:
        kind, count = "cell", len(cells[model]["ports"])
    elif re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", model):
        kind, count = model[14] + "fet", 4
    elif model.startswith("sky130_fd_pr__cap_mim_"):
        kind, count = "cap", 2
    elif model.startswith("sky130_fd_pr__res_"):
        kind, count = "res", 3
    else:
        raise MeasureError(f"{where}: {fields[0]} is a {model}, which is neither a cell nor a known kit device")
    if len(nodes) != count:
        raise MeasureError(f"{where}: {fields[0]} has {len(nodes)} nodes, a {model} has {count}")
    return kind, nodes, model


def bench_pins(fixture, top, ports):
    """The bench nets on the top cell's pins, from its one instance in the fixture."""
    found = []
    for number, fields in spice_statements(fixture):
        words = [field for field in fields if "=" not in field]
        if words[0].startswith("x") and words[-1] == top:
            found.append((number, words))
    if len(found) != 1:
        raise MeasureError(f"{fixture}: {len(found)} instances of {top}, expected one")
    number, words = found[0]
    if len(words) - 2 != len(ports):
        raise MeasureError(f"{fixture}:{number}: {len(words) - 2} nodes on {top}, which has {len(ports)} pins")
    return words[0], dict(zip(ports, words[1:-1]))


class Netlist:
    """Inner nets and junctions of the IP, named as the bench sees them.

    junctions maps (p, n) to a label, and a junction is forward-biased by
    v(p) - v(n). An nfet's body that is not the substrate is an isolated
    p-well, which sits in a deep n-well on its cell's vdd.
    """

    def __init__(self, cells, top, instance, pins):
        for pin in ("vdd", "vss"):
            if pin not in pins:
                raise MeasureError(f"{top} has no pin {pin}")
        self.vdd = pins["vdd"]
        self.substrate = pins["vss"]
        self.pins = pins
        self.pin_names = {net: pin for pin, net in pins.items()}
        self.inner = {}
        self.junctions = {}
        self.walk(cells, top, pins, instance + ".", 0)

    def junction(self, p, n, label):
        if p != n and (p, n) not in self.junctions:
            self.junctions[p, n] = label

    def walk(self, cells, name, mapping, prefix, depth):
        if depth > 10:
            raise MeasureError(f"{name}: cells nest more than ten deep")
        for where, fields in cells[name]["elements"]:
            kind, nodes, model = element_nodes(where, fields, cells)
            nets = []
            for node in nodes:
                if node in mapping:
                    nets.append(mapping[node])
                elif node in (GROUND, "gnd"):
                    nets.append(GROUND)
                else:
                    nets.append(prefix + node)
                    self.inner[prefix + node] = None
            if kind == "cell":
                self.walk(cells, model, dict(zip(cells[model]["ports"], nets)), prefix + fields[0] + ".", depth + 1)
            elif kind == "pfet":
                drain, _, source, body = nets
                for diffusion in (drain, source):
                    self.junction(diffusion, body, f"p+ {self.name(diffusion)} in n-well {self.name(body)}")
                self.junction(self.substrate, body, f"n-well {self.name(body)} in the substrate")
            elif kind == "nfet":
                drain, _, source, body = nets
                well = "p-substrate" if body == self.substrate else "p-well"
                for diffusion in (drain, source):
                    self.junction(body, diffusion, f"n+ {self.name(diffusion)} in {well} {self.name(body)}")
                if body != self.substrate:
                    if "vdd" not in mapping:
                        raise MeasureError(f"{where}: {fields[0]} is in an isolated p-well, but {name} has no vdd")
                    deep = mapping["vdd"]
                    self.junction(body, deep, f"p-well {self.name(body)} in deep n-well {self.name(deep)}")
                    self.junction(self.substrate, deep, f"deep n-well {self.name(deep)} in the substrate")

    def name(self, net):
        """A pin by its name in the top cell, an inner net by its bench name."""
        return self.pin_names.get(net, net)

    def saved(self):
        """Every net that the judgement reads, the ground left out."""
        nets = [self.vdd] + list(self.inner)
        for p, n in self.junctions:
            nets += [p, n]
        return [net for net in dict.fromkeys(nets) if net != GROUND]


def ip_netlist(cells=CELLS, fixture=FIXTURE, top=TOP_CELL):
    subcircuits = read_subcircuits(sorted(glob.glob(os.path.join(cells, "*.spice"))))
    if top not in subcircuits:
        raise MeasureError(f"{cells}: no subcircuit {top}")
    instance, pins = bench_pins(fixture, top, subcircuits[top]["ports"])
    return Netlist(subcircuits, top, instance, pins)


def nets_include(netlist, width=78):
    """Text of the generated include that names the nets for save and wrdata."""
    lines = [
        f"* Generated by 'python3 benches/measure.py nets > {NETS_FILE}' from the cells. Do not edit.",
        "* " + "-" * 78,
        "* nets.spice   Nets of the IP for the excursion figure",
        "* " + "-" * 78,
        ".control",
    ]
    line = "set ip_nets = ("
    for net in netlist.saved():
        if len(line) + len(net) + 1 > width:
            lines.append(line)
            line = "+"
        line += " " + net
    lines += [line + " )", ".endc", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Excursion beyond the rails and forward bias of the junctions
# ------------------------------------------------------------------------------
def read_net_columns(path, netlist):
    """Waveforms of every saved net; a net missing or a column that is no net fails."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
    expected = netlist.saved()
    strangers = [name for name in header if name != "time" and name not in expected]
    if strangers:
        raise MeasureError(f"{path}: column {strangers[0]!r} is no net of the cells")
    missing = [name for name in expected if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column for {', '.join(missing)}, which the cells hold "
                           f"({NETS_FILE} may need 'python3 benches/measure.py nets')")
    return read_columns(path, ["time"] + expected)


def net_excursions(netlist, waveforms):
    """Worst rail excursion of an inner net and worst forward bias of a junction.

    waveforms maps the saved nets to voltages against the bench ground on one
    time axis. Each result is (volts, what); a run that stays inside gives 0
    and None.
    """
    def voltage(net):
        return 0.0 if net == GROUND else np.asarray(waveforms[net])

    vdd = voltage(netlist.vdd)
    rail = (0.0, None)
    for net in netlist.inner:
        below = np.max(-voltage(net))
        above = np.max(voltage(net) - vdd)
        if below > rail[0]:
            rail = (below, f"{net} below vss")
        if above > rail[0]:
            rail = (above, f"{net} above vdd")
    junction = (0.0, None)
    for (p, n), label in netlist.junctions.items():
        forward = np.max(voltage(p) - voltage(n))
        if forward > junction[0]:
            junction = (forward, f"{label} forward-biased")
    return rail, junction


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
LINE_RANGE = (1.62, 1.98)
LINE_POINTS = 5


def read_line_points(path):
    """Read the line bench's print lines into {output: {supply: current}}.

    A line `supply = V` opens a supply point, and each `i_OUTPUT = A` below it
    belongs to that point.
    """
    points = {}
    supply = None
    for number, name, value in read_pairs(path, split_printed_line):
        if name == "supply":
            supply = value
            continue
        output = name[2:] if name.startswith("i_") else None
        if output not in OUTPUTS:
            raise MeasureError(f"{path}:{number}: {name} is no output current")
        if supply is None:
            raise MeasureError(f"{path}:{number}: {name} before any supply")
        if supply in points.setdefault(output, {}):
            raise MeasureError(f"{path}:{number}: {output} at {supply:g} V given twice")
        points[output][supply] = value
    return points


def line_sensitivity(points):
    """Worst output change between adjacent supplies, percent of their mean per volt.

    points maps each output to {supply: current}. Returns (percent per volt,
    output, lower supply, upper supply).
    """
    missing = [output for output in OUTPUTS if output not in points]
    if missing:
        raise MeasureError("missing: " + ", ".join(missing))
    supplies = sorted(set().union(*(points[output] for output in OUTPUTS)))
    if len(supplies) < LINE_POINTS:
        raise MeasureError(f"{len(supplies)} supplies, fewer than {LINE_POINTS}")
    if supplies[0] > LINE_RANGE[0] + 1e-9 or supplies[-1] < LINE_RANGE[1] - 1e-9:
        raise MeasureError(f"supplies {supplies[0]:g} to {supplies[-1]:g} V do not span "
                           f"{LINE_RANGE[0]:g} to {LINE_RANGE[1]:g} V")
    worst = (0.0, None, None, None)
    for output in OUTPUTS:
        absent = [supply for supply in supplies if supply not in points[output]]
        if absent:
            raise MeasureError(f"missing: {output} at {absent[0]:g} V")
        currents = [points[output][supply] for supply in supplies]
        if min(currents) <= 0:
            raise MeasureError(f"{output} is not delivering ({min(currents):g} A)")
        for index in range(len(supplies) - 1):
            low, high = currents[index], currents[index + 1]
            span = supplies[index + 1] - supplies[index]
            change = abs(high - low) / ((high + low) / 2) / span * 100
            if change > worst[0]:
                worst = (change, output, supplies[index], supplies[index + 1])
    return worst


# ------------------------------------------------------------------------------
# Supply rejection
# ------------------------------------------------------------------------------
REJECTION_BAND = (100.0, 10e6)
REJECTION_SPOTS = {"100k": 100e3, "1m": 1e6}


def supply_rejection(frequency, supply, currents, dc):
    """|d I / d vdd| of each output as percent of its DC current per volt.

    supply is the complex ac voltage at the vdd pin, currents maps each output
    to its complex ac current and dc to its current at the operating point,
    positive as delivered.
    """
    frequency = np.asarray(frequency, dtype=float)
    low, high = REJECTION_BAND
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies are not rising")
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise MeasureError(f"the sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    decades = math.log10(frequency[-1] / frequency[0])
    if frequency.size - 1 < 20 * decades - 1e-6:
        raise MeasureError(f"{frequency.size} points over {decades:.2g} decades, fewer than 20 a decade")
    supply = np.asarray(supply)
    if np.any(np.abs(supply) == 0):
        raise MeasureError("no ac voltage on the vdd pin")
    curves = {}
    for output in OUTPUTS:
        if output not in currents or output not in dc:
            raise MeasureError(f"missing: {output}")
        if dc[output] <= 0:
            raise MeasureError(f"{output} is not delivering ({dc[output]:g} A at the operating point)")
        curves[output] = np.abs(np.asarray(currents[output]) / supply) / dc[output] * 100
    return curves


def rejection_figures(frequency, curves):
    """Worst over outputs and the band, and the worst sink and source at the spots."""
    frequency = np.asarray(frequency, dtype=float)
    band = (frequency >= REJECTION_BAND[0] * (1 - 1e-6)) & (frequency <= REJECTION_BAND[1] * (1 + 1e-6))
    worst, where, output = -math.inf, None, None
    for name in OUTPUTS:
        index = int(np.argmax(np.where(band, curves[name], -np.inf)))
        if curves[name][index] > worst:
            worst, where, output = curves[name][index], frequency[index], name
    figures = {"worst_pct_per_v": worst, "worst_freq_khz": where / 1e3}
    log_frequency = np.log10(frequency)
    for spot, hertz in REJECTION_SPOTS.items():
        for group, names in (("snk", SINKS), ("src", SOURCES)):
            figures[f"{group}_{spot}_pct_per_v"] = max(
                np.interp(math.log10(hertz), log_frequency, curves[name]) for name in names)
    return figures, output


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


def overshoot(time, currents, wake, final_span=10e-6, alive=0.1e-6):
    """Worst ratio of an output's peak from wake on to its own final value.

    wake is the start of the wake-up (the supply ramp's start, the pd
    release). The final value is the mean over the last final_span. Returns
    the ratio and the index of the output that gives it. A dead output has
    no ratio.
    """
    time = np.asarray(time)
    if wake < time[0] or wake >= time[-1]:
        raise MeasureError(f"wake at {wake:g} s is outside the run ({time[0]:g} to {time[-1]:g} s)")
    after = time >= wake
    tail = time >= time[-1] - final_span
    if tail.sum() < 2:
        raise MeasureError("too few points in the final span")
    worst = (-math.inf, None)
    for index, current in enumerate(currents):
        current = np.asarray(current)
        final = current[tail].mean()
        if final < alive:
            raise DeadOutputError(f"output {index} ends at {final:.3g} A, below {alive:g} A: no overshoot ratio")
        worst = max(worst, (current[after].max() / final, index))
    return worst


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
    event, wake = arguments.event, arguments.wake
    if event is None:
        times = read_values(arguments.event_file)
        for name in ("event", "wake"):
            if name not in times:
                raise MeasureError(f"{arguments.event_file}: no line '{name}'")
        event, wake = times["event"], times["wake"]
    elif wake is None:
        raise MeasureError("--event needs --wake")
    seconds, settled = settle_time(time, [columns[name] for name in OUTPUTS], event)
    if not settled:
        print("not settled: an output is outside 2% at the end of the run, or dead")
    tail = time >= time[-1] - 10e-6
    startup = columns["ivdd_su"][tail].mean()
    print(f"settle_us = {seconds * 1e6:.4g}")
    print(f"startup_na = {startup * 1e9:.4g}")
    # A dead output already fails the settling figure. The overshoot figure is
    # then left unprinted, so its own rows report no value rather than a ratio.
    try:
        ratio, index = overshoot(time, [columns[name] for name in OUTPUTS], wake)
    except DeadOutputError as error:
        print(f"no release_overshoot: {error}")
    else:
        worst = np.where(time >= wake, columns[OUTPUTS[index]], -np.inf)
        peak = time[np.argmax(worst)]
        print(f"worst overshoot: {OUTPUTS[index]}, peak {(peak - wake) * 1e6:.3g} us after the wake")
        print(f"release_overshoot = {ratio:.4g}")
    if arguments.rails:
        netlist = ip_netlist()
        rail, junction = net_excursions(netlist, read_net_columns(arguments.rails, netlist))
        print(f"worst inner net: {describe_excursion(rail, 'every inner net within the rails')}")
        print(f"worst junction: {describe_excursion(junction, 'no junction forward-biased')}")
        print(f"rail_excursion_mv = {max(rail[0], junction[0]) * 1e3:.4g}")


def describe_excursion(worst, clean):
    volts, what = worst
    return f"{what}, {volts * 1e3:.4g} mV" if what else clean


def run_nets(arguments):
    sys.stdout.write(nets_include(ip_netlist()))


def run_line(arguments):
    change, output, low, high = line_sensitivity(read_line_points(arguments.file))
    if output:
        print(f"worst output: {output} from {low:g} to {high:g} V")
    print(f"sens_pct_per_v = {change:.4g}")


def run_psrr(arguments):
    dc = read_values(arguments.dc)
    names = [f"{output}_{part}" for output in OUTPUTS for part in ("re", "im")]
    columns = read_columns(arguments.file, ["frequency", "vdd_re", "vdd_im"] + names)
    currents = {output: columns[f"{output}_re"] + 1j * columns[f"{output}_im"] for output in OUTPUTS}
    supply = columns["vdd_re"] + 1j * columns["vdd_im"]
    curves = supply_rejection(columns["frequency"], supply, currents, dc)
    figures, output = rejection_figures(columns["frequency"], curves)
    print(f"worst output: {output}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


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
    when.add_argument("--event-file", help="file with lines 'event SECONDS' and 'wake SECONDS'")
    settle.add_argument("--wake", type=float, help="start of the wake-up in seconds, with --event")
    settle.add_argument("--rails", help="wrdata file of the nets that nets.spice names")
    settle.set_defaults(action=run_settle)
    nets = commands.add_parser("nets", help=f"text of {NETS_FILE}, from the cells")
    nets.set_defaults(action=run_nets)
    line = commands.add_parser("line", help="output change over the supply range")
    line.add_argument("file")
    line.set_defaults(action=run_line)
    psrr = commands.add_parser("psrr", help="output change per volt of vdd over frequency")
    psrr.add_argument("dc", help="file of the output currents at the operating point")
    psrr.add_argument("file", help="wrdata file of the ac vdd pin voltage and output currents")
    psrr.set_defaults(action=run_psrr)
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
