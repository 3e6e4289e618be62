import argparse
import sys
from pathlib import Path

import numpy

from notis import model, ngspice, trips

ROOT = Path(__file__).resolve().parent.parent
CORE_TEMPERATURES = (60.0, 16.25, 5)  # first, step, count: both flags' trips lie inside
CORE_NAMES = ("temp_c", "vdd_v", "va_v", "vb_v", "vref_v", "vptat_v", "e2_v", "e3_v", "pg_v",
              "tsh_v", "tsl_v", "twh_v", "twl_v", "vref_powerup_v")
COMP_NAMES = ("temp_c", "tap_v", "crossing_v", "out_v", "stage1_v")
UNIT_NAMES = ("filter_ohm", "core_unit_ohm", "short_unit_ohm")
# Residual of the VREF fit above which the fitted equation no longer stands for the bench.
VREF_FIT_LIMIT_V = 50e-6


def records(lines, marker, names):
    """Records printed between 'MARKER begin' and 'MARKER end', each as a dict."""
    found = []
    current = None
    for line in lines:
        text = line.strip()
        if text.startswith("unsettled"):
            raise model.ModelError(f"bench gave no plausible point: {text}")
        if text == f"{marker} begin":
            current = []
        elif text == f"{marker} end":
            if current is None:
                raise model.ModelError(f"'{marker} end' without its begin")
            figures = model.read_figures(current)
            missing = [name for name in names if name not in figures]
            if missing:
                raise model.ModelError(f"{marker} record lacks {', '.join(missing)}")
            found.append(figures)
            current = None
        elif current is not None:
            current.append(text)
    if current is not None:
        raise model.ModelError(f"'{marker} begin' without its end (truncated log)")
    return found


def column(rows, name):
    return numpy.array([row[name] for row in rows])


# CORE

def run_core():
    first, step, count = CORE_TEMPERATURES
    params = f".csparam temp_first={first}\n.csparam temp_step={step}\n.csparam temp_count={count}\n"
    lines = ngspice.run("model_core", params + (ROOT / "benches/model_core.inc").read_text())
    rows = records(lines, "core", CORE_NAMES)
    if len(rows) != count:
        raise model.ModelError(f"core bench gave {len(rows)} records, not {count}")
    return rows


def core_figures(rows):
    """The core's and ladder's block figures, fitted over the core bench's temperatures."""
    delta = column(rows, "temp_c") - model.REFERENCE_C
    va, vb, e2, e3, vref = (column(rows, name) for name in ("va_v", "vb_v", "e2_v", "e3_v", "vref_v"))
    across = vb - e2

    ideal_slope = model.BOLTZMANN / model.CHARGE * model.LN8
    slope, dvbe = numpy.polyfit(delta, va - e2, 1)
    offset_slope, offset = numpy.polyfit(delta, vb - va, 1)
    k_slope, k_ptat = numpy.polyfit(delta, column(rows, "vptat_v") / across, 1)
    curvature, vbe3_slope, vbe3 = numpy.polyfit(delta, e3, 2)

    # VREF = gamma e3 + gamma L (VB - E2), fitted for gamma and gamma L
    (gamma, gamma_l), *_ = numpy.linalg.lstsq(numpy.column_stack([e3, across]), vref, rcond=None)
    residual = numpy.max(numpy.abs(gamma * e3 + gamma_l * across - vref))
    if residual > VREF_FIT_LIMIT_V:
        raise model.ModelError(f"VREF misses gamma [VBE3 + L (dVBE + Vos)] by {residual * 1e6:.1f} uV")

    figures = {
        "dvbe_v": dvbe,
        "dvbe_scale": slope / ideal_slope,
        "opamp_offset_v": offset,
        "opamp_offset_slope_v_per_c": offset_slope,
        "k_ptat": k_ptat,
        "k_ptat_slope_per_c": k_slope,
        "vbe3_v": vbe3,
        "vbe3_slope_v_per_c": vbe3_slope,
        "vbe3_curvature_v_per_c2": curvature,
        "gamma": gamma,
        "loop_l": gamma_l / gamma,
    }
    for name, units in model.TAP_UNITS.items():
        ratio = numpy.mean(column(rows, f"{name}_v") / vref)
        figures[f"ratio_error_{name}"] = ratio / (units / model.LADDER_UNITS) - 1
    return figures, residual


def at(rows, name, celsius):
    return float(numpy.interp(celsius, column(rows, "temp_c"), column(rows, name)))


# COMPARATORS

def run_comparators(rows, blocks, folder):
    """Offsets at each edge's own tap, and noise spectra, at the trips of the model without them."""
    params = []
    for (flag, edge), name in model.EDGES.items():
        case = f"{flag}_{edge}"
        celsius = model.trip(blocks, flag, edge)
        params += [
            f".csparam temp_{case}={celsius:.4f}",
            f".csparam tap_{case}={model.tap(blocks, name, celsius):.9f}",
            f".csparam bias_{case}={at(rows, 'pg_v', celsius):.9f}",
            f".csparam supply_{case}={at(rows, 'vdd_v', celsius):.9f}",
        ]
    # a spectrum left by an earlier run in this folder must not stand in for a missing one
    for flag, edge in model.EDGES:
        (Path(folder) / f"noise_{flag}_{edge}.data").unlink(missing_ok=True)
    lines = ngspice.run("model_comp", "\n".join(params) + "\n" + (ROOT / "benches/model_comp.inc").read_text())
    units = records(lines, "units", UNIT_NAMES)
    if len(units) != 1:
        raise model.ModelError(f"comparator bench gave {len(units)} resistor records, not one")
    results = {}
    for flag, edge in model.EDGES:
        case = f"{flag}_{edge}"
        found = records(lines, f"comp {case}", COMP_NAMES)
        if len(found) != 1:
            raise model.ModelError(f"comparator bench gave {len(found)} records for {case}, not one")
        results[flag, edge] = found[0] | {"spectrum": read_spectrum(Path(folder) / f"noise_{case}.data")}
    return results, units[0]


def read_spectrum(path):
    """Frequency, density at the first stage and density referred to the input, from wrdata."""
    try:
        text = path.read_text()
    except OSError as error:
        raise model.ModelError(f"no noise spectrum: {error}") from None
    columns = ([], [], [])
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        try:
            if len(words) != 4 or float(words[0]) != float(words[2]):
                raise ValueError
            values = (float(words[0]), float(words[1]), float(words[3]))
        except ValueError:
            raise model.ModelError(f"{path}, line {number}: not a row of frequency and two densities") from None
        for target, value in zip(columns, values):
            target.append(value)
    return columns


# TRANSISTORS

def transistor_trip():
    """The whole circuit's rising shutdown trip, by the trip bench's bisection at this corner."""
    lines = ngspice.run("model_trip", ".csparam supply_search=2\n.include benches/trip_search.inc\n")
    searches = trips.parse(lines)
    for found in searches.values():
        if found.counts is not None:
            print(trips.summary(found))
    return trips.search(searches, "shdn", "rise")


# REPORT

def show(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m notis.model_bench")
    parser.add_argument("--no-trip", action="store_true", help="block benches and model only")
    args = parser.parse_args(argv)
    try:
        environment = ngspice.environment()
        print(f"model at corner {environment['corner']}, {environment['vdd']} V")

        rows = run_core()
        for row in rows:
            print(f"core at {row['temp_c']:.3f} C: VREF {row['vref_v']:.6f} V, VPTAT {row['vptat_v']:.6f} V, "
                  f"VA - VB {(row['va_v'] - row['vb_v']) * 1e6:.1f} uV, power-up VREF {row['vref_powerup_v']:.5f} V")
        figures, residual = core_figures(rows)
        unknown = {f"comp_offset_{flag}_{edge}_v": 0.0 for flag, edge in model.EDGES}
        comparators, units = run_comparators(rows, model.BlockFigures.from_figures(figures | unknown),
                                             environment["dir"])
        for (flag, edge), result in comparators.items():
            figures[f"comp_offset_{flag}_{edge}_v"] = result["crossing_v"] - result["tap_v"]
        blocks = model.BlockFigures.from_figures(figures)

        # BLOCK FIGURES
        for line in blocks.lines():
            print(line)
        show("vref_fit_residual_uv", residual * 1e6)
        show("vref_105c_v", model.vref(blocks, 105.0), 8)

        # TRIPS
        predicted = model.trips(blocks)
        body = model.kit_body_coefficients()
        print(body.describe())
        shifts = model.tc_shifts(blocks, body)
        for (flag, edge), value in predicted.items():
            word = "shutdown" if flag == "shdn" else "warning"
            show(f"model_{word}_{edge}_c", value)
            show(f"resistor_tc_shift_{word}_{edge}_c", shifts[flag, edge])
        show("model_shutdown_hyst_c", predicted["shdn", "rise"] - predicted["shdn", "fall"])
        show("model_warning_hyst_c", predicted["warn", "rise"] - predicted["warn", "fall"])
        show("model_shutdown_rise_with_tc_c", predicted["shdn", "rise"] + shifts["shdn", "rise"])
        for name, value in model.sensitivities(blocks).items():
            show(f"shutdown_sensitivity_{name}", value)

        # NOISE AND CHATTER
        print("noise: 4kTR of the comparator's input filter resistors, the PTAT string and the ladder behind "
              "each tap is added by hand, since the kit's res_xhigh_po is nearly silent in .noise")
        string_ohm = model.PTAT_STRING_UNITS * units["core_unit_ohm"]
        show("filter_resistor_ohm", units["filter_ohm"])
        show("ptat_string_ohm", string_ohm)
        for flag, word in (("shdn", "shutdown"), ("warn", "warning")):
            sigmas = []
            for edge in ("rise", "fall"):
                result = comparators[flag, edge]
                series = 2 * units["filter_ohm"] + string_ohm + model.tap_source_ohm(
                    model.EDGES[flag, edge], units["short_unit_ohm"])
                simulated, total = model.input_noise(*result["spectrum"], series, result["temp_c"])
                sigmas.append(total)
                show(f"{word}_{edge}_noise_simulated_uv", simulated * 1e6)
                show(f"{word}_{edge}_noise_uv", total * 1e6)
            # the band between the two edges' thresholds at the rising trip
            celsius = predicted[flag, "rise"]
            upper = model.tap(blocks, model.EDGES[flag, "rise"], celsius) + getattr(blocks, f"comp_offset_{flag}_rise_v")
            lower = model.tap(blocks, model.EDGES[flag, "fall"], celsius) + getattr(blocks, f"comp_offset_{flag}_fall_v")
            band = upper - lower
            show(f"{word}_band_mv", band * 1e3)
            show(f"{word}_chatter_log10", model.chatter_log10(band, max(sigmas)), 4)

        # AGAINST THE TRANSISTORS
        if not args.no_trip:
            transistors = transistor_trip()
            show("transistor_shutdown_rise_c", transistors)
            show("shutdown_error_c", abs(predicted["shdn", "rise"] - transistors), 4)
    except (model.ModelError, ngspice.SimulationError, trips.TripError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
