"""gm/ID tables of the SKY130 1.8 V MOS devices from ngspice DC sweeps."""

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

DEVICES = {
    "nfet_01v8": "sky130_fd_pr__nfet_01v8",
    "pfet_01v8": "sky130_fd_pr__pfet_01v8",
    "pfet_01v8_lvt": "sky130_fd_pr__pfet_01v8_lvt",
}
LENGTHS_UM = (1, 4, 8, 15, 20)
WIDTH_UM = 10.0
VDS_V = 0.9
TEMP_C = 27
MIN_POINTS = 20

MODEL_FILES = (
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "corners/tt.spice",
)
COLUMNS = ("vgs_v", "id_a", "gm_s", "gds_s", "vdsat_v")


def deck(model, length_um, pdk_root, data_file):
    """One sweep of |VGS| from 0 to 1.8 V at |VDS| = VDS_V, written by wrdata."""
    combined = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    sign = -1 if "pfet" in model else 1
    device = f"@m.xm1.m{model}"
    area, perimeter = WIDTH_UM * 0.29, 2 * (WIDTH_UM + 0.29)
    lines = [f"* gm/ID sweep of {model} at L = {length_um} um"]
    lines += [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1",
              ".param process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {combined / name}" for name in MODEL_FILES]
    lines += [
        f".temp {TEMP_C}",
        f"XM1 d g 0 0 {model} w={WIDTH_UM} l={length_um} ad={area} as={area} pd={perimeter} ps={perimeter}",
        f"VD d 0 {sign * VDS_V}",
        "VG g 0 0",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save g {device}[id] {device}[gm] {device}[gds] {device}[vdsat]",
        f"dc VG 0 {sign * 1.8} {sign * 0.01}",
        f"let vgs_v = {sign}*v(g)",
        f"let id_a = abs({device}[id])",
        f"let gm_s = {device}[gm]",
        f"let gds_s = {device}[gds]",
        f"let vdsat_v = abs({device}[vdsat])",
        f"wrdata {data_file} {' '.join(COLUMNS)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse_wrdata(text):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) < MIN_POINTS + 1:
        raise ValueError(f"wrdata output has {max(len(rows) - 1, 0)} rows, fewer than {MIN_POINTS}")
    names = rows[0]
    try:
        values = np.array([[float(x) for x in row] for row in rows[1:]])
    except ValueError as error:
        raise ValueError(f"non-numeric wrdata row: {error}") from None
    if values.ndim != 2 or values.shape[1] != len(names):
        raise ValueError("wrdata rows do not match the header")
    if not np.all(np.isfinite(values)):
        raise ValueError("wrdata output holds nan or inf")
    return {name: values[:, i] for i, name in enumerate(names)}


def table(columns, width_um):
    """gm/ID, ID/W, gm/gds and VDSAT against VGS, over the points that carry current.

    gm falls back to the numerical derivative of id where the sweep gives no gm column.
    """
    vgs = columns["vgs_v"]
    current = columns["id_a"]
    if np.any(np.diff(vgs) <= 0):
        raise ValueError("VGS is not increasing")
    gm = columns["gm_s"] if "gm_s" in columns else np.gradient(current, vgs, edge_order=2)
    keep = current > 1e-15
    if keep.sum() < MIN_POINTS:
        raise ValueError("too few points carry current")
    result = {
        "vgs_v": vgs[keep],
        "gm_id_per_v": gm[keep] / current[keep],
        "id_w_a_per_um": current[keep] / width_um,
    }
    if "gds_s" in columns:
        result["gm_gds"] = gm[keep] / columns["gds_s"][keep]
    if "vdsat_v" in columns:
        result["vdsat_v"] = columns["vdsat_v"][keep]
    return result


def write_csv(path, tables):
    """One CSV for a device, one block of rows for each length."""
    names = list(next(iter(tables.values())).keys())
    with open(path, "w") as handle:
        handle.write(",".join(["l_um"] + names) + "\n")
        for length_um, result in tables.items():
            for row in zip(*(result[name] for name in names)):
                handle.write(",".join([f"{length_um:g}"] + [f"{x:.6g}" for x in row]) + "\n")


def sweep(model, length_um, pdk_root, work):
    data_file = Path(work) / f"{model}_l{length_um}.data"
    deck_file = Path(work) / f"{model}_l{length_um}.sp"
    deck_file.write_text(deck(model, length_um, pdk_root, data_file))
    # The kit's cards need the HSPICE compatibility mode, which only an init file can set.
    (Path(work) / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", str(deck_file)], cwd=work,
                         capture_output=True, text=True)
    if run.returncode != 0 or not data_file.exists():
        sys.stderr.write(run.stdout[-2000:] + run.stderr[-2000:])
        raise RuntimeError(f"ngspice failed on {model} at L = {length_um} um")
    return parse_wrdata(data_file.read_text())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid", help="folder for the CSV tables")
    args = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        with tempfile.TemporaryDirectory() as work:
            for name, model in DEVICES.items():
                tables = {length: table(sweep(model, length, pdk_root, work), WIDTH_UM)
                          for length in LENGTHS_UM}
                write_csv(out / f"{name}.csv", tables)
                print(f"wrote {out / name}.csv")
    except (OSError, RuntimeError, ValueError) as error:
        sys.stderr.write(f"gmid: {error}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
