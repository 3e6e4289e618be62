import pathlib

import pytest

from notis import trips

CASES = pathlib.Path(__file__).parent / "cases"


def lines(name):
    return (CASES / name).read_text().splitlines()


# KNOWN CROSSINGS

def test_known_crossings():
    figures = trips.trip_figures(lines("trip_known.log"))
    assert figures["shutdown_rise_c"] == pytest.approx(104.37, abs=0.05)
    assert figures["warning_rise_c"] == pytest.approx(80.21, abs=0.05)
    assert figures["shutdown_hyst_c"] == pytest.approx(104.37 - 98.91, abs=0.05)
    assert figures["warning_hyst_c"] == pytest.approx(80.21 - 74.62, abs=0.05)


@pytest.mark.parametrize("name", ["trip_fall_first.log", "trip_reversed.log", "trip_end_shifted.log"])
def test_order_of_records(name):
    assert trips.trip_figures(lines(name)) == trips.trip_figures(lines("trip_known.log"))


def test_single_search_ramp():
    steps = [line for line in lines("trip_known.log") if line.startswith("step shdn fall")]
    parsed, _ = trips.parse(steps)
    assert trips.trip(parsed["shdn", "fall", 1.8]) == pytest.approx(98.91, abs=0.05)


# SUPPLY SHIFT

@pytest.mark.parametrize("name", ["supply_falls.log", "supply_falls_reversed.log", "supply_rises.log"])
def test_supply_shift_is_a_magnitude(name):
    figures, (at_low, at_high) = trips.supply_figures(lines(name))
    assert figures["shutdown_shift_c"] == pytest.approx(4.0, abs=0.05)
    assert abs(at_low - at_high) == pytest.approx(4.0, abs=0.05)


def test_supply_keeps_which_end_is_which():
    _, (at_low, at_high) = trips.supply_figures(lines("supply_falls.log"))
    assert at_low == pytest.approx(106.0, abs=0.05)
    assert at_high == pytest.approx(102.0, abs=0.05)


# RECORDS THAT MUST FAIL

@pytest.mark.parametrize("name, words", [
    ("trip_truncated.log", "not closed"),
    ("trip_short_search.log", "wider than"),
    ("trip_garbled.log", "expected 13 fields"),
    ("trip_nan.log", "not finite"),
    ("trip_wrong_start.log", "not in state 0"),
    ("trip_mid_rail.log", "neither rail"),
    ("trip_ref_off_tap.log", "REF starts"),
    ("trip_both_ends.log", "both range ends"),
    ("trip_vref_moved.log", "VREF starts"),
    ("trip_inverted.log", "opposite results"),
    ("trip_false_op.log", "false operating point"),
    ("trip_narrow_range.log", "not the range ends"),
    ("trip_false_branch.log", "after a power-up"),
    ("trip_unbalanced.log", "VA - VB"),
    ("trip_unsettled.log", "no plausible operating point"),
])
def test_bad_trip_records_fail(name, words):
    with pytest.raises(trips.TripError, match=words):
        trips.trip_figures(lines(name))


def test_supply_with_one_end_fails():
    with pytest.raises(trips.TripError, match="expected one search"):
        trips.supply_figures(lines("supply_one_end.log"))


def test_missing_log_fails(tmp_path, capsys):
    assert trips.main(["trip", str(tmp_path / "absent.log")]) == 1
    assert "trips:" in capsys.readouterr().err


def test_command_line_prints_figures(capsys):
    assert trips.main(["trip", str(CASES / "trip_known.log")]) == 0
    out = capsys.readouterr().out
    assert "shutdown_rise_c = 104.3" in out
    assert out.count(" = ") == 4
