import os
import re
import subprocess
from pathlib import Path

import pytest

from notis import views

ROOT = Path(__file__).resolve().parent.parent
SUBCKT_TEXT = (ROOT / "circuits" / "notis.spice").read_text()
DATASHEET_TEXT = (ROOT / "doc" / "datasheet.md").read_text()


def module_ports(text):
    """(direction, name) of each port of a Verilog module header written one port a line."""
    header = text[text.index("module notis ("):text.index(");")]
    return re.findall(r"^\s*(inout|input|output)\s+(\w+),?$", header, re.MULTILINE)


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("views")
    views.write(folder)
    return folder


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_bench")
    run = subprocess.run([str(ROOT / "tb" / "run_model.sh")], cwd=ROOT, capture_output=True, text=True,
                         env={**os.environ, "SIGNOFF_DIR": str(folder)})
    assert run.returncode == 0, run.stderr
    return (folder / "model.log").read_text()


# BLACK BOX

def test_blackbox_ports_follow_the_subcircuit(written):
    subckt_line = next(line for line in SUBCKT_TEXT.splitlines() if line.startswith(".subckt notis "))
    ports = module_ports((written / "notis.v").read_text())
    assert [name for _, name in ports] == subckt_line.split()[2:]
    assert dict((name, direction) for direction, name in ports) == {
        "VDD": "inout", "VSS": "inout", "WARN": "output", "SHDN": "output", "VALID": "output",
        "TRIM0": "input", "TRIM1": "input", "TRIM2": "input", "TRIM3": "input"}


def test_model_has_the_blackbox_ports(written):
    assert module_ports((written / "notis_model.v").read_text()) == module_ports((written / "notis.v").read_text())


def test_views_read_in_verilator(written):
    for name, options in (("notis_model.v", ["--timing"]), ("notis.v", ["-Wno-UNDRIVEN", "-Wno-UNUSEDSIGNAL"])):
        run = subprocess.run(["verilator", "--lint-only", "-Wall", "-Wno-DECLFILENAME", *options, name],
                             cwd=written, capture_output=True, text=True)
        assert run.returncode == 0, run.stderr


# MODEL AGAINST THE DATASHEET

def test_model_trips_match_the_datasheet(bench):
    step = float(re.search(r"temperature step ([0-9.]+) C", bench).group(1))
    found = views.bench_figures(bench.splitlines())
    datasheet = views.model_figures(DATASHEET_TEXT)
    for name in views.TRIPS:
        assert found[name] == pytest.approx(datasheet[name], abs=step), name
    assert found["shutdown_trim_step_c"] == pytest.approx(datasheet["trim_step_c"], abs=step)


def test_model_fails_safe(bench):
    found = views.bench_figures(bench.splitlines())
    assert found["failsafe_failures"] == 0
    assert found["valid_release_us"] == pytest.approx(views.model_figures(DATASHEET_TEXT)["valid_hold_us"], abs=0.1)


# SOURCES

def test_subckt_ports_follow_continuation_lines():
    assert views.subckt_ports(".subckt notis VDD VSS\n+ WARN SHDN\n* body\n.ends\n") == ["VDD", "VSS", "WARN", "SHDN"]


def test_subckt_ports_rejects_missing_and_repeated_lines():
    with pytest.raises(views.ViewError):
        views.subckt_ports("* nothing\n")
    with pytest.raises(views.ViewError):
        views.subckt_ports(".subckt notis VDD VSS\n.ends\n.subckt notis VDD VSS\n")


def test_datasheet_figures():
    figures = views.model_figures(DATASHEET_TEXT)
    assert figures["shutdown_fall_c"] == pytest.approx(figures["shutdown_rise_c"] - figures["shutdown_hysteresis_c"])
    assert figures["warning_fall_c"] == pytest.approx(figures["warning_rise_c"] - figures["warning_hysteresis_c"])
    assert figures["supply_min_v"] == 1.62


def test_datasheet_row_missing_or_repeated_fails():
    row = next(line for line in DATASHEET_TEXT.splitlines() if line.startswith("| Warning hysteresis | |"))
    with pytest.raises(views.ViewError, match="Warning hysteresis"):
        views.model_figures(DATASHEET_TEXT.replace(row + "\n", ""))
    with pytest.raises(views.ViewError, match="Warning hysteresis"):
        views.model_figures(DATASHEET_TEXT.replace(row, row + "\n" + row))


def test_datasheet_wrong_unit_or_number_fails():
    row = next(line for line in DATASHEET_TEXT.splitlines() if line.startswith("| VALID release |"))
    with pytest.raises(views.ViewError, match="not us"):
        views.model_figures(DATASHEET_TEXT.replace(row, row.replace("| us |", "| ms |")))
    cells = row.split("|")
    cells[4] = " about 30 "
    with pytest.raises(views.ViewError, match="not a number"):
        views.model_figures(DATASHEET_TEXT.replace(row, "|".join(cells)))


def test_pin_table_must_match_the_subcircuit():
    with pytest.raises(views.ViewError, match="differ"):
        views.ports(SUBCKT_TEXT.replace(" VALID TRIM0", " TRIM0", 1), DATASHEET_TEXT)


# BENCH FIGURES

FIGURES = [f"{name} = 1.0" for name in views.BENCH_FIGURES if name != "failsafe_failures"] + ["failsafe_failures = 0"]


def test_bench_figures_read():
    assert views.bench_figures(["model bench: temperature step 0.010 C"] + FIGURES)["failsafe_failures"] == 0


@pytest.mark.parametrize("lines, message", [
    (FIGURES[1:], "lacks"),
    (FIGURES + FIGURES[:1], "twice"),
    (FIGURES + ["trip_c = 1.0"], "unknown"),
    (FIGURES[:-1] + ["failsafe_failures = 0.5"], "count"),
    (FIGURES[1:] + [FIGURES[0].replace("1.0", "nan")], "finite"),
])
def test_bench_figures_rejected(lines, message):
    with pytest.raises(views.ViewError, match=message):
        views.bench_figures(lines)
