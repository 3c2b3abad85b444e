#!/usr/bin/env python3
"""Sizing tables from ngspice"""
import argparse
import csv
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

DEVICES = {
    "nfet_01v8": ("n", [0.15, 0.25, 0.5, 1, 2, 4, 8]),
    "pfet_01v8": ("p", [0.15, 0.25, 0.5, 1, 2, 4, 8]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1, 2, 4, 8]),
}
WIDTH_UM = 4.0
PARAMS = ["id", "gm", "gds", "vdsat", "cgg"]

# Stage grid: starving current and starved-node load
STAGE_CURRENTS_UA = [10, 20, 30, 45, 60]
STAGE_LOADS_FF = [60, 90, 120, 150, 200]


def junctions(w):
    return f"ad={w * 0.29:.4g} as={w * 0.29:.4g} pd={2 * w + 0.58:.4g} ps={2 * w + 0.58:.4g}"


def gmid_deck(corner, folder):
    """One .dc sweep of gate drive for every device and length"""
    vdd = kit.CORNERS[corner]["vdd"]
    lines = [f"* gm/ID sweep at {corner}", kit.header(corner),
             "vg g 0 0", "vgp gp 0 {vdd}", "vdn dn 0 {vdd/2}", "vdd vdd 0 {vdd}",
             "egp gp2 0 vdd g 1"]
    probes = []
    for device, (kind, lengths) in DEVICES.items():
        for index, length in enumerate(lengths):
            name = f"x{kind}{device[-3:]}{index}"
            if kind == "n":
                lines.append(f"{name} dn g 0 0 sky130_fd_pr__{device} w={WIDTH_UM} l={length} {junctions(WIDTH_UM)}")
            else:
                lines.append(f"{name} dn gp2 vdd vdd sky130_fd_pr__{device} w={WIDTH_UM} l={length} {junctions(WIDTH_UM)}")
            for param in PARAMS:
                probes.append((device, length, param, f"@m.{name}.msky130_fd_pr__{device}[{param}]"))
    lines.append(".save " + " ".join(p[3] for p in probes))
    lines += [".control", f"dc vg 0.1 {vdd} 0.01",
              "wrdata gmid.dat " + " ".join(p[3] for p in probes), ".endc", ".end"]
    path = os.path.join(folder, "gmid.sp")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return path, probes


def write_gmid(corner, folder, out):
    path, probes = gmid_deck(corner, folder)
    print(f"tables: gm/ID at {corner}", flush=True)
    kit.run_ngspice(path, os.path.join(folder, "gmid.log"))
    rows = [list(map(float, line.split())) for line in open(os.path.join(folder, "gmid.dat")) if line.strip()]
    if len(rows) < 100:
        raise RuntimeError(f"gm/ID sweep at {corner} is short: {len(rows)} points")
    # wrdata writes a sweep column before every vector
    column = {(p[0], p[1], p[2]): 2 * i + 1 for i, p in enumerate(probes)}
    for device, (kind, lengths) in DEVICES.items():
        name = os.path.join(out, f"gmid_{device}_{corner}.csv")
        with open(name, "w", newline="") as f:
            writer = csv.writer(f)
            writer.writerow(["l_um", "vgs_v", "id_per_w_ua_per_um", "gm_id_per_v", "gds_id_per_v",
                             "vdsat_v", "cgg_ff_per_um2", "ft_ghz"])
            for length in lengths:
                for row in rows:
                    vgs = row[0]
                    current = abs(row[column[(device, length, "id")]])
                    if current < 1e-12:
                        continue
                    gm = abs(row[column[(device, length, "gm")]])
                    gds = abs(row[column[(device, length, "gds")]])
                    vdsat = abs(row[column[(device, length, "vdsat")]])
                    cgg = abs(row[column[(device, length, "cgg")]])
                    ft = gm / (2 * 3.141592653589793 * cgg) / 1e9 if cgg > 0 else 0.0
                    writer.writerow([length, f"{vgs:.3f}", f"{current / WIDTH_UM * 1e6:.5g}",
                                     f"{gm / current:.4g}", f"{gds / current:.4g}", f"{vdsat:.4g}",
                                     f"{cgg / (WIDTH_UM * length) * 1e15:.4g}", f"{ft:.4g}"])
        print(f"tables: wrote {name}", flush=True)


def stage_deck(corner, folder):
    """Starved inverters on a grid of current and load, one transient"""
    lines = [f"* starved stage delay at {corner}", kit.header(corner),
             "vdd vdd 0 {vdd}",
             "vin in 0 pulse(0 {vdd} 20n 100p 100p 40n 80n)"]
    names = []
    for current in STAGE_CURRENTS_UA:
        for load in STAGE_LOADS_FF:
            tag = f"i{current}c{load}"
            # Mirror the current into both rails' starving devices
            lines += [
                f"ib{tag} vdd gn{tag} {current}u",
                f"xdn{tag} gn{tag} gn{tag} 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 {junctions(8)}",
                f"xml{tag} gp{tag} gn{tag} 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 {junctions(8)}",
                f"xdp{tag} gp{tag} gp{tag} vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 {junctions(16)}",
                f"xsn{tag} rn{tag} gn{tag} 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 {junctions(8)}",
                f"xsp{tag} rp{tag} gp{tag} vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 {junctions(16)}",
                f"xwn{tag} s{tag} in rn{tag} 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 {junctions(1)}",
                f"xwp{tag} s{tag} in rp{tag} vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 {junctions(2)}",
                f"cl{tag} s{tag} 0 {load}f",
                f"xin{tag} b{tag} s{tag} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 {junctions(0.42)}",
                f"xip{tag} b{tag} s{tag} vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 {junctions(0.84)}",
            ]
            names.append((current, load, tag))
    half = kit.CORNERS[corner]["vdd"] / 2
    lines += [".control", "tran 20p 80n"]
    for current, load, tag in names:
        lines += [f"meas tran tf{tag} trig v(in) val={half} rise=1 targ v(b{tag}) val={half} rise=1",
                  f"meas tran tr{tag} trig v(in) val={half} fall=1 targ v(b{tag}) val={half} fall=1"]
    lines.append("echo begin > stage.dat")
    for current, load, tag in names:
        lines.append(f'echo "{current} {load} $&tf{tag} $&tr{tag}" >> stage.dat')
    lines += [".endc", ".end"]
    path = os.path.join(folder, "stage.sp")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return path


def write_stage(corner, folder, out):
    path = stage_deck(corner, folder)
    print(f"tables: starved stage at {corner}", flush=True)
    kit.run_ngspice(path, os.path.join(folder, "stage.log"))
    vdd = kit.CORNERS[corner]["vdd"]
    rows = [line.split() for line in open(os.path.join(folder, "stage.dat")) if line.strip() and line[0].isdigit()]
    if len(rows) != len(STAGE_CURRENTS_UA) * len(STAGE_LOADS_FF):
        raise RuntimeError(f"stage table at {corner} has {len(rows)} rows")
    name = os.path.join(out, f"stage_delay_{corner}.csv")
    with open(name, "w", newline="") as f:
        writer = csv.writer(f)
        writer.writerow(["i_ua", "c_ff", "t_fall_ns", "t_rise_ns", "t_pair_ns", "ramp_c_vdd_over_i_ns"])
        for current, load, fall, rise in rows:
            fall, rise = float(fall) * 1e9, float(rise) * 1e9
            ideal = float(load) * 1e-15 * vdd / (float(current) * 1e-6) * 1e9
            writer.writerow([current, load, f"{fall:.4g}", f"{rise:.4g}", f"{fall + rise:.4g}", f"{ideal:.4g}"])
    print(f"tables: wrote {name}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--corners", nargs="+", default=list(kit.CORNERS))
    args = parser.parse_args()
    out = os.path.abspath(args.out)
    for corner in args.corners:
        folder = os.path.join(out, "runs", corner)
        os.makedirs(folder, exist_ok=True)
        write_gmid(corner, folder, out)
        write_stage(corner, folder, out)


if __name__ == "__main__":
    main()
