import math
import os
import sys
from dataclasses import dataclass

from notis.logcheck import missing_nodes

RANGE_C = (40.0, 150.0)
RANGE_TOLERANCE_C = 0.01
RESOLUTION_C = 0.1
RAIL_FRACTION = 0.1
VREF_TOLERANCE = 1e-3
POWERUP_TOLERANCE = 0.02
BALANCE_TOLERANCE_V = 1e-3
TAP_TOLERANCE_V = 1e-3

FLAGS = ("shdn", "warn")
DIRECTIONS = ("rise", "fall")


class TripError(ValueError):
    pass


@dataclass(frozen=True)
class Step:
    flag: str
    direction: str
    temp: float
    vdd: float
    out_start: float
    out_end: float
    vref_start: float
    vref_settled: float
    ref_start: float
    tap: float
    vref_powerup: float
    va_minus_vb: float

    def level(self, volts):
        """1 or 0 for a flag within RAIL_FRACTION of a rail, else None."""
        if volts >= (1 - RAIL_FRACTION) * self.vdd:
            return 1
        if volts <= RAIL_FRACTION * self.vdd:
            return 0
        return None

    def changed(self):
        """True when the flag left the state the step was started in."""
        where = f"{self.flag} {self.direction} at {self.temp:g} C"
        wanted = 0 if self.direction == "rise" else 1
        if self.level(self.out_start) != wanted:
            raise TripError(f"{where}: flag starts at {self.out_start:g} V, not in state {wanted}")
        end = self.level(self.out_end)
        if end is None:
            raise TripError(f"{where}: flag ends at {self.out_end:g} V, within 10 % of neither rail")
        if not 0 < self.tap < self.vref_settled < self.vdd:
            raise TripError(f"{where}: false operating point, tap {self.tap:g} V, VREF {self.vref_settled:g} V")
        if abs(self.vref_settled - self.vref_powerup) > POWERUP_TOLERANCE * self.vref_powerup:
            raise TripError(f"{where}: false operating point, VREF {self.vref_settled:g} V against {self.vref_powerup:g} V after a power-up")
        if abs(self.va_minus_vb) >= BALANCE_TOLERANCE_V:
            raise TripError(f"{where}: false operating point, VA - VB = {self.va_minus_vb:g} V")
        if abs(self.vref_start - self.vref_settled) > VREF_TOLERANCE * self.vref_settled:
            raise TripError(f"{where}: VREF starts at {self.vref_start:g} V, settled {self.vref_settled:g} V")
        if abs(self.ref_start - self.tap) > TAP_TOLERANCE_V:
            raise TripError(f"{where}: REF starts at {self.ref_start:g} V, tap at {self.tap:g} V")
        return end != wanted


def parse(lines):
    """Step records grouped by (flag, direction, vdd), and the set of closed searches.

    The bench prints one record a transient and one closing record a search:

        step FLAG DIR TEMP VDD OUT_START OUT_END VREF_START VREF_SETTLED REF_START TAP VREF_POWERUP VA_MINUS_VB
        search FLAG DIR VDD done

    FLAG is shdn or warn. DIR is rise (started low, on the upper tap) or fall
    (started high, on the lower tap). Voltages are in V and TEMP in C.
    VREF_POWERUP is the reference settled by a power-up transient at the same
    corner and sample. A line starting with 'unsettled' marks a step with no
    plausible operating point and fails the whole log. Other lines are the
    simulator's own and are passed over.
    """
    steps = {}
    closed = set()
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0] not in ("step", "search", "unsettled"):
            continue
        if words[0] == "unsettled":
            raise TripError(f"line {number}: step with no plausible operating point: {line.strip()!r}")
        try:
            if words[0] == "step":
                if len(words) != 13:
                    raise ValueError("expected 13 fields")
                flag, direction = words[1], words[2]
                values = [float(word) for word in words[3:]]
                if not all(math.isfinite(value) for value in values):
                    raise ValueError("value not finite")
                step = Step(flag, direction, *values)
                key = (flag, direction, round(step.vdd, 3))
            else:
                if len(words) != 5 or words[4] != "done":
                    raise ValueError("expected: search FLAG DIR VDD done")
                flag, direction = words[1], words[2]
                key = (flag, direction, round(float(words[3]), 3))
        except ValueError as error:
            raise TripError(f"line {number}: {error}: {line.strip()!r}") from None
        if flag not in FLAGS or direction not in DIRECTIONS:
            raise TripError(f"line {number}: unknown flag or direction: {line.strip()!r}")
        if words[0] == "step":
            steps.setdefault(key, []).append(step)
        else:
            closed.add(key)
    return steps, closed


def trip(steps):
    """Trip temperature of one search, from its steps in any order."""
    if not steps:
        raise TripError("search has no steps")
    flag, direction = steps[0].flag, steps[0].direction
    where = f"{flag} {direction}"
    temps = [step.temp for step in steps]
    if min(temps) > RANGE_C[0] + RANGE_TOLERANCE_C or max(temps) < RANGE_C[1] - RANGE_TOLERANCE_C:
        raise TripError(f"{where}: steps span {min(temps):g} to {max(temps):g} C, not the range ends")

    # a rise search trips on the hot side, a fall search on the cold side
    hot_side = {}
    for step in steps:
        result = step.changed() == (direction == "rise")
        if hot_side.setdefault(step.temp, result) != result:
            raise TripError(f"{where}: two results at {step.temp:g} C")
    if hot_side[min(temps)] == hot_side[max(temps)]:
        raise TripError(f"{where}: both range ends give the same result")
    if hot_side[min(temps)]:
        raise TripError(f"{where}: range ends give the opposite results to a {direction} trip")
    hot = [temp for temp, result in hot_side.items() if result]
    cold = [temp for temp, result in hot_side.items() if not result]
    low, high = max(cold), min(hot)
    if low >= high:
        raise TripError(f"{where}: results are not monotonic in temperature ({low:g} C against {high:g} C)")
    if high - low > RESOLUTION_C:
        raise TripError(f"{where}: bracket {low:g} to {high:g} C is wider than {RESOLUTION_C} C")
    return (low + high) / 2


def search(steps, closed, flag, direction, vdd=None):
    keys = [key for key in steps if key[:2] == (flag, direction) and (vdd is None or key[2] == round(vdd, 3))]
    if len(keys) != 1:
        raise TripError(f"{flag} {direction}: expected one search, found {len(keys)}")
    if keys[0] not in closed:
        raise TripError(f"{flag} {direction} at {keys[0][2]} V: search not closed (truncated)")
    return trip(steps[keys[0]])


def trip_figures(lines):
    steps, closed = parse(lines)
    shutdown_rise = search(steps, closed, "shdn", "rise")
    shutdown_fall = search(steps, closed, "shdn", "fall")
    warning_rise = search(steps, closed, "warn", "rise")
    warning_fall = search(steps, closed, "warn", "fall")
    return {
        "shutdown_rise_c": shutdown_rise,
        "shutdown_hyst_c": shutdown_rise - shutdown_fall,
        "warning_rise_c": warning_rise,
        "warning_hyst_c": warning_rise - warning_fall,
    }


def supply_figures(lines, low_vdd=1.62, high_vdd=1.98):
    steps, closed = parse(lines)
    at_low = search(steps, closed, "shdn", "rise", low_vdd)
    at_high = search(steps, closed, "shdn", "rise", high_vdd)
    return {"shutdown_shift_c": abs(at_high - at_low)}, (at_low, at_high)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2) or argv[0] not in ("trip", "supply"):
        print("usage: python3 -m notis.trips trip|supply [LOG]", file=sys.stderr)
        return 2
    path = argv[1] if len(argv) == 2 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(path) as log:
            lines = log.readlines()
        missing = missing_nodes(lines)
        if missing:
            raise TripError(f"the log names a missing node: {missing[0]}")
        if argv[0] == "trip":
            figures = trip_figures(lines)
        else:
            figures, (at_low, at_high) = supply_figures(lines)
            print(f"shutdown trip {at_low:.3f} C at 1.62 V, {at_high:.3f} C at 1.98 V")
    except (OSError, TripError) as error:
        print(f"trips: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
