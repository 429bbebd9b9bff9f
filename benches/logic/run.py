"""Build and run the logic bench and the reset test in Icarus, and print their figures."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
HERE = pathlib.Path(__file__).resolve().parent

DESIGN = [ROOT / "rtl" / "logic_power.sv", ROOT / "rtl" / "trim_ctrl.sv", ROOT / "model" / "lompulse_ring.sv"]
SIMULATIONS = {
    "logic_bench": ([HERE / "logic_harness.sv", HERE / "logic_bench.sv"], "logic.failures"),
    "reset_test": ([HERE / "reset_test.sv"], "logic.reset_unknown_outputs"),
}

# Icarus skips the kit models' ifnone edge paths with a notice each, and notes one implicit wire
KIT_NOTICE = re.compile(r"sorry: ifnone with an edge-sensitive path|implicit definition of wire 'n1'")


def kit_models():
    folder = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    for model in models:
        if not model.is_file():
            raise SystemExit(f"logic: kit model {model} is missing")
    return models


def simulate(name, folder):
    sources, figure = SIMULATIONS[name]
    image = folder / f"{name}.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", name, "-o", str(image), *map(str, kit_models() + DESIGN + sources)],
        capture_output=True, text=True,
    )
    notices = "\n".join(line for line in build.stderr.splitlines() if not KIT_NOTICE.search(line))
    (folder / f"{name}_build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise SystemExit(f"logic: {name} does not build\n{notices}")

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    values = re.findall(rf"^{re.escape(figure)} = (\d+)$", run.stdout, re.M)
    if run.returncode != 0 or len(values) != 1:
        raise SystemExit(f"logic: {name} did not finish\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    for line in run.stdout.splitlines():
        if line.startswith(("FAIL", "unknown output")):
            print(line, file=sys.stderr)
    return figure, int(values[0])


def main():
    if not os.environ.get("SIGNOFF_DIR") and len(sys.argv) != 2:
        raise SystemExit("usage: run.py FOLDER, or SIGNOFF_DIR set")
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or sys.argv[1]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for name in SIMULATIONS:
        figure, value = simulate(name, folder)
        # signoff adds the bench's name
        print(f"{figure.split('.', 1)[1]} = {value}")


if __name__ == "__main__":
    main()
