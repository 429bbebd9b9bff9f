#!/usr/bin/env python3
"""Run one plain ngspice deck at one corner of the locked corner table, for design work.

usage: rundeck.py DECK [--corner typ] [--out DIR] [--mismatch SEED] [--param NAME=VALUE ...]

The deck instantiates cells by name, as it does under signoff; every cells/*.sp file and the
kit's standard cells are included ahead of it. Lines of the form 'name = number' are echoed.
"""
import argparse
import os
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lompulse.limits.toml"

PROCESS_RES = {"tt": "typ", "ss": "wcs", "ff": "bcs"}
PROCESS_DIO = {"tt": "tt", "ss": "ss", "ff": "ff"}


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def header(corner, pdk_root, mismatch_seed):
    models = f"{pdk_root}/ihp-sg13g2/libs.tech/ngspice/models"
    process = corner["process"]
    mos = f"mos_{process}" + ("_mismatch" if mismatch_seed is not None else "")
    res = corner.get("res", PROCESS_RES[process])
    cap = corner.get("cap", PROCESS_RES[process])
    hbt = corner.get("hbt", PROCESS_RES[process])
    lines = [
        f"* run at {process}, {corner['vdd']} V, {corner['temp']} C",
        f".lib {models}/cornerMOSlv.lib {mos}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}",
        f".lib {models}/cornerDIO.lib dio_{PROCESS_DIO[process]}",
        f".option seed={mismatch_seed if mismatch_seed is not None else 1}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    for name, value in corner.get("params", {}).items():
        lines.append(f".param {name}={value}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--out")
    parser.add_argument("--mismatch", type=int, metavar="SEED")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE")
    args = parser.parse_args()

    table = corners()
    if args.corner not in table:
        sys.exit(f"rundeck: unknown corner '{args.corner}' (known: {', '.join(table)})")
    deck = pathlib.Path(args.deck).resolve()
    if not deck.is_file():
        sys.exit(f"rundeck: no deck at {args.deck}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or not pathlib.Path(pdk_root, "ihp-sg13g2").is_dir():
        sys.exit("rundeck: PDK_ROOT does not hold ihp-sg13g2")

    out = pathlib.Path(args.out) if args.out else ROOT / "build" / "sim" / deck.stem / args.corner
    out.mkdir(parents=True, exist_ok=True)
    osdi = pathlib.Path(pdk_root, "ihp-sg13g2/libs.tech/ngspice/osdi")
    (out / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
        + "".join(f"osdi {osdi / name}\n" for name in
                  ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"))
        + f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")

    lines = deck.read_text().replace("$ROOT", str(ROOT)).splitlines()
    title, body = lines[0], lines[1:]
    cells = sorted((ROOT / "cells").glob("*.sp"))
    leaf = [path for path in cells if path.stem not in ("core", "pulser")]
    stdcells = f"{pdk_root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    run = [title] + header(table[args.corner], pdk_root, args.mismatch)
    run += [f".include {path}" for path in leaf] + [f".include {stdcells}"]
    params = [f".param {item}" for item in args.param]
    run += body[:-1] + params + body[-1:] if body and body[-1].strip().lower() == ".end" else body + params
    (out / "run.sp").write_text("\n".join(run) + "\n")

    env = dict(os.environ, ROOT=str(ROOT), SIGNOFF_DIR=str(out))
    with open(out / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, stdout=log,
                                stderr=subprocess.STDOUT, env=env)
    text = (out / "run.log").read_text(errors="replace")
    for line in text.splitlines():
        if re.match(r"^[A-Za-z_][\w.]* = -?[\d.]", line):
            print(line.strip(), flush=True)
    if result.returncode != 0 or "Error" in text:
        print(f"rundeck: ngspice failed, see {out / 'run.log'}", file=sys.stderr)
        sys.exit(1)
    print(f"rundeck: {out / 'run.log'}", file=sys.stderr)


if __name__ == "__main__":
    main()
