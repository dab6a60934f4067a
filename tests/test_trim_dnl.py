# ------------------------------------------------------------------------------
# test_trim_dnl.py   Figures of the trim_dnl deck on an ideal resistor
# ------------------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "trim_dnl.sp"
IDEAL = ROOT / "tests" / "cases" / "rdeg_ideal.spice"



def run_deck(tmp_path, **settings):
    """Run the deck on the stand-in with its parameters overridden."""
    params = " ".join(f"{name}={value}" for name, value in settings.items())
    text = DECK.read_text()
    text = re.sub(r"^\.include .*gb_rdeg\.spice$", f".include {IDEAL}", text, flags=re.M)
    text = re.sub(r"(trim4 trim5 gb_rdeg)$", rf"\1 {params}", text, flags=re.M)
    lines = text.splitlines()
    lines.insert(1, ".param vdd=1.8")
    deck = tmp_path / "trim_dnl.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, flags=re.M))
    return result.returncode, {name: float(value) for name, value in figures.items()}


def expected(segments, fixed=100.0):
    """Figures of an ideal string from its segment sizes in kOhm."""
    def resistance(code):
        word = code + 64
        total = fixed
        for k, size in enumerate(segments):
            bit = (word >> k) & 1
            total += size * (bit if k == 5 else 1 - bit)
        return total
    values = [resistance(code) for code in range(-32, 32)]
    steps = [values[i] - values[i + 1] for i in range(63)]
    mean = (values[0] - values[63]) / 63
    return {
        "trim_dnl_lsb": max(abs(step / mean - 1) for step in steps),
        "lsb_pct": mean / values[32] * 100,
        "r_up": values[63] / values[32],
        "r_down": values[0] / values[32],
        "carry_lsb": steps[31] / mean,
    }


def test_binary_string(tmp_path):
    code, figures = run_deck(tmp_path)
    assert code == 0
    assert figures["trim_dnl_lsb"] < 1e-3
    assert figures["lsb_pct"] == pytest.approx(100 / 131, rel=1e-3)
    assert figures["r_code0_kohm"] == pytest.approx(131, rel=1e-3)
    assert figures["r_up"] == pytest.approx(100 / 131, rel=1e-3)
    assert figures["r_down"] == pytest.approx(163 / 131, rel=1e-3)
    assert figures["carry_lsb"] == pytest.approx(1, rel=1e-3)


def test_short_segment(tmp_path):
    # Segment 4 at 15 units leaves a span of 62 units, and the -1 to 0 step,
    # which adds segment 5 and drops the other five, reads 2 units.
    code, figures = run_deck(tmp_path, seg_4=15)
    assert code == 0
    assert figures["trim_dnl_lsb"] == pytest.approx(2 * 63 / 62 - 1, rel=1e-3)
    assert figures["carry_lsb"] == pytest.approx(2 * 63 / 62, rel=1e-3)
    assert figures["lsb_pct"] == pytest.approx(62 / 63 / 130 * 100, rel=1e-3)


@pytest.mark.parametrize("seg_1, seg_4", [(2.2, 15.0), (1.0, 15.8)])
def test_worst_step_either_way(tmp_path, seg_1, seg_4):
    code, figures = run_deck(tmp_path, seg_1=seg_1, seg_4=seg_4)
    assert code == 0
    want = expected([1, seg_1, 4, 8, seg_4, 32])
    for name, value in want.items():
        assert figures[name] == pytest.approx(value, rel=1e-3)


def test_wrong_gate_fails(tmp_path):
    code, figures = run_deck(tmp_path, invert5=0)
    assert code != 0
    assert "trim_dnl_lsb" not in figures


def test_open_string_fails(tmp_path):
    code, figures = run_deck(tmp_path, open=1)
    assert code != 0
    assert "trim_dnl_lsb" not in figures
