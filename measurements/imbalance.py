"""Lobe-area imbalance of every doublet in the imbalance bench's waveform.

usage: python3 -m measurements.imbalance [--dir RUN_FOLDER]
"""
import argparse
import os
import pathlib
import sys

from measurements import doublet
from measurements.waveform import WaveformError, read_raw, read_schedule

TRIGGER_WINDOW_S = 5e-9


def figures(waves, fires):
    for name in ("time", "v(outp)", "v(outn)"):
        if name not in waves:
            raise WaveformError(f"waveform lacks {name}")
    time = waves["time"]
    differential = waves["v(outp)"] - waves["v(outn)"]
    score, doublets = doublet.count_doublets(time, differential, fires, TRIGGER_WINDOW_S)
    if score != len(fires):
        raise doublet.MeasurementError(
            f"{score} clean doublets for {len(fires)} triggers; the areas are not comparable")
    result = [("doublets", score)]
    for group in doublets:
        positive, negative = group
        result.append(("area_imbalance_pct", doublet.area_imbalance(group) * 100))
        result.append(("lobe_pos_ps", positive.width * 1e12))
        result.append(("lobe_neg_ps", negative.width * 1e12))
        result.append(("width_difference_ps", (negative.width - positive.width) * 1e12))
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args()
    folder = pathlib.Path(args.dir)
    try:
        fires = read_schedule(folder / "schedule.txt", ("fire",))["fire"]
        values = figures(read_raw(folder / "imbalance.raw"), fires)
    except (WaveformError, doublet.MeasurementError) as error:
        print(f"imbalance: {error}", file=sys.stderr)
        return 1
    for name, value in values:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
