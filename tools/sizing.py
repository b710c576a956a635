#!/usr/bin/env python3
# ==============================================================================
# sizing.py  gm/ID, mirror-ratio and delay tables from ngspice
# ==============================================================================
"""Writes doc/tables/*.csv at the typical corner.

gmid.csv     gm/ID against drain current density for every device type used
mirror.csv   current of a W x L copy of a 0.42 x 4 um diode carrying 1.5 nA
delay.csv    starved-stage delay, t = C * (vdd / 2) / I, for the ring's loads
"""

import argparse
import csv
import os
import subprocess
import tempfile
from pathlib import Path

import numpy as np

LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"

DEVICES = {
    "nfet_01v8": ("n", 1.8),
    "nfet_01v8_lvt": ("n", 1.8),
    "pfet_01v8_hvt": ("p", 1.8),
    "nfet_g5v0d10v5": ("n", 3.3),
    "pfet_g5v0d10v5": ("p", 3.3),
}

# gm/ID sweep geometry, the longest channel that each block uses
GMID_SIZES = {
    "nfet_01v8": (1.0, 4.0),
    "nfet_01v8_lvt": (1.0, 2.0),
    "pfet_01v8_hvt": (0.42, 4.0),
    "nfet_g5v0d10v5": (0.42, 4.0),
    "pfet_g5v0d10v5": (0.42, 1.0),
}

MIRROR_COPIES = [(0.42, 4.0), (1.0, 4.0), (4.2, 4.0), (12.6, 4.0), (0.42, 2.0), (0.42, 1.0), (0.42, 0.5)]


def header(corner="tt", temp=27):
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return f"* sizing\n.lib {root}/{LIBRARY} {corner}\n.temp {temp}\n"


def ngspice(deck, folder):
    path = Path(folder) / "deck.sp"
    path.write_text(deck)
    (Path(folder) / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0 or "error" in done.stdout.lower().replace("reltol", ""):
        raise RuntimeError(f"ngspice failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return done.stdout


def read_columns(path):
    """wrdata writes (x, y) pairs for every vector; keep x once."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2:
        raise ValueError(f"{path} holds no sweep")
    return data[:, 0], data[:, 1::2]


def gm_over_id(vgs, current):
    """gm/ID in 1/V from a sweep of |ID| against |VGS|."""
    current = np.abs(np.asarray(current, dtype=float))
    if np.any(current <= 0):
        raise ValueError("a drain current of zero has no gm/ID")
    return np.gradient(np.log(current), np.asarray(vgs, dtype=float))


def gmid_table(folder):
    rows = []
    for name, (kind, vds) in DEVICES.items():
        width, length = GMID_SIZES[name]
        sign = 1 if kind == "n" else -1
        body = f"""
vd d 0 {sign * vds / 2}
vg g 0 0
xm d g 0 0 sky130_fd_pr__{name} w={width} l={length} nf=1 ad={width * 0.29} as={width * 0.29} pd={2 * (width + 0.29)} ps={2 * (width + 0.29)}
.control
dc vg {sign * 0.0} {sign * 1.2} {sign * 0.01}
wrdata sweep.txt -i(vd)
.endc
.end
"""
        ngspice(header() + body, folder)
        vgs, current = read_columns(Path(folder) / "sweep.txt")
        vgs, current = np.abs(vgs), np.abs(current[:, 0])
        ratio = gm_over_id(vgs, current)
        for level in np.arange(0.2, 1.21, 0.1):
            k = int(np.argmin(np.abs(vgs - level)))
            rows.append([name, width, length, f"{vgs[k]:.2f}", f"{current[k]:.4g}", f"{current[k] / width:.4g}", f"{ratio[k]:.2f}"])
    return ["device", "w_um", "l_um", "vgs_v", "id_a", "id_per_um_a", "gm_id_per_v"], rows


def mirror_table(folder):
    rows = []
    for name in ("pfet_01v8_hvt", "nfet_01v8"):
        kind = DEVICES[name][0]
        copies = "\n".join(
            f"xc{k} o{k} bias {'vdd' if kind == 'p' else '0'} {'vdd' if kind == 'p' else '0'} sky130_fd_pr__{name} w={w} l={l} nf=1\n"
            f"vo{k} o{k} 0 0.9" for k, (w, l) in enumerate(MIRROR_COPIES))
        if kind == "p":
            reference = "xd bias bias vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 nf=1\nib bias 0 1.5n"
        else:
            reference = "xd bias bias 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1\nib vdd bias 1.5n"
        probes = " ".join(f"i(vo{k})" for k in range(len(MIRROR_COPIES)))
        body = f"""
vdd vdd 0 1.8
{reference}
{copies}
.control
op
print {probes}
.endc
.end
"""
        text = ngspice(header() + body, folder)
        for k, (w, l) in enumerate(MIRROR_COPIES):
            value = next(line.split("=")[1] for line in text.splitlines() if line.strip().lower().startswith(f"i(vo{k})"))
            rows.append([name, w, l, f"{abs(float(value)) / 1.5e-9:.3g}"])
    return ["device", "w_um", "l_um", "ratio_to_diode"], rows


def stage_delay(capacitance, supply, current):
    """Time for a starved current to move a node by half the supply."""
    if current <= 0:
        raise ValueError("a starved stage needs a positive current")
    return capacitance * supply / 2 / current


def delay_table():
    rows = []
    for load_ff in (8, 12, 16):
        for current_na in (1, 3, 10, 30):
            delay = stage_delay(load_ff * 1e-15, 1.8, current_na * 1e-9)
            frequency = 1 / (10 * delay)
            rows.append([load_ff, current_na, f"{delay * 1e6:.3g}", f"{frequency / 1e3:.3g}"])
    return ["load_ff", "current_na", "delay_us", "five_stage_khz"], rows


def write(path, table):
    columns, rows = table
    with open(path, "w", newline="") as stream:
        stream.write("# Generated by tools/sizing.py at tt, 27 C; do not edit.\n")
        writer = csv.writer(stream)
        writer.writerow(columns)
        writer.writerows(rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="doc/tables")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as folder:
        write(out / "gmid.csv", gmid_table(folder))
        write(out / "mirror.csv", mirror_table(folder))
    write(out / "delay.csv", delay_table())


if __name__ == "__main__":
    main()
