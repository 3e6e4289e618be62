import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SUBCKT = ROOT / "circuits" / "notis.spice"
DATASHEET = ROOT / "doc" / "datasheet.md"

DIRECTIONS = {"Supply": "inout", "Ground": "inout", "Output": "output", "Input": "input", "Input, static": "input"}

# Row of the electrical characteristics behind each model figure, as parameter, conditions and unit
ROWS = {
    "shutdown_rise_c": ("Shutdown trip, rising", "Untrimmed", "C"),
    "shutdown_hysteresis_c": ("Shutdown hysteresis", "", "C"),
    "warning_rise_c": ("Warning trip, rising", "Untrimmed", "C"),
    "warning_hysteresis_c": ("Warning hysteresis", "", "C"),
    "trim_step_c": ("Shutdown trip step", "One trim code, tt", "C"),
    "valid_hold_us": ("VALID release", "Same ramp", "us"),
}

# Model bench figures, and the datasheet figure that each is compared with
TRIPS = ("shutdown_rise_c", "shutdown_fall_c", "warning_rise_c", "warning_fall_c")
BENCH_FIGURES = TRIPS + ("shutdown_trim_step_c", "valid_release_us", "valid_fall_v", "failsafe_failures")
ERRORS = {
    "shutdown_rise_c": "shutdown_rise_c",
    "shutdown_fall_c": "shutdown_fall_c",
    "warning_rise_c": "warning_rise_c",
    "warning_fall_c": "warning_fall_c",
    "shutdown_trim_step_c": "trim_step_c",
    "valid_release_us": "valid_hold_us",
    "valid_fall_v": "supply_min_v",
}


class ViewError(ValueError):
    pass


# SOURCES

def subckt_ports(text, name="notis"):
    """Port names of the '.subckt NAME' line, in order."""
    lines = re.sub(r"\n\s*\+", " ", text).splitlines()
    found = [line.split()[2:] for line in lines if line.split()[:2] == [".subckt", name]]
    if len(found) != 1:
        raise ViewError(f"expected one '.subckt {name}' line, found {len(found)}")
    if not found[0]:
        raise ViewError(f".subckt {name} has no ports")
    return found[0]


def tables(text):
    """Every Markdown table of a document, as lists of cell rows, header first."""
    found = []
    rows = []
    for line in text.splitlines() + [""]:
        stripped = line.strip()
        if stripped.startswith("|") and stripped.endswith("|"):
            cells = [cell.strip() for cell in stripped[1:-1].split("|")]
            if not all(re.fullmatch(r":?-+:?", cell) for cell in cells):
                rows.append(cells)
        elif rows:
            found.append(rows)
            rows = []
    return found


def table(text, header):
    """The one table whose header row begins with the given cells."""
    found = [rows for rows in tables(text) if rows[0][:len(header)] == list(header)]
    if len(found) != 1:
        raise ViewError(f"expected one table headed {' | '.join(header)}, found {len(found)}")
    return found[0]


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ViewError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ViewError(f"{where}: not finite: {text!r}")
    return value


def pin_directions(text):
    """Verilog direction of each pin of the datasheet's pin table."""
    directions = {}
    for cells in table(text, ("Pin", "Direction"))[1:]:
        pin, kind = cells[0], cells[1]
        if kind not in DIRECTIONS:
            raise ViewError(f"pin {pin}: unknown direction {kind!r}")
        if pin in directions:
            raise ViewError(f"pin {pin} listed twice")
        directions[pin] = DIRECTIONS[kind]
    return directions


def supply_min_v(text):
    """Bottom of VDD's range in the pin table."""
    rows = [cells for cells in table(text, ("Pin", "Direction"))[1:] if cells[0] == "VDD"]
    match = re.fullmatch(r"([0-9.]+) V to ([0-9.]+) V", rows[0][2]) if len(rows) == 1 else None
    if not match:
        raise ViewError("the pin table lacks one VDD row reading 'MIN V to MAX V'")
    return number(match.group(1), "VDD range")


def model_figures(text):
    """The model's figures, from the typ column of the electrical characteristics."""
    rows = table(text, ("Parameter", "Conditions", "Min", "Typ", "Max", "Unit"))
    figures = {}
    for name, (parameter, conditions, unit) in ROWS.items():
        found = [cells for cells in rows[1:] if cells[:2] == [parameter, conditions]]
        if len(found) != 1:
            raise ViewError(f"expected one row '{parameter}' under '{conditions}', found {len(found)}")
        if found[0][5] != unit:
            raise ViewError(f"row '{parameter}' is in {found[0][5]!r}, not {unit}")
        figures[name] = number(found[0][3], f"typ of '{parameter}'")
    figures["shutdown_fall_c"] = figures["shutdown_rise_c"] - figures["shutdown_hysteresis_c"]
    figures["warning_fall_c"] = figures["warning_rise_c"] - figures["warning_hysteresis_c"]
    figures["supply_min_v"] = supply_min_v(text)
    return figures


def ports(subckt_text, datasheet_text):
    """(name, direction) of each port, in the order of the subcircuit."""
    names = subckt_ports(subckt_text)
    directions = pin_directions(datasheet_text)
    if sorted(names) != sorted(directions):
        raise ViewError(f"subcircuit ports {' '.join(names)} differ from the pin table's {' '.join(directions)}")
    return [(name, directions[name]) for name in names]


# VIEWS

def port_list(port_pairs):
    width = max(len(direction) for _, direction in port_pairs)
    lines = [f"  {direction:<{width}} {name}" for name, direction in port_pairs]
    return ",\n".join(lines)


def blackbox(port_pairs):
    return f"""// Black box of the NOTIS over-temperature monitor macro, written by notis/views.py from its subcircuit.
(* blackbox *)
module notis (
{port_list(port_pairs)}
);
endmodule
"""


def model(port_pairs, figures):
    trims = [name for name, _ in port_pairs if re.fullmatch(r"TRIM[0-9]+", name)]
    if trims != [f"TRIM{bit}" for bit in range(4)]:
        raise ViewError(f"expected ports TRIM0 to TRIM3, found {' '.join(trims) or 'none'}")
    missing = {"WARN", "SHDN", "VALID"} - {name for name, _ in port_pairs}
    if missing:
        raise ViewError(f"ports lack {' '.join(sorted(missing))}")
    for name, value in figures.items():
        if value <= 0:
            raise ViewError(f"figure {name} is {value:g}, not positive")
    return MODEL.format(ports=port_list(port_pairs), **figures)


MODEL = """\
// Behavioural model of the NOTIS over-temperature monitor macro, written by notis/views.py.
// The trips, the hysteresis, the trim step and VALID's hold are the typ column of the NOTIS
// datasheet's Electrical characteristics table, and the supply threshold is the bottom of the
// VDD range in its Pins table.
`timescale 1ns/1ps

module notis (
{ports}
);

  // DATASHEET FIGURES
  parameter real SHUTDOWN_RISE_C       = {shutdown_rise_c!r};  // code 0000
  parameter real SHUTDOWN_HYSTERESIS_C = {shutdown_hysteresis_c!r};
  parameter real WARNING_RISE_C        = {warning_rise_c!r};
  parameter real WARNING_HYSTERESIS_C  = {warning_hysteresis_c!r};
  parameter real TRIM_STEP_C           = {trim_step_c!r};  // shutdown trip a code
  parameter real SUPPLY_GOOD_V         = {supply_min_v!r};
  parameter real VALID_HOLD_US         = {valid_hold_us!r};

  // CONDITIONS
  // Set hierarchically from the testbench. The defaults power the macro up at time 0.
  real die_temperature_c = 27.0;
  real supply_v = 1.8;

  reg      started = 1'b0;
  reg      supply_good;
  reg      valid;
  reg      warning;            // comparator decisions
  reg      shutdown;
  realtime release_ns;
  real     shutdown_rise_c;
  reg signed [3:0] code;      // TRIM3..TRIM0, two's complement
  event    hold_end;

  // The declarations' values raise no event, so the first evaluation is forced after time 0's processes start.
  initial #0 started = 1'b1;

  always @(supply_v or die_temperature_c or TRIM0 or TRIM1 or TRIM2 or TRIM3 or hold_end or started) begin : evaluate

    // SUPPLY AND HOLD
    // A release is judged by time, so the wake-up of an older hold cut by a dip releases nothing.
    if (supply_v >= SUPPLY_GOOD_V) begin
      if (supply_good !== 1'b1) begin
        release_ns = $realtime + VALID_HOLD_US * 1000.0;
        fork
          #(VALID_HOLD_US * 1000.0) -> hold_end;
        join_none
      end
      supply_good = 1'b1;
    end else begin
      supply_good = 1'b0;
    end
    valid = supply_good && $realtime >= release_ns - 0.0005;  // within half the precision

    // FLAGS
    // Decisions restart asserted whenever the supply is lost, so a power-up inside a band leaves the flag high.
    code = {{TRIM3, TRIM2, TRIM1, TRIM0}};
    shutdown_rise_c = SHUTDOWN_RISE_C + code * TRIM_STEP_C;
    if (!supply_good) begin
      warning = 1'b1;
      shutdown = 1'b1;
    end else begin
      if (die_temperature_c > WARNING_RISE_C)
        warning = 1'b1;
      else if (die_temperature_c < WARNING_RISE_C - WARNING_HYSTERESIS_C)
        warning = 1'b0;
      // A trim pin at x or z leaves the shutdown flag unknown, as a floating pin would.
      if ((^code) === 1'bx)
        shutdown = 1'bx;
      else if (die_temperature_c > shutdown_rise_c)
        shutdown = 1'b1;
      else if (die_temperature_c < shutdown_rise_c - SHUTDOWN_HYSTERESIS_C)
        shutdown = 1'b0;
    end
  end

  // OUTPUTS
  wire powered = supply_v > 0.0;

  assign VALID = powered & valid;
  assign WARN  = powered & (warning | ~valid);
  assign SHDN  = powered & (shutdown | ~valid);

endmodule
"""


# BENCH FIGURES

def bench_figures(lines):
    """The model bench's figures, each printed once as 'name = number'."""
    found = {}
    for line in lines:
        match = re.fullmatch(r"([a-z_0-9]+) = (\S+)", line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name not in BENCH_FIGURES:
            raise ViewError(f"unknown figure {name}")
        if name in found:
            raise ViewError(f"figure {name} printed twice")
        found[name] = number(value, name)
        if name.endswith("failures") and (found[name] < 0 or found[name] != int(found[name])):
            raise ViewError(f"{name} is not a count: {value}")
    missing = [name for name in BENCH_FIGURES if name not in found]
    if missing:
        raise ViewError(f"bench lacks {', '.join(missing)}")
    return found


def errors(found, figures):
    """Magnitude of each bench figure's difference from the datasheet's."""
    return {f"{name[:name.rindex('_')]}_error{name[name.rindex('_'):]}": abs(found[name] - figures[source])
            for name, source in ERRORS.items()}


# COMMANDS

def write(folder):
    port_pairs = ports(SUBCKT.read_text(), DATASHEET.read_text())
    figures = model_figures(DATASHEET.read_text())
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "notis.v").write_text(blackbox(port_pairs))
    (folder / "notis_model.v").write_text(model(port_pairs, figures))


def report(log):
    found = bench_figures(log.read_text().splitlines())
    figures = model_figures(DATASHEET.read_text())
    for name in BENCH_FIGURES:
        print(f"{name} = {found[name]:.0f}" if name.endswith("failures") else f"{name} = {found[name]:.4f}")
    for name, value in errors(found, figures).items():
        print(f"{name} = {value:.4f}")


def main(argv):
    if len(argv) != 2 or argv[0] not in ("write", "report"):
        print("usage: python3 -m notis.views write FOLDER | report BENCH_LOG", file=sys.stderr)
        return 2
    try:
        if argv[0] == "write":
            write(Path(argv[1]))
        else:
            report(Path(argv[1]))
    except (ViewError, OSError) as error:
        print(f"views: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
