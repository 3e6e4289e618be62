import math
import os
import sys
from dataclasses import dataclass, field

from notis.logcheck import missing_nodes

RANGE_C = (40.0, 150.0)
RANGE_TOLERANCE_C = 0.01
POINT_RESOLUTION_C = 0.05
BRACKET_HALF_C = 3.0
RESOLUTION_C = 0.05
MAX_TRANSIENTS = 9
CROSSING_TOLERANCE_C = 0.002
RAIL_FRACTION = 0.1
VREF_TOLERANCE = 1e-3
POWERUP_TOLERANCE = 0.02
BALANCE_TOLERANCE_V = 1e-3
TAP_TOLERANCE_V = 1e-3

FLAGS = ("shdn", "warn")
DIRECTIONS = ("rise", "fall")


class TripError(ValueError):
    pass


def check_guard(where, tap, vref_settled, vref_powerup, va_minus_vb, vdd):
    if not 0 < tap < vref_settled < vdd:
        raise TripError(f"{where}: false operating point, tap {tap:g} V, VREF {vref_settled:g} V")
    if abs(vref_settled - vref_powerup) > POWERUP_TOLERANCE * vref_powerup:
        raise TripError(f"{where}: false operating point, VREF {vref_settled:g} V against {vref_powerup:g} V after a power-up")
    if abs(va_minus_vb) >= BALANCE_TOLERANCE_V:
        raise TripError(f"{where}: false operating point, VA - VB = {va_minus_vb:g} V")


@dataclass(frozen=True)
class Point:
    flag: str
    direction: str
    temp: float
    vdd: float
    vptat: float
    tap: float
    vref_settled: float
    vref_powerup: float
    va_minus_vb: float

    def above(self):
        """True when VPTAT lies above the searched tap at this operating point."""
        where = f"{self.flag} {self.direction} operating point at {self.temp:g} C"
        check_guard(where, self.tap, self.vref_settled, self.vref_powerup, self.va_minus_vb, self.vdd)
        if not 0 < self.vptat < self.vdd:
            raise TripError(f"{where}: false operating point, VPTAT {self.vptat:g} V")
        return self.vptat > self.tap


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
        check_guard(where, self.tap, self.vref_settled, self.vref_powerup, self.va_minus_vb, self.vdd)
        if abs(self.vref_start - self.vref_settled) > VREF_TOLERANCE * self.vref_settled:
            raise TripError(f"{where}: VREF starts at {self.vref_start:g} V, settled {self.vref_settled:g} V")
        if abs(self.ref_start - self.tap) > TAP_TOLERANCE_V:
            raise TripError(f"{where}: REF starts at {self.ref_start:g} V, tap at {self.tap:g} V")
        return end != wanted


@dataclass
class Search:
    """Records of one search: operating points, the crossing, transients and the closing counts."""

    flag: str
    direction: str
    vdd: float
    points: list = field(default_factory=list)
    crossings: list = field(default_factory=list)
    steps: list = field(default_factory=list)
    counts: tuple = None  # transients, reruns, operating points


def parse(lines):
    """Searches keyed by (flag, direction, vdd), from the bench's records.

    A search prints, in this order, one record for each guarded operating point over
    the whole range, the crossing of VPTAT and the tap that they give, one record for
    each transient, and a closing record:

        point FLAG DIR TEMP VDD VPTAT TAP VREF_SETTLED VREF_POWERUP VA_MINUS_VB
        crossing FLAG DIR VDD TEMP
        step FLAG DIR TEMP VDD OUT_START OUT_END VREF_START VREF_SETTLED REF_START TAP VREF_POWERUP VA_MINUS_VB
        search FLAG DIR VDD done: N transients plus N reruns and N operating points

    FLAG is shdn or warn. DIR is rise (started low, on the upper tap) or fall
    (started high, on the lower tap). Voltages are in V and TEMP in C.
    VREF_POWERUP is the reference settled by a power-up transient at the same
    corner and sample. A line starting with 'unsettled' marks a point with no
    plausible operating point and fails the whole log. Other lines are the
    simulator's own and are passed over.
    """
    searches = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0] not in ("point", "crossing", "step", "search", "unsettled"):
            continue
        if words[0] == "unsettled":
            raise TripError(f"line {number}: step with no plausible operating point: {line.strip()!r}")
        try:
            if len(words) < 4:
                raise ValueError("too few fields")
            flag, direction = words[1], words[2]
            if words[0] == "point":
                if len(words) != 10:
                    raise ValueError("expected 10 fields")
                record = Point(flag, direction, *finite(words[3:]))
                vdd = record.vdd
            elif words[0] == "crossing":
                if len(words) != 5:
                    raise ValueError("expected: crossing FLAG DIR VDD TEMP")
                vdd, record = finite(words[3:])
            elif words[0] == "step":
                if len(words) != 13:
                    raise ValueError("expected 13 fields")
                record = Step(flag, direction, *finite(words[3:]))
                vdd = record.vdd
            else:
                shape = ["done:", None, "transients", "plus", None, "reruns", "and", None, "operating", "points"]
                if len(words) != 14 or any(want and word != want for want, word in zip(shape, words[4:])):
                    raise ValueError("expected: search FLAG DIR VDD done: N transients plus N reruns and N operating points")
                vdd = finite(words[3:4])[0]
                record = tuple(int(words[index]) for index in (5, 8, 11))
        except (ValueError, TypeError) as error:
            raise TripError(f"line {number}: {error}: {line.strip()!r}") from None
        if flag not in FLAGS or direction not in DIRECTIONS:
            raise TripError(f"line {number}: unknown flag or direction: {line.strip()!r}")
        key = (flag, direction, round(vdd, 3))
        found = searches.setdefault(key, Search(flag, direction, vdd))
        if words[0] == "point":
            found.points.append(record)
        elif words[0] == "crossing":
            found.crossings.append(record)
        elif words[0] == "step":
            found.steps.append(record)
        else:
            if found.counts is not None:
                raise TripError(f"line {number}: {flag} {direction} closed twice")
            found.counts = record
    return searches


def finite(words):
    values = [float(word) for word in words]
    if not all(math.isfinite(value) for value in values):
        raise ValueError("value not finite")
    return values


def bracket(where, results, low_end, high_end, resolution, what):
    """The two closest temperatures on either side, from {temp: hot_side} of a bisection."""
    temps = sorted(results)
    if abs(temps[0] - low_end) > RANGE_TOLERANCE_C or abs(temps[-1] - high_end) > RANGE_TOLERANCE_C:
        raise TripError(f"{where}: {what} span {temps[0]:g} to {temps[-1]:g} C, not the ends {low_end:g} and {high_end:g} C")
    if results[temps[0]] == results[temps[-1]]:
        return None
    if results[temps[0]]:
        raise TripError(f"{where}: {what} at the ends give the opposite results to its trip")
    low = max(temp for temp, hot in results.items() if not hot)
    high = min(temp for temp, hot in results.items() if hot)
    if low >= high:
        raise TripError(f"{where}: {what} are not monotonic in temperature ({low:g} C against {high:g} C)")
    if high - low > resolution:
        raise TripError(f"{where}: {what} leave a bracket {low:g} to {high:g} C, wider than {resolution} C")
    return low, high


def sides(where, records, outcome):
    results = {}
    for record in records:
        result = outcome(record)
        if results.setdefault(record.temp, result) != result:
            raise TripError(f"{where}: two results at {record.temp:g} C")
    return results


def crossing(search):
    """Where VPTAT crosses the searched tap, from the search's operating points."""
    where = f"{search.flag} {search.direction}"
    if not search.points:
        raise TripError(f"{where}: search has no operating points")
    results = sides(where, search.points, Point.above)
    found = bracket(where, results, *RANGE_C, POINT_RESOLUTION_C, "operating points")
    if found is None:
        raise TripError(f"{where}: VPTAT does not cross the tap between {RANGE_C[0]:g} and {RANGE_C[1]:g} C")
    middle = sum(found) / 2
    if len(search.crossings) != 1:
        raise TripError(f"{where}: expected one crossing record, found {len(search.crossings)}")
    if abs(search.crossings[0] - middle) > CROSSING_TOLERANCE_C:
        raise TripError(f"{where}: bench's crossing {search.crossings[0]:g} C, operating points give {middle:g} C")
    return middle


def trip(search):
    """Trip temperature of one search, from its records in any order."""
    where = f"{search.flag} {search.direction}"
    centre = crossing(search)
    if not search.steps:
        raise TripError(f"{where}: search has no transients")
    if len(search.steps) > MAX_TRANSIENTS:
        raise TripError(f"{where}: {len(search.steps)} transients, more than {MAX_TRANSIENTS}")

    # a rise search trips on the hot side, a fall search on the cold side
    results = sides(where, search.steps, lambda step: step.changed() == (search.direction == "rise"))
    low_end, high_end = centre - BRACKET_HALF_C, centre + BRACKET_HALF_C
    found = bracket(where, results, low_end, high_end, RESOLUTION_C, "transients")
    if found is None:
        raise TripError(f"{where}: both bracket ends give the same result, so the trip lies outside "
                        f"{low_end:g} to {high_end:g} C about the operating points' crossing at {centre:g} C")

    if search.counts is not None:
        transients, _, operating_points = search.counts
        if transients != len(search.steps):
            raise TripError(f"{where}: log counts {transients} transients, records hold {len(search.steps)}")
        if operating_points < len(search.points) + len(search.steps):
            raise TripError(f"{where}: log counts {operating_points} operating points, records need "
                            f"{len(search.points) + len(search.steps)}")
    return sum(found) / 2


def search(searches, flag, direction, vdd=None):
    keys = [key for key in searches if key[:2] == (flag, direction) and (vdd is None or key[2] == round(vdd, 3))]
    if len(keys) != 1:
        raise TripError(f"{flag} {direction}: expected one search, found {len(keys)}")
    found = searches[keys[0]]
    if found.counts is None:
        raise TripError(f"{flag} {direction} at {keys[0][2]} V: search not closed (truncated)")
    return trip(found)


def summary(found):
    transients, reruns, operating_points = found.counts
    return (f"{found.flag} {found.direction} at {found.vdd:g} V: {transients} transients, {reruns} reruns, "
            f"{operating_points} operating points")


def trip_figures(lines):
    searches = parse(lines)
    shutdown_rise = search(searches, "shdn", "rise")
    shutdown_fall = search(searches, "shdn", "fall")
    warning_rise = search(searches, "warn", "rise")
    warning_fall = search(searches, "warn", "fall")
    return {
        "shutdown_rise_c": shutdown_rise,
        "shutdown_hyst_c": shutdown_rise - shutdown_fall,
        "warning_rise_c": warning_rise,
        "warning_hyst_c": warning_rise - warning_fall,
    }


def shutdown_figures(lines):
    return {"shutdown_rise_c": search(parse(lines), "shdn", "rise")}


def supply_figures(lines, low_vdd=1.62, high_vdd=1.98):
    searches = parse(lines)
    at_low = search(searches, "shdn", "rise", low_vdd)
    at_high = search(searches, "shdn", "rise", high_vdd)
    return {"shutdown_shift_c": abs(at_high - at_low)}, (at_low, at_high)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2) or argv[0] not in ("trip", "shutdown", "supply"):
        print("usage: python3 -m notis.trips trip|shutdown|supply [LOG]", file=sys.stderr)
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
        elif argv[0] == "shutdown":
            figures = shutdown_figures(lines)
        else:
            figures, (at_low, at_high) = supply_figures(lines)
            print(f"shutdown trip {at_low:.3f} C at 1.62 V, {at_high:.3f} C at 1.98 V")
        for found in parse(lines).values():
            print(summary(found))
    except (OSError, TripError) as error:
        print(f"trips: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
