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
    records = [line for line in lines("trip_known.log") if line.split()[1:3] == ["shdn", "fall"]]
    parsed = trips.parse(records)
    assert trips.trip(parsed["shdn", "fall", 1.8]) == pytest.approx(98.91, abs=0.05)


def test_crossing_from_operating_points():
    parsed = trips.parse(lines("trip_known.log"))
    # the cases place the crossing 0.03 C below each trip
    assert trips.crossing(parsed["shdn", "rise", 1.8]) == pytest.approx(104.34, abs=0.03)
    assert trips.crossing(parsed["warn", "fall", 1.8]) == pytest.approx(74.59, abs=0.03)


def test_counts_of_each_search():
    parsed = trips.parse(lines("trip_known.log"))
    for found in parsed.values():
        assert found.counts == (9, 0, len(found.points) + 9)
        assert len(found.steps) == 9 and 4 < len(found.points) < 9
    points = len(parsed["shdn", "rise", 1.8].points) + 9
    assert trips.summary(parsed["shdn", "rise", 1.8]) == f"shdn rise at 1.8 V: 9 transients, 0 reruns, {points} operating points"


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
    ("trip_old_close.log", "expected: search"),
    ("trip_wrong_start.log", "not in state 0"),
    ("trip_mid_rail.log", "neither rail"),
    ("trip_ref_off_tap.log", "REF starts"),
    ("trip_both_ends.log", "both bracket ends"),
    ("trip_vref_moved.log", "VREF starts"),
    ("trip_inverted.log", "opposite results"),
    ("trip_false_op.log", "false operating point"),
    ("trip_narrow_range.log", "not the ends"),
    ("trip_false_branch.log", "after a power-up"),
    ("trip_unbalanced.log", "VA - VB"),
    ("trip_unsettled.log", "no plausible operating point"),
    ("trip_outside_bracket.log", "outside"),
    ("trip_many_transients.log", "more than 9"),
    ("trip_miscounted.log", "counts 8 transients"),
    ("trip_few_points_counted.log", "counts 12 operating points"),
    ("trip_missing_end.log", "not the ends"),
    ("trip_points_short.log", "wider than"),
    ("trip_points_missing_end.log", "not the ends"),
    ("trip_point_false_branch.log", "after a power-up"),
    ("trip_no_crossing.log", "does not cross"),
    ("trip_crossing_moved.log", "bench's crossing"),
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
    assert "warn fall at 1.8 V: 9 transients" in out
    assert out.count(" = ") == 4


def test_command_line_fails_outside_the_bracket(capsys):
    assert trips.main(["trip", str(CASES / "trip_outside_bracket.log")]) == 1
    assert "outside" in capsys.readouterr().err


def test_command_line_prints_the_rising_shutdown_trip_alone(capsys):
    assert trips.main(["shutdown", str(CASES / "trip_known.log")]) == 0
    out = capsys.readouterr().out
    assert "shutdown_rise_c = 104.3" in out
    assert out.count(" = ") == 1


def test_rising_shutdown_alone_needs_its_search(tmp_path, capsys):
    log = tmp_path / "no_search.log"
    log.write_text("reference from a power-up to 1.8 V at 105 C: VREF 1.1147 V\n")
    assert trips.main(["shutdown", str(log)]) == 1
    assert "expected one search, found 0" in capsys.readouterr().err
