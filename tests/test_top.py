import pathlib

import pytest

from notis import top

CASES = pathlib.Path(__file__).parent / "cases"


def lines(name):
    return (CASES / name).read_text().splitlines()


# RESULTS

def test_result_right_and_wrong():
    assert top.result(lines("top_powerup.log")) == 1
    assert top.result(lines("top_wrong.log")) == 0


def test_reference():
    assert top.reference(lines("top_powerup.log")) == pytest.approx(1.11201)


@pytest.mark.parametrize("name", ["top_no_result.log", "top_two_results.log", "top_half_result.log", "top_garbled_result.log"])
def test_result_rejected(name):
    with pytest.raises(top.FunctionError):
        top.result(lines(name))


def test_no_reference():
    with pytest.raises(top.FunctionError):
        top.reference(lines("top_wrong.log"))


# GUARDED OPERATING POINT

def test_operating_point():
    point = top.operating_point(lines("top_guard.log"))
    assert point["celsius"] == pytest.approx(92.5)
    assert point["settled"] == pytest.approx(1.11388)
    assert point["tap"] == {"tsl": pytest.approx(0.611673), "twh": pytest.approx(0.579756)}
    assert set(point["pin"]) == set(top.PIN_NODES)
    assert point["pin"]["pbias"] == pytest.approx(1.49)


def test_retried_point_keeps_its_temperature():
    assert top.operating_point(lines("top_guard_retried.log"))["celsius"] == pytest.approx(92.502)


@pytest.mark.parametrize("name", ["top_guard_failed.log", "top_guard_missing_pin.log", "top_guard_garbled.log"])
def test_operating_point_rejected(name):
    with pytest.raises(top.FunctionError):
        top.operating_point(lines(name))


# SUPPLY DIP

def test_dip_right():
    assert top.dip(lines("top_dip.log"), 1.8) == []


def test_dip_driver_off_against_the_supply():
    # 1.55 V is above 0.9 of 1.62 V and below 0.9 of 1.8 V
    assert top.dip(lines("top_dip_driver_off.log"), 1.62) == []
    assert top.dip(lines("top_dip_driver_off.log"), 1.8) == ["driver_off_lowest 1.55 V"]


def test_dip_shallow_supply():
    assert top.dip(lines("top_dip_shallow.log"), 1.8) == ["supply_lowest 0.9 V, not 0.5 V"]


def test_dip_before_the_logic_settled():
    assert top.dip(lines("top_dip_unsettled.log"), 1.8) == ["valid_before 0.00031 V"]


@pytest.mark.parametrize("name", ["top_dip_missing.log", "top_dip_garbled.log", "top_dip_short.log", "top_dip_twice.log",
                                  "top_powerup.log"])
def test_dip_rejected(name):
    with pytest.raises(top.FunctionError):
        top.dip(lines(name), 1.8)
