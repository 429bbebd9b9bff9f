"""Lobe-area imbalance of every doublet in the imbalance bench's waveform.

usage: python3 -m measurements.imbalance [--dir RUN_FOLDER]
"""
import argparse
import os
import pathlib
import sys

from measurements import doublet
from measurements.waveform import WaveformError, crossings, read_raw, read_schedule, require

TRIGGER_WINDOW_S = 5e-9
SETTLE_S = 1e-9
REQUIRED = ("time", "v(outp)", "v(outn)", "v(xcore.p)", "v(xcore.n)")


def lobe_gap(time, positive, negative, start, stop, level):
    """Time from P falling to N rising through level; negative when the two overlap."""
    inside = (time >= start) & (time <= stop)
    time = time[inside]
    edges = {}
    for name, wave in (("P", positive[inside]), ("N", negative[inside])):
        rises, falls = crossings(time, wave, level, +1), crossings(time, wave, level, -1)
        if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
            raise doublet.MeasurementError(
                f"{name} does not pulse high once between {start * 1e9:.3f} and {stop * 1e9:.3f} ns"
                f" ({len(rises)} rising and {len(falls)} falling edges)")
        edges[name] = rises[0], falls[0]
    return edges["N"][0] - edges["P"][1]


def figures(waves, fires, vdd):
    require(waves, REQUIRED)
    time = waves["time"]
    differential = waves["v(outp)"] - waves["v(outn)"]
    score, doublets = doublet.count_doublets(time, differential, fires, TRIGGER_WINDOW_S)
    if score != len(fires):
        raise doublet.MeasurementError(
            f"{score} clean doublets for {len(fires)} triggers; the areas are not comparable")
    result = [("doublets", score)]
    for fire, group in zip(fires, doublets):
        positive, negative = group
        gap = lobe_gap(time, waves["v(xcore.p)"], waves["v(xcore.n)"], fire,
                       negative.end + SETTLE_S, vdd / 2)
        result.append(("area_imbalance_pct", doublet.area_imbalance(group) * 100))
        result.append(("lobe_pos_ps", positive.width * 1e12))
        result.append(("lobe_neg_ps", negative.width * 1e12))
        result.append(("width_difference_ps", (negative.width - positive.width) * 1e12))
        result.append(("lobe_gap_ps", gap * 1e12))
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args()
    folder = pathlib.Path(args.dir)
    try:
        schedule = read_schedule(folder / "schedule.txt", ("fire", "vdd"))
        values = figures(read_raw(folder / "imbalance.raw"), schedule["fire"], schedule["vdd"][0])
    except (WaveformError, doublet.MeasurementError) as error:
        print(f"imbalance: {error}", file=sys.stderr)
        return 1
    for name, value in values:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
