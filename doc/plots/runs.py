# ------------------------------------------------------------------------------
# runs.py   Bench runs through signoff sim, and their folders
# ------------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
PLOTS = os.path.join("build", "plots")
CONFIG = os.path.join("signoff", "granite_bias.toml")
DRAWN = ["gb_core", "gb_rdeg", "gb_ota", "gb_startup", "gb_dist"]
JOBS = 2

sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402

RUN_LINE = re.compile(r"^(?P<bench>\w+) (?P<where>[^:]+): (?P<said>.*)$")
FIGURE_ITEM = re.compile(r"^(?P<name>\w+)=(?P<value>\S+)$")


class PlotError(Exception):
    pass


# ------------------------------------------------------------------------------
# Corners of the configuration
# ------------------------------------------------------------------------------
def load_corners(config=CONFIG):
    """Corners by name, from the configuration and the files it includes."""
    corners = {}
    pending = [config]
    while pending:
        path = pending.pop()
        with open(os.path.join(ROOT, path), "rb") as handle:
            data = tomllib.load(handle)
        included = data.get("include", [])
        pending.extend([included] if isinstance(included, str) else included)
        for corner in data.get("corner", []):
            corners[corner["name"]] = corner
    return corners


def describe_corner(corner):
    words = [corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C"]
    if "res" in corner:
        words.append(f"res and cap {corner['res']}")
    return ", ".join(words)


# ------------------------------------------------------------------------------
# signoff sim
# ------------------------------------------------------------------------------
class Runs:
    """The run folders of one signoff sim call, by bench and place."""

    def __init__(self, out, places, root=ROOT):
        self.out = out
        self.places = places
        self.root = root

    def folder(self, bench, where):
        name = where.replace(" ", "_").replace("=", "_")
        path = os.path.join(self.root, self.out, "spec", bench, name)
        if not os.path.isdir(path):
            raise PlotError(f"{os.path.relpath(path, ROOT)}: no run folder")
        return path


def signoff_sim(out, benches, corners, config=CONFIG, at=None, replot=False, root=ROOT, schematic=False):
    """Run benches at corners into build/plots/OUT and check every run.

    signoff sim exits 1 both for a failed run and for a row missed at a place
    that the specification does not name (iout_min at -40 C, for one), so each
    run is judged from its own line of the output instead of the exit status.
    """
    out = os.path.join(PLOTS, out)
    command = ["signoff", "sim", config, *benches, "--corner", ",".join(corners),
               "--samples", "0", "-j", str(JOBS), "--out", out]
    for sweep in [at] if isinstance(at, str) else at or []:
        command += ["--at", sweep]
    if schematic:
        command.append("--schematic")
    log = out + ".log"

    if replot:
        print(f"replot: reading {out}")
        with open(os.path.join(root, log)) as handle:
            text = handle.read()
        status = None
    else:
        print(" ".join(command), flush=True)
        try:
            result = subprocess.run(command, cwd=root, stdout=subprocess.PIPE,
                                    stderr=subprocess.STDOUT, text=True)
        except FileNotFoundError:
            raise PlotError("signoff is not on the PATH") from None
        text = result.stdout
        status = result.returncode
        with open(os.path.join(root, log), "w") as handle:
            handle.write(text)

    places = {bench: [] for bench in benches}
    failed = []
    for line in text.splitlines():
        match = RUN_LINE.match(line)
        if not match or match["bench"] not in places:
            continue
        # signoff sim shortens a long list of figures with "and N more"
        said = re.sub(r" and \d+ more$", "", match["said"])
        items = said.split(", ")
        if all(FIGURE_ITEM.match(item) for item in items):
            places[match["bench"]].append(match["where"])
        else:
            failed.append(line)
    if failed:
        raise PlotError("runs failed:\n  " + "\n  ".join(failed) + f"\n  (whole output in {log})")
    if status not in (None, 0, 1):
        tail = "\n  ".join(text.strip().splitlines()[-5:])
        raise PlotError(f"signoff sim exited {status}:\n  {tail}")

    for bench in benches:
        if not places[bench]:
            raise PlotError(f"{bench}: signoff sim reported no run (see {log})")
        if at is None:
            missing = sorted(set(corners) - set(places[bench]))
            if missing:
                raise PlotError(f"{bench}: no run at {', '.join(missing)} (see {log})")
    if status == 1:
        print(f"note: signoff sim reports rows missed at these places (see {log}); the runs themselves passed")
    return Runs(out, places, root)


# ------------------------------------------------------------------------------
# Run folder contents
# ------------------------------------------------------------------------------
def read_figure(path, name):
    """The value that a bench printed as `name = number`, refusing two different ones."""
    if not os.path.isfile(path):
        raise PlotError(f"{os.path.relpath(path, ROOT)}: no such file")
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$")
    found = []
    with open(path) as handle:
        for line in handle:
            match = pattern.match(line)
            if match:
                found.append(match[1])
    where = os.path.relpath(path, ROOT)
    if not found:
        raise PlotError(f"{where}: no line '{name} = ...'")
    if len(set(found)) > 1:
        raise PlotError(f"{where}: {name} given {len(found)} times with different values")
    try:
        value = float(found[0])
    except ValueError:
        raise PlotError(f"{where}: {name} = {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: {name} is {found[0]}")
    return value


def read_columns(path, names):
    """Columns of a wrdata file, by name, through measure.py's own reader."""
    try:
        return measure.read_columns(path, names)
    except measure.MeasureError as error:
        raise PlotError(str(error).replace(ROOT + os.sep, "")) from None


def read_values(path):
    try:
        return measure.read_values(path)
    except measure.MeasureError as error:
        raise PlotError(str(error).replace(ROOT + os.sep, "")) from None


def read_table(path, names):
    """Whitespace columns with '#' comments, named by a line of names.

    The names may stand on a line of their own or open the last comment line
    before the data; with neither, the columns must be exactly names.
    """
    where = os.path.relpath(path, ROOT)
    if not os.path.isfile(path):
        raise PlotError(f"{where}: no such file")
    header = None
    comment = None
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            stripped = line.strip()
            if stripped.startswith("#"):
                if not rows:
                    comment = stripped.lstrip("#").split()
                continue
            if not stripped:
                continue
            fields = stripped.split()
            if header is None and not rows and not _numeric(fields[0]):
                header = fields
                continue
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise PlotError(f"{where}:{number}: a value does not parse") from None
            if not all(math.isfinite(value) for value in row):
                raise PlotError(f"{where}:{number}: nan or inf")
            rows.append(row)
    if len(rows) < 2:
        raise PlotError(f"{where}: fewer than two rows of data")
    width = len(rows[0])
    for number, row in enumerate(rows, 1):
        if len(row) != width:
            raise PlotError(f"{where}: data row {number} has {len(row)} values, the first has {width}")
    if header is None and comment and all(name in comment[:width] for name in names):
        header = comment[:width]
    if header is None:
        header = names
    if len(header) != width:
        raise PlotError(f"{where}: {width} values a row under {len(header)} names ({', '.join(header)})")
    columns = {}
    for name in names:
        if name not in header:
            raise PlotError(f"{where}: no column {name!r} (has {', '.join(header)})")
        columns[name] = [row[header.index(name)] for row in rows]
    return columns


def _numeric(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def run_temperature(folder):
    """The .temp of a run's deck, in C."""
    deck = os.path.join(folder, "run.sp")
    if not os.path.isfile(deck):
        raise PlotError(f"{os.path.relpath(deck, ROOT)}: no such file")
    with open(deck) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) == 2 and fields[0].lower() == ".temp":
                return float(fields[1])
    raise PlotError(f"{os.path.relpath(deck, ROOT)}: no .temp line")


def check_extracted(folder):
    """Refuse a run whose drawn leaves were not the extracted layouts.

    The footnotes say "extracted leaves", so a run that fell back to a leaf's
    schematic must not be plotted under that name.
    """
    cells = os.path.join(folder, "cells.spice")
    if not os.path.isfile(cells):
        raise PlotError(f"{os.path.relpath(cells, ROOT)}: no such file")
    with open(cells) as handle:
        text = handle.read()
    for cell in DRAWN:
        if f"* {cell}, extracted by Magic" not in text:
            raise PlotError(f"{os.path.relpath(cells, ROOT)}: {cell} is not the extracted layout")
