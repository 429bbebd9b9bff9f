"""Doublets inside the averaged window of the power bench.

usage: python3 -m measurements.power [--dir RUN_FOLDER]
"""
import argparse
import os
import pathlib
import sys

from measurements import doublet
from measurements.waveform import WaveformError, read_raw, read_schedule, require

TRIGGER_WINDOW_S = 5e-9
SCHEDULE_KEYS = ("fire", "vdd", "window")


def figures(waves, schedule):
    require(waves, ("time", "v(outp)", "v(outn)"))
    window = schedule["window"]
    if len(window) != 2 or window[1] <= window[0]:
        raise WaveformError(f"window {window} is not a start and a later stop")
    start, stop = window
    fires = schedule["fire"]
    outside = [fire for fire in fires if not start <= fire < stop - TRIGGER_WINDOW_S]
    if outside:
        raise WaveformError(f"triggers {outside} lie outside the averaged window")

    time = waves["time"]
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2 or time[inside][-1] < stop - TRIGGER_WINDOW_S:
        raise WaveformError(f"record does not cover the window {start:g} to {stop:g} s")
    differential = waves["v(outp)"] - waves["v(outn)"]
    score, _ = doublet.count_doublets(time[inside], differential[inside], fires,
                                      TRIGGER_WINDOW_S)
    return [("doublets", score)]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args()
    folder = pathlib.Path(args.dir)
    try:
        schedule = read_schedule(folder / "schedule.txt", SCHEDULE_KEYS)
        values = figures(read_raw(folder / "power.raw"), schedule)
    except (WaveformError, doublet.MeasurementError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    for name, value in values:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
