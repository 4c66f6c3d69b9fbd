#!/usr/bin/env python3
"""gm/ID and CML delay tables for sky130 nfet_01v8 and pfet_01v8 at tt, 27 C."""

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODEL_DIR = PDK_ROOT / "sky130A" / "libs.tech" / "combined"

# The kit's tt section written out file by file, because `.lib ... tt` costs about 10 s a run
SECTION_FILES = [
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/tt.spice",
    "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]

LENGTHS = [0.15, 0.25, 0.5, 1.0]
WIDTH = 5.0
VDS = 0.9
VGS_STEP = 0.01
GM_ID_GRID = np.arange(4.0, 24.5, 1.0)
OVERDRIVES = [0.1, 0.2]

# CML stage: 0.4 V single-ended swing (0.8 Vpp differential), 10 um of nfet per mA
CML_CURRENTS_MA = [0.25, 0.5, 1.0, 2.0]
CML_SWING = 0.4
CML_WIDTH_PER_MA = 10.0
CML_FANOUT_WIRE_FF = 5.0


class TableError(RuntimeError):
    pass


def model_header():
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    for name in SECTION_FILES:
        path = MODEL_DIR / name
        if not path.is_file():
            raise TableError(f"model file missing: {path}")
        lines.append(f".include {path}")
    return "\n".join(lines)


def junctions(width):
    area = 0.29 * width
    perimeter = 2 * (width + 0.29)
    return f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def device_name(kind, length):
    return f"{kind}{int(round(length * 100)):03d}"


def sweep_deck(raw_file):
    # pfet gate follows the nfet sweep with opposite sign, so both share one dc run
    lines = ["* nfet and pfet gm/ID sweep", model_header(), "vgs g 0 0", "egp gp 0 g 0 -1"]
    probes = []
    for kind in ("nfet", "pfet"):
        for length in LENGTHS:
            name = device_name(kind, length)
            drain, gate = (f"d_{name}", "g") if kind == "nfet" else (f"d_{name}", "gp")
            vds = VDS if kind == "nfet" else -VDS
            lines.append(f"v_{name} {drain} 0 {vds}")
            lines.append(
                f"x{name} {drain} {gate} 0 0 sky130_fd_pr__{kind}_01v8 "
                f"w={WIDTH} l={length} {junctions(WIDTH)}"
            )
            inner = f"@m.x{name}.msky130_fd_pr__{kind}_01v8"
            for field in ("id", "gm", "gds", "vth", "cgg", "cgdo", "cgso"):
                probes.append((f"{name}_{field}", f"{inner}[{field}]"))
    # device quantities are only kept across the sweep when saved beforehand
    lines.append(".save " + " ".join(probe for _, probe in probes))
    lines.append(".control")
    lines.append(f"dc vgs 0 1.8 {VGS_STEP}")
    for vector, probe in probes:
        lines.append(f"let {vector} = {probe}")
    lines.append(f"wrdata {raw_file} " + " ".join(vector for vector, _ in probes))
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n", [vector for vector, _ in probes]


def cml_deck():
    lines = ["* CML stage delay", model_header(), "vdd vdd 0 1.8"]
    period = 2e-9
    lines.append(
        f"vinp inp 0 pulse(1.4 1.8 0.2n 30p 30p {period / 2 - 30e-12:.4g} {period:.4g})"
    )
    lines.append(
        f"vinn inn 0 pulse(1.8 1.4 0.2n 30p 30p {period / 2 - 30e-12:.4g} {period:.4g})"
    )
    measures = []
    control = []
    for current in CML_CURRENTS_MA:
        tag = f"i{int(current * 1000):04d}"
        width = CML_WIDTH_PER_MA * current
        resistance = CML_SWING / (current * 1e-3)
        previous = ("inp", "inn")
        for stage in (1, 2, 3):
            outp, outn = f"{tag}_s{stage}p", f"{tag}_s{stage}n"
            tail = f"{tag}_s{stage}t"
            lines.append(f"r{tag}_{stage}p vdd {outp} {resistance:.4g}")
            lines.append(f"r{tag}_{stage}n vdd {outn} {resistance:.4g}")
            lines.append(
                f"x{tag}_{stage}a {outn} {previous[0]} {tail} 0 sky130_fd_pr__nfet_01v8 "
                f"w={width:.4g} l=0.15 {junctions(width)}"
            )
            lines.append(
                f"x{tag}_{stage}b {outp} {previous[1]} {tail} 0 sky130_fd_pr__nfet_01v8 "
                f"w={width:.4g} l=0.15 {junctions(width)}"
            )
            lines.append(f"i{tag}_{stage} {tail} 0 {current}m")
            lines.append(f"c{tag}_{stage}p {outp} 0 {CML_FANOUT_WIRE_FF}f")
            lines.append(f"c{tag}_{stage}n {outn} 0 {CML_FANOUT_WIRE_FF}f")
            previous = (outp, outn)
        control.append(f"let {tag}_in = v({tag}_s1p) - v({tag}_s1n)")
        control.append(f"let {tag}_out = v({tag}_s2p) - v({tag}_s2n)")
        for edge in ("rise", "fall"):
            name = f"{tag}_{edge}"
            control.append(
                f"meas tran {name} trig {tag}_in val=0 {edge}=2 targ {tag}_out val=0 {edge}=2"
            )
            measures.append(name)
        control.append(f"meas tran {tag}_high max v({tag}_s2p) from=3n to=5n")
        control.append(f"meas tran {tag}_low min v({tag}_s2p) from=3n to=5n")
        measures += [f"{tag}_high", f"{tag}_low"]
    lines.append(".save " + " ".join(
        f"v({f'i{int(c * 1000):04d}'}_s{s}{p})" for c in CML_CURRENTS_MA for s in (1, 2) for p in "pn"
    ))
    lines.append(".control")
    lines.append("tran 1p 5.2n")
    lines += control
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n", measures


def run_ngspice(run_dir, deck_name, text):
    deck = run_dir / deck_name
    deck.write_text(text)
    result = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=run_dir, capture_output=True, text=True
    )
    log = run_dir / (deck.stem + ".log")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise TableError(f"ngspice exited with {result.returncode} on {deck}; see {log}")
    for pattern in ("Error", "no such vector", "singular matrix", "Timestep too small"):
        if re.search(pattern, result.stdout + result.stderr):
            raise TableError(f"ngspice reported '{pattern}' on {deck}; see {log}")
    return result.stdout


def load_sweep(path, vectors):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[0] < 10:
        raise TableError(f"sweep output {path} has no rows")
    # wrdata writes a scale column before every vector
    columns = {}
    for index, vector in enumerate(vectors):
        columns[vector] = data[:, 2 * index + 1]
    vgs = data[:, 0]
    return vgs, columns


def device_rows(kind, length, vgs, columns):
    name = device_name(kind, length)
    current = np.abs(columns[f"{name}_id"])
    gm = np.abs(columns[f"{name}_gm"])
    gds = np.abs(columns[f"{name}_gds"])
    vth = np.abs(columns[f"{name}_vth"])
    # The BSIM4 cgg output leaves out the overlap, so the overlap terms are added back
    cgg = np.abs(columns[f"{name}_cgg"]) + np.abs(columns[f"{name}_cgdo"]) + np.abs(
        columns[f"{name}_cgso"]
    )
    keep = current > 1e-12
    rows = []
    for v, i, g, o, t, c in zip(vgs[keep], current[keep], gm[keep], gds[keep], vth[keep], cgg[keep]):
        rows.append({
            "l_um": length,
            "vgs_v": round(v, 4),
            "vov_v": round(v - t, 4),
            "id_ua_per_um": i / WIDTH * 1e6,
            "gm_id": g / i,
            "ft_ghz": g / (2 * math.pi * c) * 1e-9,
            "gm_gds": g / o,
            "cgg_ff_per_um": c / WIDTH * 1e15,
        })
    return rows


def resample_by_gm_id(rows):
    # Above the subthreshold peak gm/ID falls with VGS, so it can serve as the axis
    gm_id = np.array([row["gm_id"] for row in rows])
    peak = int(np.argmax(gm_id))
    strong = rows[peak:]
    axis = np.array([row["gm_id"] for row in strong])[::-1]
    out = []
    for target in GM_ID_GRID:
        if target < axis[0] or target > axis[-1]:
            continue
        entry = {"l_um": rows[0]["l_um"], "gm_id": target}
        for key in ("vgs_v", "vov_v", "id_ua_per_um", "ft_ghz", "gm_gds", "cgg_ff_per_um"):
            values = np.array([row[key] for row in strong])[::-1]
            entry[key] = float(np.interp(target, axis, values))
        out.append(entry)
    return out


def at_overdrive(rows, overdrive):
    vov = np.array([row["vov_v"] for row in rows])
    if overdrive < vov.min() or overdrive > vov.max():
        raise TableError(f"overdrive {overdrive} V outside the sweep")
    result = {}
    for key in ("vgs_v", "id_ua_per_um", "gm_id", "ft_ghz", "gm_gds", "cgg_ff_per_um"):
        result[key] = float(np.interp(overdrive, vov, [row[key] for row in rows]))
    return result


def write_csv(path, rows, fields):
    if not rows:
        raise TableError(f"table {path.name} has no rows")
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{row[key]:.5g}" if isinstance(row[key], float) else row[key])
                             for key in fields})


def parse_measures(stdout, names):
    values = {}
    for name in names:
        match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", stdout, re.MULTILINE)
        if not match:
            raise TableError(f"measure {name} failed")
        values[name] = float(match.group(1))
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out_dir", type=Path)
    args = parser.parse_args()
    if shutil.which("ngspice") is None:
        raise TableError("ngspice not found on PATH")
    out_dir = args.out_dir
    out_dir.mkdir(parents=True, exist_ok=True)
    run_dir = out_dir.parent / "tables_run"
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text("set num_threads=1\n")

    sweep_text, vectors = sweep_deck("sweep.dat")
    run_ngspice(run_dir, "sweep.spice", sweep_text)
    vgs, columns = load_sweep(run_dir / "sweep.dat", vectors)

    vgs_fields = ["l_um", "vgs_v", "vov_v", "id_ua_per_um", "gm_id", "ft_ghz", "gm_gds", "cgg_ff_per_um"]
    gm_id_fields = ["l_um", "gm_id", "vgs_v", "vov_v", "id_ua_per_um", "ft_ghz", "gm_gds", "cgg_ff_per_um"]
    summary = [
        f"sky130 tt, 27 C, W = {WIDTH} um, |VDS| = {VDS} V, sizing/tables.py",
        "",
        "device  L_um  VGS-VT  VGS_V  gm/ID  ID/W_uA/um  fT_GHz  gm/gds  Cgg/W_fF/um",
    ]
    for kind in ("nfet", "pfet"):
        by_vgs, by_gm_id = [], []
        for length in LENGTHS:
            rows = device_rows(kind, length, vgs, columns)
            by_vgs += rows
            by_gm_id += resample_by_gm_id(rows)
            for overdrive in OVERDRIVES:
                point = at_overdrive(rows, overdrive)
                summary.append(
                    f"{kind:6s}  {length:4.2f}  {overdrive:6.2f}  {point['vgs_v']:5.3f}  "
                    f"{point['gm_id']:5.2f}  {point['id_ua_per_um']:10.2f}  {point['ft_ghz']:6.1f}  "
                    f"{point['gm_gds']:6.1f}  {point['cgg_ff_per_um']:11.3f}"
                )
        write_csv(out_dir / f"{kind}_vs_vgs.csv", by_vgs, vgs_fields)
        write_csv(out_dir / f"{kind}_vs_gm_id.csv", by_gm_id, gm_id_fields)

    cml_text, measures = cml_deck()
    stdout = run_ngspice(run_dir, "cml_delay.spice", cml_text)
    values = parse_measures(stdout, measures)
    cml_rows = []
    summary += [
        "",
        f"CML stage, nfet pair L 0.15, {CML_WIDTH_PER_MA:g} um/mA, R = {CML_SWING} V / I_tail, "
        f"ideal R and tail, {CML_FANOUT_WIRE_FF:g} fF wire a side, driving an identical stage",
        "I_tail_mA  W_um  R_ohm  delay_ps  swing_V",
    ]
    for current in CML_CURRENTS_MA:
        tag = f"i{int(current * 1000):04d}"
        delay = 0.5 * (values[f"{tag}_rise"] + values[f"{tag}_fall"])
        row = {
            "itail_ma": current,
            "w_um": CML_WIDTH_PER_MA * current,
            "r_ohm": CML_SWING / (current * 1e-3),
            "delay_ps": delay * 1e12,
            "swing_v": values[f"{tag}_high"] - values[f"{tag}_low"],
        }
        cml_rows.append(row)
        summary.append(
            f"{current:9.2f}  {row['w_um']:4.1f}  {row['r_ohm']:5.0f}  {row['delay_ps']:8.1f}  "
            f"{row['swing_v']:7.3f}"
        )
    write_csv(out_dir / "cml_delay.csv", cml_rows, ["itail_ma", "w_um", "r_ohm", "delay_ps", "swing_v"])
    (out_dir / "summary.txt").write_text("\n".join(summary) + "\n")
    print(f"tables written to {out_dir}")


if __name__ == "__main__":
    try:
        main()
    except TableError as error:
        print(f"tables.py: {error}", file=sys.stderr)
        sys.exit(1)
