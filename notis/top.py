import math
import subprocess
import sys
from pathlib import Path

from notis import ngspice

STATE_CELSIUS = 92.5
DIP_CELSIUS = 112
DIP_VOLTS = 0.5
# The supply's lowest point, then levels that must stay above 0.9 VDD
DIP_RECORDS = ("supply_lowest", "valid_before", "valid_end", "shdn_end", "driver_off_lowest", "power_down_lowest")
PIN_NODES = ("vref", "pg", "va", "vb", "vptat", "ibop", "e2", "e3", "fine20", "base_fine", "first", "mirror", "pbias", "tail")


class FunctionError(ValueError):
    pass


def number(words, line):
    try:
        value = float(words[-1])
    except ValueError:
        raise FunctionError(f"not a number: {line.strip()!r}") from None
    if not math.isfinite(value):
        raise FunctionError(f"not finite: {line.strip()!r}")
    return value


def result(lines):
    """The single 'result R' record of a run, 1 or 0."""
    found = [number(line.split(), line) for line in lines if line.split()[:1] == ["result"]]
    if len(found) != 1:
        raise FunctionError(f"expected one result record, found {len(found)}")
    if found[0] not in (0.0, 1.0):
        raise FunctionError(f"result {found[0]:g} is neither 0 nor 1")
    return int(found[0])


def reference(lines):
    found = [number(line.split(), line) for line in lines if line.split()[:1] == ["reference"]]
    if len(found) != 1:
        raise FunctionError(f"expected one reference record, found {len(found)}")
    return found[0]


def operating_point(lines):
    """Temperature, settled VREF, taps and pinned core nodes from the guard run."""
    point = {"pin": {}, "tap": {}}
    for line in lines:
        words = line.split()
        if words[:2] == ["guard", "failed"]:
            raise FunctionError(f"no plausible operating point: {line.strip()}")
        if words[:1] in (["celsius"], ["settled"]) and len(words) == 2:
            point[words[0]] = number(words, line)
        elif words[:1] in (["pin"], ["tap"]) and len(words) == 3:
            point[words[0]][words[1]] = number(words, line)
    missing = [name for name in ("celsius", "settled") if name not in point]
    missing += [f"pin {node}" for node in PIN_NODES if node not in point["pin"]]
    missing += [f"tap {node}" for node in ("tsl", "twh") if node not in point["tap"]]
    if missing:
        raise FunctionError(f"guard run lacks {', '.join(missing)}")
    return point


def dip(lines, vdd):
    """What went wrong in the supply-dip run, from its 'dip NAME VALUE' records; empty if nothing."""
    found = {}
    for line in lines:
        words = line.split()
        if words[:1] != ["dip"] or len(words) < 2 or words[1] not in DIP_RECORDS:
            continue
        if len(words) != 3:
            raise FunctionError(f"garbled record: {line.strip()!r}")
        if words[1] in found:
            raise FunctionError(f"two {words[1]} records")
        found[words[1]] = number(words, line)
    missing = [name for name in DIP_RECORDS if name not in found]
    if missing:
        raise FunctionError(f"dip run lacks {', '.join(missing)}")

    wrong = []
    if abs(found["supply_lowest"] - DIP_VOLTS) > 0.02:
        wrong.append(f"supply_lowest {found['supply_lowest']:g} V, not {DIP_VOLTS:g} V")
    wrong += [f"{name} {found[name]:g} V" for name in DIP_RECORDS[1:] if not found[name] > 0.9 * vdd]
    return wrong


def logic_model(folder):
    """notis_ctrl compiled for d_cosim in the run's own folder."""
    root = Path(__file__).resolve().parent.parent
    model = Path(folder) / "notis_ctrl_cosim.vvp"
    sources = [root / "tb" / "notis_ctrl_cosim.sv", root / "rtl" / "notis_ctrl.sv"]
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-s", "notis_ctrl_cosim", "-o", str(model)] + [str(path) for path in sources],
        capture_output=True,
        text=True,
    )
    if compiled.returncode != 0:
        raise ngspice.SimulationError(f"iverilog failed: {compiled.stderr.strip()}")
    return f'.model notis_ctrl_logic d_cosim simulation="ivlng" sim_args=["{model}"]'


def main():
    try:
        corner = ngspice.environment()
        vdd = float(corner["vdd"])
        model = logic_model(corner["dir"])
        circuit = ".include benches/top.inc"
        logic = f".include benches/top_logic.inc\n{model}"

        # POWER-UP COLD AND HOT
        cold = ngspice.run("powerup_cold", f"{circuit}\n{logic}\n.csparam powerup_celsius=-40\n.include benches/top_powerup.inc")
        hot = ngspice.run("powerup_hot", f"{circuit}\n{logic}\n.csparam powerup_celsius=125\n.include benches/top_powerup.inc")
        vref_powerup = reference(hot)

        # STATE-STARTED RUN FROM A GUARDED OPERATING POINT
        writes = f".param supply_start={vdd} new0=1 new1=1 new2=1 write_start=20u write_end=120u"
        guard = ngspice.run(
            "state_guard",
            f"{circuit}\n{writes}\n.csparam state_celsius={STATE_CELSIUS}\n.csparam vref_powerup={vref_powerup}\n"
            ".include benches/top_guard.inc",
        )
        point = operating_point(guard)
        pins = " ".join(f"pin_{node}={value}" for node, value in point["pin"].items())
        held = (
            f".param ic_shdn={vdd} ic_shdn_b=0 ic_shdn_ref={point['tap']['tsl']} "
            f"ic_warn=0 ic_warn_b={vdd} ic_warn_ref={point['tap']['twh']}"
        )
        state = ngspice.run(
            "state_started",
            f"{circuit}\n{logic}\n{writes}\n{held}\n.param {pins}\n"
            f".csparam state_celsius={point['celsius']}\n.csparam vref_settled={point['settled']}\n"
            ".include benches/top_state.inc",
        )

        # SUPPLY DIP WITH THE DIE HOT
        dipped = ngspice.run(
            "dip_hot",
            f"{circuit}\n{logic}\n.csparam dip_celsius={DIP_CELSIUS}\n.csparam dip_volts={DIP_VOLTS}\n"
            ".include benches/top_dip.inc",
        )
        dip_wrong = dip(dipped, vdd)
        results = {
            "power-up at -40 C": result(cold),
            "power-up at 125 C": result(hot),
            "state-started": result(state),
            f"dip to {DIP_VOLTS:g} V at {DIP_CELSIUS} C": int(not dip_wrong),
        }
    except (ngspice.SimulationError, FunctionError, KeyError, ValueError) as error:
        print(f"top: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name}: {'right' if value else 'wrong'}")
    for wrong in dip_wrong:
        print(f"dip: {wrong}")
    print(f"function_ok = {min(results.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
