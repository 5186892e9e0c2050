#!/usr/bin/env python3
"""gm/ID tables for sg13_lv_nmos and sg13_lv_pmos from ngspice sweeps."""

import argparse
import csv
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
CORNERS = {
    "typical": ("mos_tt", 27.0),
    "slow_cold": ("mos_ss", -20.0),
    "fast_cold": ("mos_ff", -20.0),
}
LENGTHS_UM = [0.13, 0.2, 0.3, 0.5, 1.0, 2.0]
WIDTH_UM = 10.0
VDS = 0.6
PARAMS = ["gm", "ids", "gds", "cgg", "vth"]
COLUMNS = ["l_um", "vgs", "id_a", "gm_id", "id_w", "gm_ro", "ft_ghz", "cgg_ff_um", "vth"]


def kit_models():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    models = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (models / "models" / "cornerMOSlv.lib").is_file():
        sys.exit(f"gmid: no SG13G2 models under {models}; set PDK_ROOT")
    return models


def deck(device, corner, length):
    lib, temp = CORNERS[corner]
    models = kit_models() / "models"
    sign = -1.0 if device == "pmos" else 1.0
    inst = f"@n.xm1.n{DEVICES[device]}"
    saves = " ".join(f"{inst}[{p}]" for p in PARAMS)
    return f"""gm/ID sweep {device} {corner} L={length}u
.lib {models}/cornerMOSlv.lib {lib}
.temp {temp}
vg g 0 0
vd d 0 {sign * VDS}
xm1 d g 0 0 {DEVICES[device]} w={WIDTH_UM}u l={length}u ng=1
.control
set num_threads=1
save {saves}
dc vg 0 {sign * 1.2} {sign * 0.005}
wrdata sweep.txt {saves}
.endc
.end
"""


def run_sweep(device, corner, length, workdir):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        sys.exit("gmid: ngspice is not on PATH")
    spiceinit = kit_models() / "osdi"
    (workdir / ".spiceinit").write_text(
        "".join(f"osdi {spiceinit / name}\n" for name in ("psp103.osdi",))
    )
    (workdir / "sweep.sp").write_text(deck(device, corner, length))
    result = subprocess.run(
        [ngspice, "-b", "sweep.sp"], cwd=workdir, capture_output=True, text=True
    )
    data_file = workdir / "sweep.txt"
    if result.returncode != 0 or not data_file.is_file():
        sys.exit(f"gmid: ngspice failed for {device} {corner} L={length}u:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    raw = np.loadtxt(data_file)
    if raw.ndim != 2 or raw.shape[1] != 2 * len(PARAMS):
        sys.exit(f"gmid: unexpected sweep output shape {raw.shape} for {device} {corner}")
    vgs = np.abs(raw[:, 0])
    values = {p: np.abs(raw[:, 2 * k + 1]) for k, p in enumerate(PARAMS)}
    return vgs, values


def table_rows(device, corner, length, workdir):
    vgs, v = run_sweep(device, corner, length, workdir)
    rows = []
    for k in range(len(vgs)):
        if v["ids"][k] < 1e-12 or v["gds"][k] <= 0:
            continue
        rows.append({
            "l_um": length,
            "vgs": vgs[k],
            "id_a": v["ids"][k],
            "gm_id": v["gm"][k] / v["ids"][k],
            "id_w": v["ids"][k] / WIDTH_UM,
            "gm_ro": v["gm"][k] / v["gds"][k],
            "ft_ghz": v["gm"][k] / (2 * np.pi * v["cgg"][k]) / 1e9,
            "cgg_ff_um": v["cgg"][k] * 1e15 / WIDTH_UM,
            "vth": v["vth"][k],
        })
    return rows


def build(out_dir, devices, corners):
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    with tempfile.TemporaryDirectory(prefix="gmid_") as tmp:
        workdir = Path(tmp)
        for device in devices:
            for corner in corners:
                rows = []
                for length in LENGTHS_UM:
                    print(f"gmid: sweeping {device} {corner} L={length} um", flush=True)
                    rows += table_rows(device, corner, length, workdir)
                path = out_dir / f"{device}_{corner}.csv"
                with path.open("w", newline="") as handle:
                    writer = csv.DictWriter(handle, fieldnames=COLUMNS)
                    writer.writeheader()
                    for row in rows:
                        writer.writerow({c: f"{row[c]:.6g}" for c in COLUMNS})
                written.append(path)
    return written


def load(device, corner, table_dir=ROOT / "build" / "gmid"):
    path = Path(table_dir) / f"{device}_{corner}.csv"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run tools/gmid.py first")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path} holds no rows")
    return {c: np.array([float(r[c]) for r in rows]) for c in COLUMNS}


def lookup(device, corner, length, gm_id, table_dir=ROOT / "build" / "gmid"):
    """Interpolate every column at one gm/ID on the strong-inversion side of the curve."""
    table = load(device, corner, table_dir)
    pick = np.isclose(table["l_um"], length)
    if not pick.any():
        raise ValueError(f"no sweep at L = {length} um; lengths are {LENGTHS_UM}")
    column = {c: table[c][pick] for c in COLUMNS}
    order = np.argsort(column["gm_id"])
    x = column["gm_id"][order]
    if not x[0] <= gm_id <= x[-1]:
        raise ValueError(f"gm/ID {gm_id} is outside {x[0]:.2f} to {x[-1]:.2f} for {device} L={length} um")
    return {c: float(np.interp(gm_id, x, column[c][order])) for c in COLUMNS}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "gmid")
    parser.add_argument("--device", choices=sorted(DEVICES), action="append")
    parser.add_argument("--corner", choices=sorted(CORNERS), action="append")
    parser.add_argument("--show", nargs=3, metavar=("DEVICE", "L_UM", "GM_ID"),
                        help="print the table at one point for every corner")
    args = parser.parse_args()

    if args.show:
        device, length, gm_id = args.show[0], float(args.show[1]), float(args.show[2])
        for corner in args.corner or sorted(CORNERS):
            point = lookup(device, corner, length, gm_id, args.out)
            text = "  ".join(f"{c}={point[c]:.4g}" for c in COLUMNS[1:])
            print(f"{device} {corner} L={length}: {text}")
        return

    for path in build(args.out, args.device or sorted(DEVICES), args.corner or sorted(CORNERS)):
        print(f"gmid: wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")


if __name__ == "__main__":
    main()
