"""Figures of the doublet bench: one trigger and the doublet that answers it.

usage: python3 -m measurements.single [--dir RUN_FOLDER] [--plot FILE.png]
"""
import argparse
import os
import pathlib
import sys

from measurements import doublet, pulser
from measurements.waveform import WaveformError, read_raw, read_schedule, require

SCHEDULE_KEYS = ("fire", "vdd")


def figures(waves, schedule):
    require(waves, ("time", "v(outp)", "v(outn)"))
    differential = waves["v(outp)"] - waves["v(outn)"]
    return pulser.doublet_figures(waves["time"], differential, schedule["fire"])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--plot")
    args = parser.parse_args()
    folder = pathlib.Path(args.dir)
    try:
        schedule = read_schedule(folder / "schedule.txt", SCHEDULE_KEYS)
        waves = read_raw(folder / "doublet.raw")
        values = figures(waves, schedule)
    except (WaveformError, doublet.MeasurementError) as error:
        print(f"single: {error}", file=sys.stderr)
        return 1
    for name, value in values:
        print(f"{name} = {value:.6g}")
    if args.plot:
        pulser.plot(waves, schedule, args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
