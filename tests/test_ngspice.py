import pathlib

from notis import ngspice

HIERARCHICAL = """* The cells of bench top
.subckt notis VDD VSS WARN SHDN VALID TRIM0 TRIM1 TRIM2 TRIM3
xbgr VDD VSS pg va vb vref vptat ibop notis_bgr
xshdn VDD VSS vptat tsh tsl SHDN pg VALID notis_comp
.ends
"""

FLAT = """* notis, extracted by Magic
.subckt notis VDD VSS WARN SHDN VALID TRIM0 TRIM1 TRIM2 TRIM3
X0 xopamp_mirror va xopamp_tail VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=8
X1 xladder_fine3 xladder_fine2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=6
.ends
"""


def written(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_hierarchical_netlist_is_not_flat(tmp_path):
    assert not ngspice.flat_macro(written(tmp_path, "cells.spice", HIERARCHICAL))


def test_extracted_macro_is_flat(tmp_path):
    assert ngspice.flat_macro(written(tmp_path, "cells.spice", FLAT))


def test_netlist_without_the_macro_is_not_flat(tmp_path):
    leaf = ".subckt notis_comp VDD VSS IN REFH REFL OUT BIASP VALID\nX0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"
    assert not ngspice.flat_macro(written(tmp_path, "cells.spice", leaf))


def test_paths_through_leaves_take_the_flat_names():
    text = "\n".join([
        ".ic v(xdut.xshdn.state)={ic_shdn} v(xdut.vref)=0",
        "let pin = v(xdut.xbgr.{$node})",
        "let outside = (v(xdut.{$node}) gt top)",
        ".save v(xload_warn.x1.n) v(XDUT.XOPAMP.FIRST)",
    ])
    assert ngspice.flat_paths(text).split("\n") == [
        ".ic v(xdut.xshdn_state)={ic_shdn} v(xdut.vref)=0",
        "let pin = v(xdut.xbgr_{$node})",
        "let outside = (v(xdut.{$node}) gt top)",
        ".save v(xload_warn.x1.n) v(XDUT.XOPAMP_FIRST)",
    ]


def test_bench_files_are_read_in_and_other_includes_kept(tmp_path):
    (tmp_path / "benches").mkdir()
    written(tmp_path / "benches", "outer.inc", ".include benches/inner.inc\n.include circuits/notis.spice\nVdd vdd 0 1.8\n")
    written(tmp_path / "benches", "inner.inc", ".save v(xdut.xbgr.e2)\n")
    text = ngspice.inlined(".include benches/outer.inc\nop\n", pathlib.Path(tmp_path))
    assert text.split("\n") == [".save v(xdut.xbgr.e2)", "", ".include circuits/notis.spice", "Vdd vdd 0 1.8", "", "op", ""]
