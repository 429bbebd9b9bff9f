"""Figures of the pulser bench, from the waveform and schedule that its deck writes.

usage: python3 -m measurements.pulser [--dir RUN_FOLDER] [--plot FILE.png]
"""
import argparse
import os
import pathlib
import re
import sys

import numpy as np

from measurements import doublet, trim
from measurements.waveform import WaveformError, crossings, read_raw, read_schedule, require

TRIGGER_WINDOW_S = 5e-9
# READY rises a settling time (13 clock cycles) after the last count
READY_AFTER_SEARCH_S = 1e-6
SCHEDULE_KEYS = ("fire", "vdd")
TARGET_SOURCE = pathlib.Path(__file__).resolve().parent.parent / "rtl" / "trim_ctrl.sv"
REQUIRED = ("time", "v(outp)", "v(outn)", "v(ring)", "v(clk)", "v(ring_en)", "v(ready)", "code")


def logic_target(source=TARGET_SOURCE):
    """The ring count that the trim logic searches for, from its RTL."""
    if not source.is_file():
        raise WaveformError(f"no trim logic source {source}")
    found = re.search(r"parameter\s+logic\s*\[9:0\]\s*TARGET\s*=\s*10'd(\d+)", source.read_text())
    if not found:
        raise WaveformError(f"{source}: no TARGET parameter")
    return int(found.group(1))


def searches(time, ring_enable, ready, level):
    """The RING_EN pulses of every search that READY rose after."""
    rises = crossings(time, ring_enable, level, +1)
    falls = crossings(time, ring_enable, level, -1)
    ready_rises = crossings(time, ready, level, +1)
    found = []
    for pulses in trim.group_pulses(rises, falls):
        end = pulses[-1][1]
        if np.any((ready_rises > end) & (ready_rises < end + READY_AFTER_SEARCH_S)):
            found.append(pulses)
    return found


def doublet_figures(time, differential, fires):
    """Doublet score, then lobes, swing and band energy of every doublet."""
    score, doublets = doublet.count_doublets(time, differential, fires, TRIGGER_WINDOW_S)
    result = [("doublets", score)]
    for positive, negative in doublets:
        start, stop = positive.start - 1e-9, negative.end + 2e-9
        result.append(("lobe_pos_ps", positive.width * 1e12))
        result.append(("lobe_neg_ps", negative.width * 1e12))
        result.append(("vpp_mv", doublet.peak_to_peak(time, differential, start, stop) * 1e3))
        result.append(("band_energy_pct",
                       doublet.band_energy_fraction(time, differential, start, stop) * 100))
    return result


def figures(waves, schedule, target):
    require(waves, REQUIRED)
    time = waves["time"]
    vdd = schedule["vdd"][0]
    level = vdd / 2
    differential = waves["v(outp)"] - waves["v(outn)"]
    result = doublet_figures(time, differential, schedule["fire"])

    # a record with no completed search reads as degenerate rather than printing nothing
    clock_edges = crossings(time, waves["v(clk)"], level, +1)
    completed = searches(time, waves["v(ring_en)"], waves["v(ready)"], level)
    if not completed:
        result.append(("trim_error_steps", trim.DEGENERATE))
    for pulses in completed:
        error, code, count = trim.search_error(time, waves["v(ring)"], waves["code"], clock_edges,
                                               pulses, target, level)
        result.append(("trim_error_steps", error))
        if code is not None:
            result.append(("final_code", code))
        # the ring's half period at the final code, which the lobes track
        if count is not None:
            result.append(("final_count", count))
            result.append(("final_half_ring_ps", trim.WINDOW_S / count / 2 * 1e12))
    return result


def plot(waves, schedule, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = waves["time"]
    fire = schedule["fire"][0]
    inside = (time > fire - 0.5e-9) & (time < fire + 3e-9)
    differential = waves["v(outp)"] - waves["v(outn)"]
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot((time[inside] - fire) * 1e9, differential[inside] * 1e3, color="tab:blue")
    axis.set_xlabel("time after TRIG (ns)")
    axis.set_ylabel("OUTP - OUTN (mV)")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--plot")
    args = parser.parse_args()
    folder = pathlib.Path(args.dir)
    try:
        schedule = read_schedule(folder / "schedule.txt", SCHEDULE_KEYS)
        waves = read_raw(folder / "pulser.raw")
        values = figures(waves, schedule, logic_target())
    except (WaveformError, doublet.MeasurementError) as error:
        print(f"pulser: {error}", file=sys.stderr)
        return 1
    for name, value in values:
        print(f"{name} = {value:.6g}")
    if args.plot:
        plot(waves, schedule, args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
