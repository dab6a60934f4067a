# ------------------------------------------------------------------------------
# test_cells.py   The IP cells hold kit devices and wire loads only
# ------------------------------------------------------------------------------
import glob
import os
import re

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CELLS = sorted(glob.glob(os.path.join(HERE, "..", "cells", "*.spice")))
LEAVES = ["gb_core", "gb_rdeg", "gb_ota", "gb_startup", "gb_dist"]
KIT_MOS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8",
           "sky130_fd_pr__pfet_01v8_lvt")
KIT_OTHER = ("sky130_fd_pr__res_high_po", "sky130_fd_pr__cap_mim_m3_1")


def statements(path):
    """Element lines of a SPICE file with continuations joined and comments cut."""
    joined = []
    for line in open(path):
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line.strip())
    return joined


def instances(path):
    for statement in statements(path):
        if statement.lower().startswith("x"):
            fields = statement.split()
            words = [field for field in fields[1:] if "=" not in field]
            yield fields[0], words[-1], dict(field.split("=", 1) for field in fields[1:] if "=" in field)


def test_every_leaf_has_its_file():
    names = {os.path.basename(path)[:-6] for path in CELLS}
    assert set(LEAVES) <= names


@pytest.mark.parametrize("path", CELLS, ids=os.path.basename)
def test_only_kit_devices_and_capacitance(path):
    for statement in statements(path):
        first = statement.split()[0].lower()
        if first.startswith("."):
            continue
        assert first[0] in "xc", f"{statement!r} is not a kit device or a wire load"


@pytest.mark.parametrize("path", CELLS, ids=os.path.basename)
def test_instances_are_kit_devices_or_leaves(path):
    for name, model, _ in instances(path):
        assert model in KIT_MOS + KIT_OTHER or model in LEAVES, f"{name} is a {model}"


@pytest.mark.parametrize("path", CELLS, ids=os.path.basename)
def test_transistors_have_junction_areas(path):
    for name, model, parameters in instances(path):
        if model in KIT_MOS:
            missing = {"ad", "as", "pd", "ps"} - set(parameters)
            assert not missing, f"{name} has no {', '.join(sorted(missing))}"


@pytest.mark.parametrize("path", CELLS, ids=os.path.basename)
def test_no_multiplier_on_project_cells(path):
    for name, model, parameters in instances(path):
        if model in LEAVES:
            assert "m" not in parameters, f"{name} multiplies {model} with m="


def test_m2_body_is_its_source():
    bodies = {name: statement.split()[1:5] for statement in statements(os.path.join(HERE, "..", "cells", "gb_core.spice"))
              for name in [statement.split()[0]] if re.fullmatch(r"xm2[a-d]", name)}
    assert len(bodies) == 4
    for name, (drain, gate, source, body) in bodies.items():
        assert (drain, gate, source, body) == ("vg", "vgn", "vr", "vr"), name


def test_gmr_replica_is_the_m1_unit():
    core = {name: parameters for name, _, parameters in instances(os.path.join(HERE, "..", "cells", "gb_core.spice"))}
    bench = {name: parameters for name, _, parameters in instances(os.path.join(HERE, "..", "benches", "replica.spice"))}
    for key in ("w", "l", "nf", "ad", "as", "pd", "ps"):
        assert bench["xrep"][key] == core["xm1"][key], f"replica {key}={bench['xrep'][key]}, M1 {key}={core['xm1'][key]}"
