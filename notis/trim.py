import math
import sys

from notis import ngspice
from notis.trips import TripError, parse, search, summary

TARGET_C = 105.0
STEP_C = 1.39  # shutdown trip a code at tt, from the trips at -8, 0 and +7
CODE_HOLD_US = 100
CODES = tuple(range(7, -9, -1))
RAIL_FRACTION = 0.9


def kept_code(lines, vdd):
    """The first code, from +7 down, whose hold ends with SHDN high.

    The bench prints one record a code, in the order written, up to the first code
    at which SHDN rises, where its transient stops:

        trim code CODE SHDN VOLTS V TSH VOLTS V VPTAT VOLTS V

    and then 'trim kept code CODE at TEMP C'. The code is found again here from
    the records and must agree with the bench's own.
    """
    records = []
    kept_line = None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if words[:2] == ["trim", "unsettled"] or words[:3] == ["trim", "found", "no"]:
            raise TripError(f"line {number}: {line.strip()}")
        if words[:2] == ["trim", "code"]:
            try:
                if len(words) != 12 or words[3] != "SHDN" or words[6] != "TSH" or words[9] != "VPTAT":
                    raise ValueError("expected: trim code CODE SHDN V V TSH V V VPTAT V V")
                code = int(words[2])
                shdn = float(words[4])
                if not math.isfinite(shdn):
                    raise ValueError("level not finite")
            except ValueError as error:
                raise TripError(f"line {number}: {error}: {line.strip()!r}") from None
            records.append((code, shdn))
        elif words[:3] == ["trim", "kept", "code"]:
            kept_line = (number, words[3])
    codes = [code for code, _ in records]
    if not codes or codes != list(CODES[: len(codes)]):
        raise TripError(f"codes read {codes}, not +7 downwards in order")
    if records[0][1] > (1 - RAIL_FRACTION) * vdd:
        raise TripError(f"SHDN already at {records[0][1]:g} V at code +7: the search must start with SHDN low")
    found = None
    for code, shdn in records:
        if shdn > RAIL_FRACTION * vdd:
            found = code
            break
        if shdn > (1 - RAIL_FRACTION) * vdd:
            raise TripError(f"SHDN at {shdn:g} V at the end of code {code}, between the rails")
    if found is None:
        raise TripError(f"no code raises SHDN, records end at code {codes[-1]}")
    if codes[-1] != found:
        raise TripError(f"records go on past the first code with SHDN high ({found})")
    if kept_line is None:
        raise TripError("the bench printed no kept code")
    if kept_line[1] != str(found):
        raise TripError(f"line {kept_line[0]}: bench kept {kept_line[1]}, records give {found}")
    return found


def figures(lines, vdd):
    code = kept_code(lines, vdd)
    trimmed = search(parse(lines), "shdn", "rise")
    return code, trimmed, abs(trimmed - TARGET_C)


def main():
    try:
        corner = ngspice.environment()
        vdd = float(corner["vdd"])
        body = "\n".join(
            [
                ".csparam supply_search=2",
                ".param trim_armed=1",
                "Btrim_watch trim_watch 0 v = {trim_armed} * v(shdn)",
                ".save v(trim_watch)",
                f".csparam trim_celsius={TARGET_C + STEP_C / 2:.3f}",
                f".csparam code_hold_us={CODE_HOLD_US}",
                ".include benches/trim_search.inc",
                ".include benches/trip_search.inc",
            ]
        )
        lines = ngspice.run("trim", body)
        code, trimmed, error = figures(lines, vdd)
    except (ngspice.SimulationError, TripError, KeyError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    for found in parse(lines).values():
        print(summary(found))
    print(f"kept code {code:+d}, trimmed rising shutdown trip {trimmed:.3f} C")
    print(f"kept_code = {code}")
    print(f"trimmed_rise_c = {trimmed:.3f}")
    print(f"shutdown_error_c = {error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
