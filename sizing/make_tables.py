#!/usr/bin/env python3
"""Sizing tables from ngspice sweeps of the kit devices."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
LENGTHS = ["0.45u", "1u", "2u", "4u"]
WIDTH_UM = 10.0
STEP_V = 0.05
BOLTZMANN_OVER_Q = 8.617333e-5


def kit_header(temperature):
    models = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    sections = [("MOSlv", "mos_tt"), ("MOShv", "mos_tt"), ("RES", "res_typ"), ("CAP", "cap_typ"), ("HBT", "hbt_typ")]
    lines = [f".lib {models}/corner{name}.lib {section}" for name, section in sections]
    return "\n".join(lines + [f".temp {temperature}", ".option reltol=1e-4"]) + "\n"


def run_sweep(deck, folder, temperature):
    wrapper = folder / f"run_{deck.stem}.sp"
    wrapper.write_text(f"* {deck.stem} at {temperature} C\n{kit_header(temperature)}.include {deck}\n.end\n")
    init = folder / ".spiceinit"
    osdi = sorted(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    init.write_text("set num_threads=1\n" + "".join(f"osdi {path}\n" for path in osdi))
    done = subprocess.run(["ngspice", "-b", wrapper.name], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    if done.returncode != 0 or re.search(r"(?m)^Error", done.stdout + done.stderr):
        sys.exit(f"ngspice failed on {deck.name}; see {folder}")
    return done.stdout


def columns(path):
    rows = [list(map(float, line.split())) for line in path.read_text().split("\n") if line.strip()]
    if not rows:
        sys.exit(f"{path} is empty")
    return rows


def mos_table(folder, kind):
    out = ["length_um,vgs_v,id_ua,id_per_w_ua_um,gm_over_id,gm_over_gds"]
    for length in LENGTHS:
        rows = columns(folder / f"{kind}_{length}.txt")
        for index in range(1, len(rows) - 1):
            vgs, current, shifted = abs(rows[index][0]), rows[index][1], rows[index][3]
            if current <= 1e-9:
                continue
            gm = (rows[index + 1][1] - rows[index - 1][1]) / abs(rows[index + 1][0] - rows[index - 1][0])
            gds = (shifted - current) / STEP_V
            gain = gm / gds if gds > 0 else math.inf
            out.append(f"{length[:-1]},{vgs:.3f},{current * 1e6:.4g},{current * 1e6 / WIDTH_UM:.4g},{gm / current:.4g},{gain:.4g}")
    return out


def npn_table(log, temperature):
    points = {}
    for name, fields in re.findall(r"point ib=(\S+) (.*)", log):
        for key, value in re.findall(r"(\w+)=(\S+)", fields):
            points.setdefault(name, {})[key] = float(value)
    if not points:
        sys.exit("the npn sweep printed no points")
    thermal = BOLTZMANN_OVER_Q * (temperature + 273.15)
    out = ["ic_ua_per_emitter,vbe_v,beta,ft_ghz,excess_vbe_mv"]
    ordered = sorted(points.values(), key=lambda point: point["ic"])
    low = ordered[0]
    for point in ordered:
        base_current = next(float(name[:-1]) * {"n": 1e-9, "u": 1e-6}[name[-1]] for name, value in points.items() if value is point)
        ideal = low["vbe"] + thermal * math.log(point["ic"] / low["ic"])
        out.append(f"{point['ic'] * 1e6:.4g},{point['vbe']:.4f},{point['ic'] / base_current:.4g},"
                   f"{point['h21_1ghz']:.4g},{(point['vbe'] - ideal) * 1e3:.3g}")
    return out


def main():
    temperature = float(os.environ.get("TEMP", 27))
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/tables").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    print(f"sweeping sg13_hv mos at {temperature:g} C")
    run_sweep(HERE / "mos_sweep.sp", folder, temperature)
    for kind in ("nmos", "pmos"):
        (folder / f"sg13_hv_{kind}_gm_id.csv").write_text("\n".join(mos_table(folder, kind)) + "\n")

    print(f"sweeping npn13G2 at {temperature:g} C")
    log = run_sweep(HERE / "npn_sweep.sp", folder, temperature)
    (folder / "npn13g2_density.csv").write_text("\n".join(npn_table(log, temperature)) + "\n")
    print(f"tables written to {folder}")


if __name__ == "__main__":
    main()
