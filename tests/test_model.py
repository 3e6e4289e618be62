import math
import pathlib
from dataclasses import replace

import pytest

from notis import model, model_spread

CASES = pathlib.Path(__file__).parent / "cases"
TOLERANCE_C = 0.02


def blocks(name):
    return model.BlockFigures.from_figures(model.read_figures((CASES / name).read_text().splitlines()))


# KNOWN ANSWER
# Ideal core and ladder, no offsets: (K - a g L) (kT/q) ln 8 = a g VBE3(T), linear in T,
# solved by hand for each tap ratio a (136, 134, 127 and 125 units of 244).

@pytest.mark.parametrize("flag, edge, expected", [
    ("shdn", "rise", 108.474),
    ("shdn", "fall", 103.199),
    ("warn", "rise", 84.659),
    ("warn", "fall", 79.341),
])
def test_ideal_trips(flag, edge, expected):
    assert model.trip(blocks("model_ideal.txt"), flag, edge) == pytest.approx(expected, abs=TOLERANCE_C)


# Every input away from zero: each trip of the model must meet the equation as written
# here, VPTAT = K (dVBE + Vos) against alpha gamma [VBE3 + L (dVBE + Vos)] plus the offset.

@pytest.mark.parametrize("flag, edge, units, ratio_error, comp_offset", [
    ("shdn", "rise", 136, -0.001, 0.0005),
    ("shdn", "fall", 134, 0.0012, -0.0004),
    ("warn", "rise", 127, 0.0009, 0.0006),
    ("warn", "fall", 125, -0.0011, -0.0007),
])
def test_full_case_meets_the_trip_equation(flag, edge, units, ratio_error, comp_offset):
    celsius = model.trip(blocks("model_full.txt"), flag, edge)
    delta = celsius - 105.0
    across = 0.0688 + 1.027 * 1.380649e-23 / 1.602176634e-19 * math.log(8) * delta + 0.0005 + 5e-6 * delta
    k_ptat = 8.99 - 7.4e-4 * delta
    vbe3 = 0.557 - 0.00184 * delta - 2e-6 * delta**2
    alpha = units / 244 * (1 + ratio_error)
    left = (k_ptat - alpha * 0.912 * 9.64) * across
    right = alpha * 0.912 * vbe3 + comp_offset
    assert left == pytest.approx(right, abs=1e-7)


# EVERY INPUT MATTERS
# Doubling any input, or swapping its sign, must move some trip by more than the
# tolerance of the known answers, or leave no trip at all.

def moved(original, changed):
    try:
        after = model.trips(changed)
    except model.ModelError:
        return math.inf
    before = model.trips(original)
    return max(abs(after[key] - before[key]) for key in before)


@pytest.mark.parametrize("name", model.BlockFigures.names())
def test_doubled_input_moves_a_trip(name):
    original = blocks("model_full.txt")
    assert moved(original, replace(original, **{name: 2 * getattr(original, name)})) > 2 * TOLERANCE_C


@pytest.mark.parametrize("name", model.BlockFigures.names())
def test_swapped_sign_moves_a_trip(name):
    original = blocks("model_full.txt")
    assert moved(original, replace(original, **{name: -getattr(original, name)})) > 2 * TOLERANCE_C


def test_comparator_offset_raises_the_trip():
    original = blocks("model_ideal.txt")
    raised = replace(original, comp_offset_shdn_rise_v=1e-3)
    assert model.trip(raised, "shdn", "rise") > model.trip(original, "shdn", "rise") + 0.3


# BROKEN FIGURES

@pytest.mark.parametrize("name", ["model_missing.txt", "model_garbled.txt", "model_unlabelled.txt"])
def test_broken_figures_raise(name):
    with pytest.raises(model.ModelError):
        blocks(name)


def test_repeated_figure_raises():
    with pytest.raises(model.ModelError):
        model.read_figures(["gamma = 0.9", "gamma = 0.91"])


def test_figure_that_is_not_finite_raises():
    with pytest.raises(model.ModelError):
        model.read_figures(["gamma = nan"])


def test_log_lines_without_figures_are_passed_over():
    figures = model.read_figures(["Doing analysis at TEMP = 27", "gamma = 0.9"], strict=False)
    assert figures == {"gamma": 0.9}


def test_no_crossing_raises():
    with pytest.raises(model.ModelError):
        model.trip(replace(blocks("model_ideal.txt"), k_ptat=1.0), "shdn", "rise")


# RESISTOR TC

KIT_BODY = model.BodyCoefficients(-1.47e-3, 2.7e-6, "kit", 60)


def test_resistor_tc_vanishes_at_its_nominal_temperature():
    assert model.resistance_ratio(model.TC_NOMINAL_C, KIT_BODY) == pytest.approx(1.0)


def test_resistance_ratio_by_hand():
    # at 125 C the body is 1 - 0.147 + 0.027 of its value at 25 C, and the heads' 0.25 %
    # share nearly keeps the ratio
    assert model.resistance_ratio(125.0, KIT_BODY) == pytest.approx(0.88, abs=0.001)
    assert model.resistance_ratio(-40.0, KIT_BODY) == pytest.approx(1 + 0.09555 + 0.0114075, abs=0.001)


def test_resistor_tc_raises_the_hot_trips():
    # R falls when hot, the core current and VBE3 rise, and the taps with them
    shifts = model.tc_shifts(blocks("model_ideal.txt"), KIT_BODY)
    assert 0.8 < shifts["shdn", "rise"] < 1.4
    assert shifts["warn", "rise"] < shifts["shdn", "rise"]
    doubled = model.tc_shifts(blocks("model_ideal.txt"), replace(KIT_BODY, tc1=2 * KIT_BODY.tc1))
    assert doubled["shdn", "rise"] > 1.5 * shifts["shdn", "rise"]


def test_kit_body_line_gives_the_coefficients_the_model_uses():
    # fails when PDK_ROOT, the card or its body line is missing
    body = model.kit_body_coefficients()
    assert body.tc1 == -1.47e-3
    assert body.tc2 == 2.7e-6
    assert "sky130_fd_pr__res_xhigh_po.model.spice" in body.path
    line = pathlib.Path(body.path).read_text().splitlines()[body.line - 1]
    assert line.split()[0] == "rbody"
    assert " = " not in body.describe()


def test_card_body_line_is_read_past_the_model_line():
    body = model.body_coefficients(CASES / "res_card_known.spice")
    assert (body.tc1, body.tc2) == (-1.21e-3, 3.1e-6)
    lines = (CASES / "res_card_known.spice").read_text().splitlines()
    assert lines[body.line - 1].startswith("rbody t1 t2")


@pytest.mark.parametrize("name, words", [
    ("res_card_no_body.spice", "no element line"),
    ("res_card_no_tc2.spice", "lacks tc2"),
    ("res_card_expression.spice", "not a plain number"),
    ("absent.spice", "cannot read"),
])
def test_broken_cards_raise(name, words):
    with pytest.raises(model.ModelError, match=words):
        model.body_coefficients(CASES / name)


def test_missing_kit_raises(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(model.ModelError, match="PDK_ROOT"):
        model.kit_body_coefficients()
    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    with pytest.raises(model.ModelError, match="cannot read"):
        model.kit_body_coefficients()


# NOISE AND CHATTER

def test_input_noise_of_a_flat_spectrum():
    frequency = [0.0, 500.0, 1000.0]
    simulated, total = model.input_noise(frequency, [1e-6] * 3, [1e-7] * 3, 1e6, 27.0)
    assert simulated == pytest.approx(math.sqrt(1e-12 * 1000 / 100))
    added = 4 * 1.380649e-23 * 300.15 * 1e6 * 1000
    assert total == pytest.approx(math.sqrt(1e-12 * 1000 / 100 + added))


def test_noise_spectrum_with_a_zero_raises():
    with pytest.raises(model.ModelError):
        model.input_noise([1.0, 2.0], [1e-6, 0.0], [1e-7, 1e-7], 1e6, 27.0)


def test_chatter_chance_one_sigma():
    assert model.chatter_log10(1e-3, 1e-3) == pytest.approx(math.log10(0.158655), abs=1e-4)


def test_chatter_chance_far_tail_is_continuous():
    near = model.chatter_log10(37.0, 1.0)
    far = model.chatter_log10(39.0, 1.0)
    assert far < near < -290
    assert model.chatter_log10(38.0, 1.0) == pytest.approx((near + far) / 2, abs=1.0)


# MISMATCH SPREAD

def test_spread_of_one_input_is_its_sensitivity_times_its_spread():
    base = blocks("model_full.txt")
    offsets = [0.0004, 0.0005, 0.0006]
    samples = [replace(base, comp_offset_shdn_rise_v=offset) for offset in offsets]
    figures = model.read_figures(model_spread.report(samples))
    sensitivity = model.sensitivities(base)["comp_offset_shdn_rise_v"]
    assert figures["model_shutdown_rise_predicted_sigma_c"] == pytest.approx(abs(sensitivity) * 1e-4, abs=1e-3)
    assert figures["model_shutdown_rise_sample_sigma_c"] == pytest.approx(abs(sensitivity) * 1e-4, abs=1e-3)


def test_spread_with_a_missing_sample_raises(tmp_path):
    run = tmp_path / "spec" / "model" / "tt_sample_10001"
    run.mkdir(parents=True)
    (run / "command.log").write_text((CASES / "model_full.txt").read_text())
    with pytest.raises(model.ModelError):
        model_spread.sample_figures(tmp_path, 2)
