#!/usr/bin/env python3
"""Generate the gm/ID, threshold and delay tables that the blocks are sized from."""

import argparse
import csv
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveform import MeasurementError, edge_delays, read_wrdata, threshold_voltage  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "sram16x16.limits.toml"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
HD_SPICE = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

# DEVICES AND LENGTHS
DEVICES = {
    "nfet_01v8": ("n", [0.15, 0.18, 0.25, 0.35, 0.5, 1.0]),
    "pfet_01v8": ("p", [0.15, 0.18, 0.25, 0.35, 0.5, 1.0]),
    "pfet_01v8_hvt": ("p", [0.15, 0.35, 1.0]),
    "nfet_01v8_lvt": ("n", [0.15, 0.35, 1.0]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1.0]),
}
WIDTH_UM = 1.0
VGS_STEP = 0.02
VGS_TOP = 1.8  # past VDD, so that a high-threshold device still shows its Vt
VTH_VDS = 0.05
VTH_CURRENT_PER_SQUARE = 100e-9

# HD CELLS: active input, levels of the other inputs
HD_CELLS = {
    "inv_1": ("A", {}),
    "inv_2": ("A", {}),
    "inv_4": ("A", {}),
    "clkinv_1": ("A", {}),
    "buf_1": ("A", {}),
    "buf_2": ("A", {}),
    "nand2_1": ("A", {"B": 1}),
    "nand2_2": ("A", {"B": 1}),
    "nand3_1": ("A", {"B": 1, "C": 1}),
    "nand3_2": ("A", {"B": 1, "C": 1}),
    "nand4_1": ("A", {"B": 1, "C": 1, "D": 1}),
    "nor2_1": ("A", {"B": 0}),
    "nor2b_1": ("A", {"B_N": 1}),
    "nor3_1": ("A", {"B": 0, "C": 0}),
    "nor4_1": ("A", {"B": 0, "C": 0, "D": 0}),
    "and2_1": ("A", {"B": 1}),
    "and2_2": ("A", {"B": 1}),
    "and3_1": ("A", {"B": 1, "C": 1}),
    "and3_4": ("A", {"B": 1, "C": 1}),
    "dlxtn_1": ("D", {"GATE_N": 0}),
}
# custom inverters of nfet_01v8 and pfet_01v8 at L 0.15: (nMOS W, pMOS W) in um
CUSTOM_INVERTERS = [(0.42, 0.84), (0.42, 1.26), (0.84, 1.68), (1.68, 3.36), (3.36, 6.72)]
LOADS_FF = [2, 5, 10, 20, 50]
SLOW_CELLS = {"nor2_1": 20, "nor2b_1": 20, "nor3_1": 10, "nor4_1": 10}  # largest load of a cell whose series pull-up is slow
EDGE_PS = 100
HALF_PERIOD_NS = 40


def corners():
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    return {corner["name"]: corner for corner in limits["corner"]}


def junctions(width):
    return f"ad={0.29 * width:.4g} as={0.29 * width:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


def header(corner):
    return (f"* sizing tables at {corner['name']}\n"
            f".lib {MODELS} {corner['process']}\n"
            f".temp {corner['temp']}\n"
            f".param vdd={corner['vdd']}\n")


def run_ngspice(folder, deck_text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    deck = folder / "deck.sp"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=1800)
    (folder / "deck.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*Error", result.stdout + result.stderr, re.M):
        raise RuntimeError(f"ngspice failed in {folder}, see deck.log")


# GM/ID SWEEPS

def device_instances():
    for device, (kind, lengths) in DEVICES.items():
        for length in lengths:
            yield device, kind, length


def instance_name(device, length, bias):
    return f"x{bias}_{device}_{int(round(length * 1000))}"


def gmid_deck(corner):
    vdd = corner["vdd"]
    lines = [header(corner)]
    lines.append(f"vgn gn 0 0\nvgp gp 0 0\nvdhn dhn 0 {vdd / 2}\nvdln dln 0 {VTH_VDS}\n"
                 f"vdhp dhp 0 {-vdd / 2}\nvdlp dlp 0 {-VTH_VDS}\n")
    saves = {"n": [], "p": []}
    for device, kind, length in device_instances():
        for bias in ("half", "lin"):
            name = instance_name(device, length, bias)
            drain = f"d{bias[0]}{kind}"
            lines.append(f"{name} {drain} g{kind} 0 0 sky130_fd_pr__{device} w={WIDTH_UM} l={length} "
                         f"{junctions(WIDTH_UM)}\n")
            model = f"@m.{name}.msky130_fd_pr__{device}"
            quantities = ["id", "gm", "gds", "cgg"] if bias == "half" else ["id"]
            saves[kind] += [f"{model}[{quantity}]" for quantity in quantities]
    all_saves = saves["n"] + saves["p"]
    lines.append(".save " + " ".join(all_saves) + "\n")
    lines.append(".control\n")
    lines.append(f"dc vgn 0 {VGS_TOP} {VGS_STEP}\n")
    lines.append("wrdata n.dat " + " ".join(saves["n"]) + "\n")
    lines.append(f"dc vgp 0 {-VGS_TOP} {-VGS_STEP}\n")
    lines.append("wrdata p.dat " + " ".join(saves["p"]) + "\n")
    lines.append(".endc\n.end\n")
    return "".join(lines), saves


def gmid_tables(corner, folder):
    deck, saves = gmid_deck(corner)
    run_ngspice(folder, deck)
    rows, thresholds = [], []
    sweeps = {}
    for kind in ("n", "p"):
        sweep, values = read_wrdata(folder / f"{kind}.dat", saves[kind])
        sweeps[kind] = (np.abs(sweep), values)
    for device, kind, length in device_instances():
        vgs, values = sweeps[kind]
        half = f"@m.{instance_name(device, length, 'half')}.msky130_fd_pr__{device}"
        lin = f"@m.{instance_name(device, length, 'lin')}.msky130_fd_pr__{device}"
        current = np.abs(values[f"{half}[id]"])
        gm = np.abs(values[f"{half}[gm]"])
        gds = np.abs(values[f"{half}[gds]"])
        cgg = np.abs(values[f"{half}[cgg]"])
        target = VTH_CURRENT_PER_SQUARE * WIDTH_UM / length
        thresholds.append((device, length, corner["name"],
                           threshold_voltage(vgs, values[f"{lin}[id]"], target)))
        for k in range(vgs.size):
            if vgs[k] == 0 or vgs[k] > corner["vdd"] + 1e-9:
                continue
            rows.append((device, WIDTH_UM, length, corner["vdd"] / 2, vgs[k], current[k], gm[k], gds[k],
                         gm[k] / current[k], current[k] / WIDTH_UM, cgg[k] * 1e15))
    return rows, thresholds


# DELAY TABLES

def hd_ports():
    ports = {}
    pattern = re.compile(r"^\.subckt\s+sky130_fd_sc_hd__(\S+)\s+(.*)$", re.I)
    with open(HD_SPICE) as handle:
        for line in handle:
            match = pattern.match(line)
            if match and match.group(1) in HD_CELLS:
                ports[match.group(1)] = match.group(2).split()
    missing = set(HD_CELLS) - set(ports)
    if missing:
        raise RuntimeError(f"cells missing from {HD_SPICE}: {sorted(missing)}")
    return ports


def custom_name(n_width, p_width):
    return f"custom_inv_n{n_width:g}_p{p_width:g}"


def delay_deck(corner):
    ports = hd_ports()
    lines = [header(corner), f".include {HD_SPICE}\n"]
    for n_width, p_width in CUSTOM_INVERTERS:
        lines.append(f".subckt {custom_name(n_width, p_width)} a y vdd vss\n"
                     f"xn y a vss vss sky130_fd_pr__nfet_01v8 w={n_width} l=0.15 {junctions(n_width)}\n"
                     f"xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={p_width} l=0.15 {junctions(p_width)}\n"
                     ".ends\n")
    half = HALF_PERIOD_NS
    lines.append("vdd vdd 0 {vdd}\n")
    lines.append(f"vin stim 0 pwl(0 0 1n 0 {1 + EDGE_PS / 1000}n {{vdd}} {1 + half}n {{vdd}} "
                 f"{1 + half + EDGE_PS / 1000}n 0)\n")
    probes = []
    duts = [(f"sky130_fd_sc_hd__{cell}", cell) for cell in HD_CELLS]
    duts += [(custom_name(*sizes), custom_name(*sizes)) for sizes in CUSTOM_INVERTERS]
    for subckt, label in duts:
        for load in [load for load in LOADS_FF if load <= SLOW_CELLS.get(label, LOADS_FF[-1])]:
            tag = f"{label}_{load}"
            lines.append(f"xdrv_{tag} stim 0 0 vdd vdd in_{tag} sky130_fd_sc_hd__inv_2\n")
            if label in HD_CELLS:
                active, held = HD_CELLS[label]
                nodes = []
                for port in ports[label]:
                    if port == active:
                        nodes.append(f"in_{tag}")
                    elif port in held:
                        nodes.append("vdd" if held[port] else "0")
                    elif port in ("VGND", "VNB"):
                        nodes.append("0")
                    elif port in ("VPWR", "VPB"):
                        nodes.append("vdd")
                    else:
                        nodes.append(f"out_{tag}")
                lines.append(f"xdut_{tag} {' '.join(nodes)} {subckt}\n")
            else:
                lines.append(f"xdut_{tag} in_{tag} out_{tag} vdd 0 {subckt}\n")
            lines.append(f"cload_{tag} out_{tag} 0 {load}f\n")
            probes.append((label, load, f"in_{tag}", f"out_{tag}"))
    vectors = []
    for _, _, node_in, node_out in probes:
        vectors += [f"v({node_in})", f"v({node_out})"]
    lines.append(".save " + " ".join(vectors) + "\n")
    lines.append(f".tran 10p {2 * half + 2}n\n.control\nrun\nwrdata delay.dat {' '.join(vectors)}\n.endc\n.end\n")
    return "".join(lines), probes, vectors


def delay_tables(corner, folder):
    deck, probes, vectors = delay_deck(corner)
    run_ngspice(folder, deck)
    time, values = read_wrdata(folder / "delay.dat", vectors)
    rows = []
    for label, load, node_in, node_out in probes:
        try:
            edges = edge_delays(time, values[f"v({node_in})"], values[f"v({node_out})"], 0.0, corner["vdd"])
        except MeasurementError as error:
            raise MeasurementError(f"{label} into {load} fF at {corner['name']}: {error}") from error
        for edge, delay, slew in sorted(edges):
            rows.append((label, load, edge, delay * 1e12, slew * 1e12))
    return rows


# OUTPUT

GMID_COLUMNS = ["device", "w_um", "l_um", "vds", "vgs", "id", "gm", "gds", "gm_id", "id_w", "cgg_ff"]
DELAY_COLUMNS = ["cell", "load_ff", "edge", "delay_ps", "slew_ps"]


def write_csv(path, columns, rows, note):
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by scripts/tables.py: {note}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        for row in rows:
            writer.writerow([f"{value:.5g}" if isinstance(value, float) else value for value in row])


def one_corner(corner, work, out):
    gmid_rows, thresholds = gmid_tables(corner, work / corner["name"] / "gmid")
    delay_rows = delay_tables(corner, work / corner["name"] / "delay")
    where = f"{corner['process']} {corner['vdd']} V {corner['temp']} C"
    write_csv(out / f"gmid_{corner['name']}.csv", GMID_COLUMNS, gmid_rows,
              f"W {WIDTH_UM} um, VDS = VDD/2, {where}")
    write_csv(out / f"delay_{corner['name']}.csv", DELAY_COLUMNS, delay_rows,
              f"driven by sky130_fd_sc_hd__inv_2, input to output at VDD/2, 20-80% slew, {where}")
    return thresholds


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "tables")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "tables")
    parser.add_argument("--corner", action="append", help="corner name (default: every corner of the lock)")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    known = corners()
    names = args.corner or list(known)
    unknown = [name for name in names if name not in known]
    if unknown:
        parser.error(f"unknown corner {unknown}")
    args.out.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda name: one_corner(known[name], args.work, args.out), names))
    thresholds = [row for result in results for row in result]
    write_csv(args.out / "vth.csv", ["device", "l_um", "corner", "vth"], thresholds,
              f"gate voltage at {VTH_CURRENT_PER_SQUARE * 1e9:g} nA x W/L with {VTH_VDS * 1000:g} mV across, "
              f"W {WIDTH_UM} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
