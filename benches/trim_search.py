#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim_search.py   Production trim search and trimmed gm at one corner
# ------------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VALUE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
TEMP_LINE = re.compile(r"Doing analysis at TEMP\s*=\s*(\S+)")

TARGET = 1e-6
LOWEST = -32
HIGHEST = 31
MAX_TRANSIENTS = 8
SEARCH_TEMP = 27
SEARCH_VDD = 1.8
SOURCES = [f"isrc{index}" for index in range(4)]
PINS = 6

# The LSB only shapes the first guess; the search proves its answer from the
# currents it evaluates.
LSB = 0.0068

# The mean over 190 to 195 us must agree with 195 to 200 us this closely, and
# an output under ALIVE is the zero-current state.
DRIFT = 5e-4
ALIVE = 0.5e-6

# The replica runs near weak inversion, at gm/I of 20 to 30 /V.
GM_OVER_I_LEAST = 2.0

# Replica gm at tt and code 0 on the extracted leaves, from `signoff sim
# signoff/granite_bias.toml gmr --corner tt --samples 0` (gm_us = 25.496).
GM_TYPICAL = 25.496e-6
GM_TYPICAL_TOLERANCE = 0.002


class TrimError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------
def check_monotonic(points):
    """Refuse evaluated mean currents that do not rise strictly with the code."""
    codes = sorted(points)
    for lower, upper in zip(codes, codes[1:]):
        if not points[upper] > points[lower]:
            raise TrimError(f"the mean current does not rise from code {lower} "
                            f"({points[lower] * 1e6:.6g} uA) to code {upper} "
                            f"({points[upper] * 1e6:.6g} uA)")


def nearest(points, target=TARGET):
    """Evaluated code whose current lies nearest target; the lower code on a tie."""
    if not points:
        raise TrimError("no code evaluated")
    return min(points, key=lambda code: (abs(points[code] - target), code))


def next_code(points, target=TARGET, lowest=LOWEST, highest=HIGHEST):
    """Code to evaluate next, or None once the nearest code is proved.

    With currents rising in the code, the nearest evaluated code is the nearest
    of all as soon as both its neighbours inside the range are evaluated.
    """
    below = [code for code in points if points[code] <= target]
    above = [code for code in points if points[code] >= target]
    if below and above:
        low, high = max(below), min(above)
        if high - low > 1:
            share = (target - points[low]) / (points[high] - points[low])
            return min(max(round(low + share * (high - low)), low + 1), high - 1)
    else:
        # one side only: step with the nominal LSB, R = R_T - v*LSB
        code = max(points) if below else min(points)
        guess = round((1 - points[code] * (1 - code * LSB) / target) / LSB)
        if below and code < highest:
            return min(max(guess, code + 1), highest)
        if above and code > lowest:
            return max(min(guess, code - 1), lowest)

    # neighbours of the nearest
    code = nearest(points, target)
    for neighbour in (code - 1, code + 1):
        if lowest <= neighbour <= highest and neighbour not in points:
            return neighbour
    return None


def search(measure, target=TARGET, lowest=LOWEST, highest=HIGHEST, start=0,
           limit=MAX_TRANSIENTS):
    """Nearest code to target and every evaluated (code, current), by count."""
    points = {}
    code = start
    while code is not None:
        if len(points) >= limit:
            raise TrimError(f"no code proved nearest within {limit} transients "
                            f"(evaluated {sorted(points)})")
        points[code] = measure(code)
        check_monotonic(points)
        code = next_code(points, target, lowest, highest)
    return nearest(points, target), points


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------
def environment(name):
    value = os.environ.get(name)
    if not value:
        raise TrimError(f"{name} is not set: run this through signoff")
    return value


def pin_code(values):
    """Two's-complement code that the pin voltages carry, against the supply."""
    bits = []
    for index in range(PINS):
        level = values[f"pin{index}_v"] / values["supply_v"]
        if 0.1 < level < 0.9:
            raise TrimError(f"trim{index} sits at {level:.3g} of the supply")
        bits.append(level >= 0.9)
    code = sum(1 << index for index, bit in enumerate(bits) if bit)
    return code - 64 if bits[PINS - 1] else code


def parse_output(text, expected, name):
    """Values printed as `name = number`, refusing garbage, gaps and a short run."""
    values = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if not match:
            continue
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise TrimError(f"{name}: garbled value in '{line.strip()}'") from None
    if values.get("deck_done") != 1:
        raise TrimError(f"{name}: the deck did not reach its end")
    missing = [key for key in expected if key not in values]
    if missing:
        raise TrimError(f"{name}: no value for {', '.join(missing)}")
    return {key: values[key] for key in expected}


def check_log(text, temperature, name):
    """Refuse an ngspice error line, and any analysis at another temperature."""
    for line in text.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "errors: 0" not in line.lower():
            raise TrimError(f"{name}: ngspice reported '{line.strip()}'")
    temperatures = [match.group(1) for match in TEMP_LINE.finditer(text)]
    if not temperatures:
        raise TrimError(f"{name}: the log names no analysis temperature")
    for found in temperatures:
        try:
            value = float(found)
        except ValueError:
            raise TrimError(f"{name}: garbled temperature '{found}'") from None
        if abs(value - temperature) > 1e-6:
            raise TrimError(f"{name}: analysis at {value:g} C, not {temperature:g} C")


def run_deck(folder, name, body, expected, temperature):
    deck = folder / f"{name}.sp"
    deck.write_text(body)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                capture_output=True, text=True)
    except OSError as error:
        raise TrimError(f"{name}: ngspice did not start ({error})") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise TrimError(f"{name}: ngspice exited with {result.returncode}")
    check_log(log, temperature, name)
    return parse_output(result.stdout, expected, name)


def pin_lines(time=None):
    lines = []
    for index in range(PINS):
        if time is None:
            lines.append(f"let pin{index}_v = v(trim{index})")
        else:
            lines.append(f"meas tran pin{index}_v find v(trim{index}) at={time}")
        lines.append(f'echo "pin{index}_v = $&pin{index}_v"')
    return lines


# ------------------------------------------------------------------------------
# Search transient at 27 C and 1.8 V
# ------------------------------------------------------------------------------
SEARCH_VALUES = ([f"{source}_late" for source in SOURCES]
                 + [f"{source}_early" for source in SOURCES]
                 + ["supply_v"] + [f"pin{index}_v" for index in range(PINS)])


def search_deck(code):
    lines = [f"* trim search at code {code}",
             f'.include "{environment("SIGNOFF_HEADER")}"',
             f".temp {SEARCH_TEMP}",
             f".option temp={SEARCH_TEMP}",
             f".param vdd={SEARCH_VDD}",
             f'.include "{environment("SIGNOFF_NETLIST")}"',
             f'.include "{ROOT / "cells" / "granite_bias.spice"}"',
             f'.include "{ROOT / "benches" / "loads.spice"}"',
             ".param tstart=1u tramp=10u pdhigh=0 trelease=2u tpulse=1 pulse_width=1u",
             f'.include "{ROOT / "benches" / "fixture.spice"}"',
             f".param trim_code={code}",
             "",
             ".control",
             "set num_threads=1",
             "save supply trim0 trim1 trim2 trim3 trim4 trim5"
             + "".join(f" v.xl_{source}.vmeter#branch" for source in SOURCES),
             "tran 50n 200u 0 1u",
             "",
             "* source currents over the last two 5 us windows"]
    for source in SOURCES:
        for window, start, stop in (("late", "195u", "200u"), ("early", "190u", "195u")):
            lines.append(f"meas tran {source}_{window} avg i(v.xl_{source}.vmeter) "
                         f"from={start} to={stop}")
            lines.append(f'echo "{source}_{window} = $&{source}_{window}"')
    lines += ["", "* supply and pins at the end",
              "meas tran supply_v find v(supply) at=200u",
              'echo "supply_v = $&supply_v"']
    lines += pin_lines("200u")
    lines += ['echo "deck_done = 1"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def source_mean(values, code, name):
    """Mean of the four sources from one search run, checked for life and drift."""
    if abs(values["supply_v"] - SEARCH_VDD) > 1e-3:
        raise TrimError(f"{name}: supply at {values['supply_v']:g} V, not {SEARCH_VDD} V")
    carried = pin_code(values)
    if carried != code:
        raise TrimError(f"{name}: the pins carry code {carried}, not {code}")
    late = [values[f"{source}_late"] for source in SOURCES]
    early = [values[f"{source}_early"] for source in SOURCES]
    for source, current in zip(SOURCES, late):
        if current < ALIVE:
            raise TrimError(f"{name}: {source} at {current * 1e6:.4g} uA, the zero-current state")
    mean, before = sum(late) / len(late), sum(early) / len(early)
    if abs(mean - before) > DRIFT * mean:
        raise TrimError(f"{name}: the mean source moves from {before * 1e6:.6g} to "
                        f"{mean * 1e6:.6g} uA over the last 10 us")
    return mean


# ------------------------------------------------------------------------------
# Replica at the corner's own temperature and supply
# ------------------------------------------------------------------------------
REPLICA_VALUES = (["replica_current", "servo_current", "resistance", "gm", "supply_v"]
                  + [f"pin{index}_v" for index in range(PINS)])


def replica_deck(code):
    lines = [f"* trim replica at code {code}",
             f'.include "{environment("SIGNOFF_HEADER")}"',
             f'.include "{environment("SIGNOFF_NETLIST")}"',
             f'.include "{ROOT / "cells" / "granite_bias.spice"}"',
             f'.include "{ROOT / "benches" / "loads.spice"}"',
             f'.include "{ROOT / "benches" / "replica.spice"}"',
             f".param trim_code={code}",
             "",
             ".control",
             "set num_threads=1",
             "op",
             "let replica_current = i(vmsrc)",
             "let servo_current = i(vhold)",
             "let resistance = v(rtop) / 1e-6",
             "let supply_v = v(supply)",
             'echo "replica_current = $&replica_current"',
             'echo "servo_current = $&servo_current"',
             'echo "resistance = $&resistance"',
             'echo "supply_v = $&supply_v"']
    lines += pin_lines()
    lines += ["", "ac lin 1 1k 1k",
              "let gm = abs(i(vhold))",
              'echo "gm = $&gm"',
              'echo "deck_done = 1"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def replica_figures(values, code, name):
    """gm and R of the replica run, refused unless its servo carried isrc0."""
    carried = pin_code(values)
    if carried != code:
        raise TrimError(f"{name}: the pins carry code {carried}, not {code}")
    current = values["replica_current"]
    if current < ALIVE:
        raise TrimError(f"{name}: replica at {current * 1e6:.4g} uA, a dead operating point")
    if abs(values["servo_current"]) > 1e-3 * current:
        raise TrimError(f"{name}: servo not settled, {values['servo_current']:.3g} A "
                        f"left in the drain source")
    if values["gm"] <= 0 or values["resistance"] <= 0:
        raise TrimError(f"{name}: gm {values['gm']:g} S, R {values['resistance']:g} ohm")

    # The .ac reruns the operating point, which can land on another solution.
    if values["gm"] < GM_OVER_I_LEAST * current:
        raise TrimError(f"{name}: gm/I {values['gm'] / current:.3g} /V, the .ac left the "
                        f"replica's operating point")
    return values["gm"], values["resistance"]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def trim_figures(folder, check_typical=True):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = environment("SIGNOFF_CORNER")
    try:
        corner_temp = float(environment("SIGNOFF_TEMP"))
    except ValueError:
        raise TrimError(f"SIGNOFF_TEMP is {os.environ['SIGNOFF_TEMP']!r}") from None

    def measure(code):
        name = f"trim_search_{code:+d}"
        values = run_deck(folder, name, search_deck(code), SEARCH_VALUES, SEARCH_TEMP)
        return source_mean(values, code, name)

    code, points = search(measure)
    for evaluated in sorted(points):
        print(f"search: code {evaluated:+d}, mean source {points[evaluated] * 1e6:.6f} uA")

    def replica(at):
        name = f"trim_replica_{at:+d}"
        values = run_deck(folder, name, replica_deck(at), REPLICA_VALUES, corner_temp)
        return replica_figures(values, at, name)

    gm, resistance = replica(code)

    # a stale typical gm fails at tt
    if check_typical and corner == "tt":
        typical = gm if code == 0 else replica(0)[0]
        if abs(typical / GM_TYPICAL - 1) > GM_TYPICAL_TOLERANCE:
            raise TrimError(f"replica gm at tt and code 0 is {typical * 1e6:.6g} uS, "
                            f"against GM_TYPICAL {GM_TYPICAL * 1e6:.6g} uS")
        print(f"typical: replica gm at code 0 {typical * 1e6:.6g} uS")

    mean = points[code]
    return {"trim_code": code,
            "trim_residual_pct": abs(mean / TARGET - 1) * 100,
            "gm_trimmed_pct": (gm / GM_TYPICAL - 1) * 100,
            "mean_source_ua": mean * 1e6,
            "gm_trimmed_us": gm * 1e6,
            "r_kohm": resistance / 1e3}


def main():
    figures = trim_figures(Path(environment("SIGNOFF_DIR")))
    print(f"trim_code = {figures['trim_code']}")
    for name in ["trim_residual_pct", "gm_trimmed_pct", "mean_source_ua", "gm_trimmed_us", "r_kohm"]:
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TrimError as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
