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
BODIES = ROOT / "benches" / "model"
VALUE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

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


class BlockError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BlockError(f"{name} is not set: run this through signoff")
    return value


def write_deck(folder, name, includes, bias, temperature):
    lines = [f"* model block {name}",
             f'.include "{environment("SIGNOFF_HEADER")}"',
             f'.include "{environment("SIGNOFF_NETLIST")}"']
    lines += [f'.include "{ROOT / path}"' for path in includes]
    if bias:
        lines.append(".param " + " ".join(f"{key}={value!r}" for key, value in bias.items()))

    # control variables for the body's sweeps and alters
    lines.append(".control")
    lines.append(f"set corner_temp = {temperature}")
    lines += [f"set {key} = {value!r}" for key, value in bias.items()]
    lines.append(".endc")
    lines.append(f'.include "{BODIES / (name + ".spice")}"')
    lines.append(".end")
    deck = folder / f"model_{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def parse_values(text, expected, name):
    values = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if not match:
            continue
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise BlockError(f"{name}: garbled value in '{line.strip()}'")
    if values.get("deck_done") != 1:
        raise BlockError(f"{name}: the deck did not reach its end")
    missing = [key for key in expected if key not in values]
    if missing:
        raise BlockError(f"{name}: no value for {', '.join(missing)}")
    return {key: values[key] for key in expected}


def run_deck(folder, name, includes, expected, bias, temperature):
    deck = write_deck(folder, name, includes, bias, temperature)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    (folder / f"model_{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BlockError(f"{name}: ngspice exited with {result.returncode}")
    for line in (result.stdout + result.stderr).splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "errors: 0" not in line.lower():
            raise BlockError(f"{name}: ngspice reported '{line.strip()}'")
    return parse_values(result.stdout, expected, name)


def main():
    # signoff sets the corner's header, netlist, folder and temperature
    folder = Path(environment("SIGNOFF_DIR"))
    temperature = model.temperature_name(float(environment("SIGNOFF_TEMP")))
    folder.mkdir(parents=True, exist_ok=True)
    for stale in list(folder.glob("*.txt")) + list(folder.glob("pair_iv_*")):
        stale.unlink()

    # block simulations
    figures = {"corner_temp": float(temperature)}
    bias = {}
    for name, includes, expected in DECKS:
        figures.update(run_deck(folder, name, includes, expected, bias, temperature))
        if name == "transistors":
            bias = {key: figures[key] for key in BIAS}
    model.write_values(folder / model.BLOCKS_FILE, figures)

    # model
    return model.main([str(folder)])


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BlockError, model.ModelError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
