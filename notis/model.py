import math
import os
import re
from dataclasses import dataclass, fields, replace
from pathlib import Path

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
LN8 = math.log(8)
REFERENCE_C = 105.0  # the block figures are expanded about this temperature
SEARCH_C = (-60.0, 200.0)

# LADDER AT CODE 0000, IN SHORT UNITS FROM VSS
LADDER_UNITS = 244
TAP_UNITS = {"tsh": 136, "tsl": 134, "twh": 127, "twl": 125}
PTAT_STRING_UNITS = 9

# FLAG, EDGE AND THE TAP THAT THE COMPARATOR SELECTS ON IT
EDGES = {
    ("shdn", "rise"): "tsh",
    ("shdn", "fall"): "tsl",
    ("warn", "rise"): "twh",
    ("warn", "fall"): "twl",
}

# RESISTOR TEMPERATURE COEFFICIENT THAT NGSPICE DROPS
# The kit's res_xhigh_po body is a behavioural resistor, so ngspice ignores the TC1 and
# TC2 written on its own element line. The heads are plain resistors and keep theirs,
# so only the body's share of the core unit (w 5.73, l 60.9: 21.45 kOhm of body and two
# heads of 26.6 Ohm from the card's formulas) is added back. The coefficients are read
# from the body's element line in the kit's card at every corner. The card's
# `.model resbody` line carries another TC1 with a var_mult term, but no element
# references that model.
KIT_CARD = "sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_xhigh_po.model.spice"
KIT_SUBCIRCUIT = "sky130_fd_pr__res_xhigh_po"
BODY_ELEMENT = "rbody"
HEAD_TC1 = -4.3e-4
HEAD_TC2 = -1.3e-5
TC_NOMINAL_C = 25.0
CORE_UNIT_HEAD_SHARE = 53.1 / 21498.0


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class BlockFigures:
    """Figures of the blocks at one corner, as the block benches print them.

    Linear and quadratic terms are about REFERENCE_C. Voltages are in V, ratio errors
    are fractions of the design ratio, and the op-amp offset is VB - VA, so that the
    core current is I = (dVBE + Vos)/R1 with Vos = VB - VA.
    """

    dvbe_v: float
    dvbe_scale: float  # dVBE slope over (k/q) ln 8
    opamp_offset_v: float
    opamp_offset_slope_v_per_c: float
    k_ptat: float  # VPTAT / (VB - E2)
    k_ptat_slope_per_c: float
    vbe3_v: float
    vbe3_slope_v_per_c: float
    vbe3_curvature_v_per_c2: float
    gamma: float  # RL / (RL + R2), the ladder's load on R2
    loop_l: float  # m3 R2 / R1
    ratio_error_tsh: float
    ratio_error_tsl: float
    ratio_error_twh: float
    ratio_error_twl: float
    comp_offset_shdn_rise_v: float
    comp_offset_shdn_fall_v: float
    comp_offset_warn_rise_v: float
    comp_offset_warn_fall_v: float

    @classmethod
    def names(cls):
        return [field.name for field in fields(cls)]

    @classmethod
    def from_figures(cls, figures):
        missing = [name for name in cls.names() if name not in figures]
        if missing:
            raise ModelError(f"block figures missing: {', '.join(missing)}")
        return cls(**{name: figures[name] for name in cls.names()})

    def lines(self):
        return [f"{name} = {getattr(self, name):.10g}" for name in self.names()]


FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_figures(lines, strict=True):
    """Figures printed as 'name = number', in a dict.

    Blank lines and comments (starting with * or #) are passed over. A line of the form
    'name = value' whose value is not one finite number fails, and so does a name given
    twice. In strict mode every other line fails too; otherwise it is passed over, as
    the simulator's own lines in a log.
    """
    figures = {}
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith(("*", "#")):
            continue
        match = FIGURE.match(text)
        if not match:
            if strict:
                raise ModelError(f"line {number}: not 'name = number': {text!r}")
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ModelError(f"line {number}: not 'name = number': {text!r}")
        if match.group(1) in figures:
            raise ModelError(f"line {number}: {match.group(1)} given twice")
        figures[match.group(1)] = value
    return figures


# EQUATIONS

def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + KELVIN) / CHARGE


def dvbe(blocks, celsius):
    """(kT/q) ln 8 scaled by the simulated slope, through the simulated dVBE at REFERENCE_C."""
    slope = blocks.dvbe_scale * BOLTZMANN / CHARGE * LN8
    return blocks.dvbe_v + slope * (celsius - REFERENCE_C)


def loop_offset(blocks, celsius):
    return blocks.opamp_offset_v + blocks.opamp_offset_slope_v_per_c * (celsius - REFERENCE_C)


def across_r1(blocks, celsius):
    """I R1 = dVBE + Vos."""
    return dvbe(blocks, celsius) + loop_offset(blocks, celsius)


def vptat(blocks, celsius):
    k_ptat = blocks.k_ptat + blocks.k_ptat_slope_per_c * (celsius - REFERENCE_C)
    return k_ptat * across_r1(blocks, celsius)


@dataclass(frozen=True)
class BodyCoefficients:
    tc1: float  # 1/K
    tc2: float  # 1/K2
    path: str
    line: int  # of the body's element line

    def describe(self):
        return (f"resistor body TC1 {self.tc1:g}/K and TC2 {self.tc2:g}/K2, from the element line "
                f"{BODY_ELEMENT} of {KIT_SUBCIRCUIT} (line {self.line} of {self.path})")


def kit_card():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ModelError("PDK_ROOT is not set, so the kit's res_xhigh_po card cannot be read")
    return Path(root) / KIT_CARD


def body_coefficients(path):
    """TC1 and TC2 of the body's element line in the res_xhigh_po subcircuit of a card.

    The element line and its continuation lines ('+', with comment lines between them
    passed over) must give both coefficients as plain numbers.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read the kit's resistor card: {error}") from None
    inside = False
    start = None
    words = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        lowered = text.lower().split()
        if not lowered or text.startswith("*"):
            continue
        if lowered[:2] == [".subckt", KIT_SUBCIRCUIT]:
            inside = True
        elif lowered[0] == ".ends":
            if start is not None:
                break
            inside = False
        elif inside and start is None and lowered[0] == BODY_ELEMENT:
            start = number
            words = [text]
        elif start is not None:
            if not text.startswith("+"):
                break
            words.append(text[1:])
    if start is None:
        raise ModelError(f"{path}: no element line {BODY_ELEMENT} in subcircuit {KIT_SUBCIRCUIT}")
    found = {}
    for name, value in re.findall(r"\b(tc[12])\s*=\s*(\S+)", " ".join(words), re.IGNORECASE):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            raise ModelError(f"{path}, line {start}: the body's {name} is {value}, not a plain number") from None
    missing = [name for name in ("tc1", "tc2") if name not in found]
    if missing:
        raise ModelError(f"{path}, line {start}: the body's element line lacks {' and '.join(missing)}")
    return BodyCoefficients(found["tc1"], found["tc2"], str(path), start)


def kit_body_coefficients():
    return body_coefficients(kit_card())


def resistance_ratio(celsius, body):
    """The core unit's resistance with the body's TC over its resistance in ngspice."""
    delta = celsius - TC_NOMINAL_C
    resistance = 1 + body.tc1 * delta + body.tc2 * delta**2
    head = 1 + HEAD_TC1 * delta + HEAD_TC2 * delta**2
    share = CORE_UNIT_HEAD_SHARE
    return ((1 - share) * resistance + share * head) / ((1 - share) + share * head)


def vbe3(blocks, celsius, resistor_tc=None):
    """VBE of Q3. With the body's coefficients given as resistor_tc, every core current
    scales by 1/ratio, and VBE3 with it."""
    delta = celsius - REFERENCE_C
    value = blocks.vbe3_v + blocks.vbe3_slope_v_per_c * delta + blocks.vbe3_curvature_v_per_c2 * delta**2
    if resistor_tc is not None:
        value -= blocks.dvbe_scale * thermal_voltage(celsius) * math.log(resistance_ratio(celsius, resistor_tc))
    return value


def vref(blocks, celsius, resistor_tc=None):
    """VREF = gamma [VBE3 + L (dVBE + Vos)], with the ladder attached."""
    return blocks.gamma * (vbe3(blocks, celsius, resistor_tc) + blocks.loop_l * across_r1(blocks, celsius))


def tap(blocks, name, celsius, resistor_tc=None):
    ratio = TAP_UNITS[name] / LADDER_UNITS * (1 + getattr(blocks, f"ratio_error_{name}"))
    return ratio * vref(blocks, celsius, resistor_tc)


def margin(blocks, flag, edge, celsius, resistor_tc=None):
    """VPTAT less the tap and the comparator's offset; the flag trips where it crosses zero."""
    offset = getattr(blocks, f"comp_offset_{flag}_{edge}_v")
    return vptat(blocks, celsius) - tap(blocks, EDGES[flag, edge], celsius, resistor_tc) - offset


def trip(blocks, flag, edge, resistor_tc=None):
    """Temperature of one flag's trip on one edge, by bisection of margin() in temperature."""
    low, high = SEARCH_C
    at_low = margin(blocks, flag, edge, low, resistor_tc)
    at_high = margin(blocks, flag, edge, high, resistor_tc)
    if not (at_low < 0 < at_high):
        raise ModelError(
            f"{flag} {edge}: VPTAT does not cross its tap from below between {low:g} C and {high:g} C "
            f"(margin {at_low:.4g} V and {at_high:.4g} V)"
        )
    for _ in range(60):
        middle = (low + high) / 2
        if margin(blocks, flag, edge, middle, resistor_tc) < 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def trips(blocks):
    return {key: trip(blocks, *key) for key in EDGES}


def tc_shifts(blocks, body):
    """Trip shift from the resistor body's TC, which the transistors in ngspice lack too."""
    return {key: trip(blocks, *key, resistor_tc=body) - trip(blocks, *key) for key in EDGES}


# MISMATCH

# Step of each input for the central differences. The ratio error and comparator
# offset that bear on a trip are those of its own tap and edge.
SENSITIVITY_STEPS = {
    "dvbe_v": 1e-5,
    "dvbe_scale": 1e-4,
    "opamp_offset_v": 1e-5,
    "opamp_offset_slope_v_per_c": 1e-7,
    "k_ptat": 1e-4,
    "k_ptat_slope_per_c": 1e-6,
    "vbe3_v": 1e-5,
    "vbe3_slope_v_per_c": 1e-6,
    "vbe3_curvature_v_per_c2": 1e-8,
    "gamma": 1e-5,
    "loop_l": 1e-4,
    "ratio_error": 1e-5,
    "comp_offset": 1e-5,
}


def mismatch_inputs(flag, edge):
    own = {"ratio_error": f"ratio_error_{EDGES[flag, edge]}", "comp_offset": f"comp_offset_{flag}_{edge}_v"}
    return {own.get(name, name): step for name, step in SENSITIVITY_STEPS.items()}


def sensitivities(blocks, flag="shdn", edge="rise"):
    """dT/dx of one trip for each input x that bears on it, by central differences."""
    result = {}
    for name, step in mismatch_inputs(flag, edge).items():
        value = getattr(blocks, name)
        up = trip(replace(blocks, **{name: value + step}), flag, edge)
        down = trip(replace(blocks, **{name: value - step}), flag, edge)
        result[name] = (up - down) / (2 * step)
    return result


def predicted_sigma(blocks, spreads, flag="shdn", edge="rise"):
    """RSS of each input's sensitivity times its spread, with the inputs taken as independent."""
    terms = {name: sensitivity * spreads[name] for name, sensitivity in sensitivities(blocks, flag, edge).items()}
    return math.sqrt(sum(term**2 for term in terms.values())), terms


# NOISE AND CHATTER
# The kit's res_xhigh_po is nearly silent in .noise (its behavioural body makes none), so
# 4kTR of the resistors in series with the comparator's inputs is added by hand: the
# 9.1 MOhm filter resistor in each input, the PTAT string behind VPTAT and the ladder behind
# the tap. A noise voltage in series with either input sees the same gain as the input
# itself, so it is weighted by the gain that .noise gives (output over input density).

def integrate(x, y):
    return sum((x[i + 1] - x[i]) * (y[i + 1] + y[i]) / 2 for i in range(len(x) - 1))


def input_noise(frequency, output_density, input_density, series_ohm, celsius):
    """Input-referred rms noise in V: from .noise alone, and with 4kTR of series_ohm added.

    The densities are in V/rtHz, at the comparator's first stage and referred to its
    input. The integrated noise at the first stage is referred back by the gain at the
    lowest frequency.
    """
    if len(frequency) < 2 or not len(frequency) == len(output_density) == len(input_density):
        raise ModelError("noise spectrum has fewer than two points or columns of unequal length")
    if any(not (value > 0 and math.isfinite(value)) for value in list(output_density) + list(input_density)):
        raise ModelError("noise spectrum holds a density that is not positive and finite")
    gain_squared = [(out / inp) ** 2 for out, inp in zip(output_density, input_density)]
    simulated = integrate(frequency, [out**2 for out in output_density])
    added = 4 * BOLTZMANN * (celsius + KELVIN) * series_ohm * integrate(frequency, gain_squared)
    return math.sqrt(simulated / gain_squared[0]), math.sqrt((simulated + added) / gain_squared[0])


def chatter_log10(band_v, sigma_v):
    """log10 of the chance that the input noise alone crosses the hysteresis band once."""
    if sigma_v <= 0 or band_v <= 0:
        raise ModelError(f"hysteresis band {band_v:g} V against noise {sigma_v:g} V")
    x = band_v / sigma_v
    tail = 0.5 * math.erfc(x / math.sqrt(2))
    if tail > 0:
        return math.log10(tail)
    # Gaussian tail beyond the range of a double
    return (-x * x / 2 - math.log(x * math.sqrt(2 * math.pi))) / math.log(10)


def tap_source_ohm(name, short_unit_ohm):
    below = TAP_UNITS[name]
    return short_unit_ohm * below * (LADDER_UNITS - below) / LADDER_UNITS
