# ------------------------------------------------------------------------------
# test_trim.py   Known answers and bad inputs of the trim search
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import trim_search as trim  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CODES = range(trim.LOWEST, trim.HIGHEST + 1)


def resistor_trim(nominal, lsb=0.0072):
    """Mean source current of a trim whose R falls by lsb of R_T a code."""
    return lambda code: nominal / (1 - code * lsb)


def counted(function):
    calls = []

    def measure(code):
        calls.append(code)
        return function(code)
    return measure, calls


def brute_force(function, target=trim.TARGET):
    return min(CODES, key=lambda code: (abs(function(code) - target), code))


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("nominal, expected", [(0.9e-6, 14), (1.1e-6, -14), (1.0e-6, 0)])
def test_search_finds_the_middle_code(nominal, expected):
    function = resistor_trim(nominal)
    measure, calls = counted(function)
    code, points = trim.search(measure)
    assert code == expected == brute_force(function)
    assert {code - 1, code, code + 1} <= set(points)
    assert len(calls) == len(set(calls)) <= trim.MAX_TRANSIENTS


def test_search_ends_at_the_lowest_code():
    code, points = trim.search(resistor_trim(1.5e-6))
    assert code == -32
    assert -31 in points
    assert all(current > trim.TARGET for current in points.values())


def test_search_ends_at_the_highest_code():
    code, points = trim.search(resistor_trim(0.6e-6))
    assert code == 31
    assert 30 in points
    assert all(current < trim.TARGET for current in points.values())


def test_search_just_inside_the_range():
    # 1 uA lies between codes 30 and 31, nearer 30
    function = resistor_trim(1e-6 * (1 - 30.3 * 0.0072))
    code, points = trim.search(function)
    assert code == 30 == brute_force(function)
    assert {29, 31} <= set(points)


def test_tie_takes_the_lower_code():
    # exact binary fractions, so both distances are 1/128
    code, points = trim.search(lambda code: 1.0 + (code - 4.5) / 64, target=1.0)
    assert code == 4
    assert {3, 4, 5} <= set(points)


@pytest.mark.parametrize("points, expected", [
    ({3: 0.990e-6, 4: 1.004e-6}, 4),
    ({3: 0.996e-6, 4: 1.010e-6}, 3),
    ({4: 1.004e-6, 3: 0.990e-6}, 4),
    ({4: 1.010e-6, 3: 0.996e-6}, 3),
])
def test_nearest_in_both_orders(points, expected):
    assert trim.nearest(points) == expected


def test_lower_neighbour_nearer():
    # 1 uA between codes 7 and 8, nearer 7, so 7 is chosen over the upper pair
    function = resistor_trim(1e-6 * (1 - 7.2 * 0.0072))
    assert trim.search(function)[0] == 7


def test_upper_neighbour_nearer():
    function = resistor_trim(1e-6 * (1 - 7.8 * 0.0072))
    assert trim.search(function)[0] == 8


def test_bump_at_a_neighbour_fails():
    # code 14 is nearest, and its neighbour 13 reads above it
    smooth = resistor_trim(0.9e-6)

    def bumped(code):
        return smooth(code) + (0.012e-6 if code == 13 else 0.0)
    with pytest.raises(trim.TrimError, match="from code 13"):
        trim.search(bumped)


def test_flat_step_fails():
    with pytest.raises(trim.TrimError, match="does not rise from code 4"):
        trim.check_monotonic({4: 1e-6, 5: 1e-6, 6: 1.01e-6})


def test_falling_current_fails():
    with pytest.raises(trim.TrimError, match="does not rise"):
        trim.search(lambda code: 1e-6 - code * 7e-9 + 0.05e-6)


def test_count_limit_fails():
    with pytest.raises(trim.TrimError, match="within 2 transients"):
        trim.search(resistor_trim(0.9e-6), limit=2)


def test_no_points_fails():
    with pytest.raises(trim.TrimError):
        trim.nearest({})


# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------
def pins(code, supply=1.8):
    bits = (code + 64) % 64
    values = {f"pin{index}_v": supply * ((bits >> index) & 1) for index in range(trim.PINS)}
    values["supply_v"] = supply
    return values


@pytest.mark.parametrize("code", [-32, -1, 0, 1, 16, 31])
def test_pin_code_round_trip(code):
    assert trim.pin_code(pins(code)) == code


def test_pin_code_at_another_supply():
    assert trim.pin_code(pins(-7, supply=1.62)) == -7


def test_pin_half_way_fails():
    values = pins(5)
    values["pin3_v"] = 0.9
    with pytest.raises(trim.TrimError, match="trim3"):
        trim.pin_code(values)


# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------
def test_search_log_gives_the_mean():
    text = case("trim_search_good.txt")
    trim.check_log(text, 27, "good")
    values = trim.parse_output(text, trim.SEARCH_VALUES, "good")
    assert trim.source_mean(values, 16, "good") == pytest.approx(0.996815e-6, rel=1e-9)


def test_search_log_at_the_wrong_code_fails():
    values = trim.parse_output(case("trim_search_good.txt"), trim.SEARCH_VALUES, "good")
    with pytest.raises(trim.TrimError, match="carry code 16, not -16"):
        trim.source_mean(values, -16, "good")


def test_garbled_value_fails():
    with pytest.raises(trim.TrimError, match="garbled"):
        trim.parse_output(case("trim_search_garbled.txt"), trim.SEARCH_VALUES, "garbled")


def test_short_run_fails():
    with pytest.raises(trim.TrimError, match="did not reach its end"):
        trim.parse_output(case("trim_search_short.txt"), trim.SEARCH_VALUES, "short")


def test_missing_value_fails():
    text = case("trim_search_good.txt").replace("isrc1_early = 9.9682E-07\n", "")
    with pytest.raises(trim.TrimError, match="no value for isrc1_early"):
        trim.parse_output(text, trim.SEARCH_VALUES, "missing")


def test_empty_output_fails():
    with pytest.raises(trim.TrimError):
        trim.parse_output("", trim.SEARCH_VALUES, "empty")


def test_analysis_at_another_temperature_fails():
    with pytest.raises(trim.TrimError, match="analysis at 85 C, not 27 C"):
        trim.check_log(case("trim_search_hot.txt"), 27, "hot")


def test_log_without_temperature_fails():
    text = case("trim_search_good.txt").replace("Doing analysis at TEMP", "Doing analysis at")
    with pytest.raises(trim.TrimError, match="no analysis temperature"):
        trim.check_log(text, 27, "bare")


def test_error_line_fails():
    with pytest.raises(trim.TrimError, match="out of interval"):
        trim.check_log(case("trim_search_error.txt"), 27, "error")


def search_values(late, early=None, supply=1.8, code=0):
    values = pins(code, supply)
    for index, current in enumerate(late):
        values[f"isrc{index}_late"] = current
        values[f"isrc{index}_early"] = current if early is None else early[index]
    return values


def test_dead_source_fails():
    values = search_values([1e-6, 1e-6, 2e-12, 1e-6])
    with pytest.raises(trim.TrimError, match="isrc2 .* zero-current"):
        trim.source_mean(values, 0, "dead")


def test_drifting_mean_fails():
    values = search_values([1e-6] * 4, early=[0.99e-6] * 4)
    with pytest.raises(trim.TrimError, match="moves"):
        trim.source_mean(values, 0, "drift")


def test_search_supply_not_taken_fails():
    with pytest.raises(trim.TrimError, match="not 1.8 V"):
        trim.source_mean(search_values([1e-6] * 4, supply=1.62), 0, "supply")


# ------------------------------------------------------------------------------
# Replica
# ------------------------------------------------------------------------------
def replica_values(**changes):
    values = pins(3)
    values.update(replica_current=1.02e-6, servo_current=2e-11, resistance=51.9e3, gm=26.0e-6)
    values.update(changes)
    return values


def test_replica_gives_gm_and_r():
    assert trim.replica_figures(replica_values(), 3, "good") == (26.0e-6, 51.9e3)


def test_replica_servo_not_settled_fails():
    with pytest.raises(trim.TrimError, match="servo"):
        trim.replica_figures(replica_values(servo_current=-2e-9), 3, "servo")


def test_replica_dead_fails():
    with pytest.raises(trim.TrimError, match="dead"):
        trim.replica_figures(replica_values(replica_current=3e-12), 3, "dead")


def test_replica_off_its_operating_point_in_the_ac_fails():
    # gm of 1.7 nS at 0.7 uA, as an .ac that found the zero-current solution
    with pytest.raises(trim.TrimError, match="gm/I"):
        trim.replica_figures(replica_values(gm=1.7e-9), 3, "ac")


def test_replica_at_the_wrong_code_fails():
    with pytest.raises(trim.TrimError, match="not -3"):
        trim.replica_figures(replica_values(), -3, "code")


def test_missing_environment_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(trim.TrimError, match="SIGNOFF_HEADER"):
        trim.trim_figures(tmp_path)
