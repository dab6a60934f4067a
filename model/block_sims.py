#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# block_sims.py   Block simulations and model at one corner
# ------------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import granite_bias_model as model  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import trim_search  # noqa: E402

BODIES = ROOT / "benches" / "model"

# production trim conditions, with the corner's process and passives
TRIM_TEMP = 27.0
TRIM_VDD = 1.8

# ------------------------------------------------------------------------------
# Decks, in order
# ------------------------------------------------------------------------------
# The transistor deck runs first, because its operating point biases the others.
DECKS = [
    ("transistors", ["cells/granite_bias.spice", "benches/loads.spice", "benches/replica.spice"],
     ["op_vgn", "op_da", "op_vg", "op_vcp", "op_vr", "loop_offset_mv",
      "replica_current", "resistance_second", "replica_gm", "gm_r_transistors"]),
    ("pair", [],
     ["pair_ratio", "pair_ratio_at_vr", "m1_drain_ratio_50mv"]),
    ("rdeg", [],
     ["resistance"]),
    ("mirror", [],
     ["mirror_ratio", "main_current", "source_current", "sink_current",
      "main_gm_over_i", "sink_gm_over_i"]
     + [f"copy_isnk{index}" for index in range(8)]
     + [f"copy_isrc{index}" for index in range(4)]),
    ("ota", [],
     ["ota_offset_mv", "ota_loop_offset_mv", "ota_tail_ua"]),
]
BIAS = ["op_vgn", "op_da", "op_vg", "op_vcp", "op_vr"]
CONDITIONS = ["deck_temp", "deck_vdd"]


class BlockError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BlockError(f"{name} is not set: run this through signoff")
    return value


def write_deck(folder, name, includes, bias, temperature, overrides):
    lines = [f"* model block {name}",
             f'.include "{environment("SIGNOFF_HEADER")}"',
             f'.include "{environment("SIGNOFF_NETLIST")}"']
    lines += overrides
    lines += [f'.include "{ROOT / path}"' for path in includes]

    # analysis temperature, which every body echoes beside its supply
    lines.append("bdeck_temp deck_temp 0 v = temper")
    if bias:
        lines.append(".param " + " ".join(f"{key}={value!r}" for key, value in bias.items()))

    # control variables for the body's sweeps and alters
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append(f"set corner_temp = {temperature}")
    lines += [f"set {key} = {value!r}" for key, value in bias.items()]
    lines.append(".endc")
    lines.append(f'.include "{BODIES / (name + ".spice")}"')
    lines.append(".end")
    deck = folder / f"model_{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def parse_values(text, expected, name):
    try:
        return trim_search.parse_output(text, expected, name)
    except trim_search.TrimError as error:
        raise BlockError(str(error)) from None


def check_conditions(values, temperature, supply, name):
    """Refuse a deck whose analysis ran away from the intended temperature or supply."""
    if abs(values["deck_temp"] - temperature) > 1e-6:
        raise BlockError(f"{name}: analysis at {values['deck_temp']:g} C, not {temperature:g} C")
    if abs(values["deck_vdd"] - supply) > 1e-6 * supply:
        raise BlockError(f"{name}: supply at {values['deck_vdd']:g} V, not {supply:g} V")


def run_deck(folder, name, includes, expected, bias, temperature, supply, overrides=()):
    deck = write_deck(folder, name, includes, bias, temperature, list(overrides))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    (folder / f"model_{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BlockError(f"{name}: ngspice exited with {result.returncode}")
    for line in (result.stdout + result.stderr).splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "errors: 0" not in line.lower():
            raise BlockError(f"{name}: ngspice reported '{line.strip()}'")
    values = parse_values(result.stdout, expected + CONDITIONS, name)
    check_conditions(values, float(temperature), supply, name)
    return {key: values[key] for key in expected}


def run_blocks(folder, temperature, supply, overrides=()):
    """Every block deck in folder, the transistor deck first for the bias."""
    folder.mkdir(parents=True, exist_ok=True)
    for stale in list(folder.glob("*.txt")) + list(folder.glob("pair_iv_*")):
        stale.unlink()
    figures = {"corner_temp": float(temperature)}
    bias = {}
    for name, includes, expected in DECKS:
        figures.update(run_deck(folder, name, includes, expected, bias, temperature, supply, overrides))
        if name == "transistors":
            bias = {key: figures[key] for key in BIAS}
    return figures


def transistor_trim(folder):
    """The transistor search's code and trimmed gm, and the typical gm it holds."""
    # The trim bench guards the typical gm. Here a fault in the core must
    # still reach the model's own figures, so the guard is left to it.
    try:
        figures = trim_search.trim_figures(folder, check_typical=False)
    except trim_search.TrimError as error:
        raise BlockError(f"transistor trim search: {error}")
    code, gm_trimmed = figures.get("trim_code"), figures.get("gm_trimmed_pct")
    if not isinstance(code, int):
        raise BlockError(f"transistor trim search gave the code {code!r}")
    if not isinstance(gm_trimmed, float):
        raise BlockError(f"transistor trim search gave the trimmed gm {gm_trimmed!r}")
    return {"trim_code_transistors": code,
            "gm_trimmed_transistors_pct": gm_trimmed,
            "gm_typical": trim_search.GM_TYPICAL}


def main():
    # signoff sets the corner's header, netlist, folder, temperature and supply
    folder = Path(environment("SIGNOFF_DIR"))
    temperature = model.temperature_name(float(environment("SIGNOFF_TEMP")))
    supply = float(environment("SIGNOFF_VDD"))

    # blocks at the corner
    figures = run_blocks(folder, temperature, supply)

    # blocks at the trim's temperature and supply; the last .temp and .param win
    trim = model.temperature_name(TRIM_TEMP)
    overrides = [f".temp {trim}", f".param vdd={TRIM_VDD!r}"]
    trim_blocks = run_blocks(folder / model.TRIM_FOLDER, trim, TRIM_VDD, overrides)
    model.write_values(folder / model.TRIM_FOLDER / model.BLOCKS_FILE, trim_blocks)

    # the transistor search, for the comparison
    figures.update(transistor_trim(folder / "search"))
    model.write_values(folder / model.BLOCKS_FILE, figures)

    # model
    return model.main([str(folder)])


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BlockError, model.ModelError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
