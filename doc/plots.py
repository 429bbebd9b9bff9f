"""Datasheet plots and figures from the pulser waveforms of a sign-off run.

usage: PYTHONPATH=. python3 doc/plots.py --dir RUN_FOLDER --run NAME [--out doc]
"""
import argparse
import pathlib
import sys

import numpy as np

from measurements import doublet, output, pulser, trim
from measurements.waveform import WaveformError, crossings, level_at, read_raw, read_schedule

CORNERS = ("typ", "slow_cold", "slow_hot", "fast_hot")
# fast_hot keeps the least energy in band, so it is the spectrum shown beside typ
SPECTRUM_CORNERS = ("typ", "fast_hot")
COLORS = {"typ": "tab:blue", "slow_cold": "tab:cyan", "slow_hot": "tab:orange",
          "fast_hot": "tab:red"}
# the wake wait and the first settling wait come before the first RING_EN pulse
SEARCH_LEAD_S = 2.5e-6
SIZE = (6.4, 3.4)
DPI = 100


class Corner:
    """The first armed doublet of one corner's pulser run, with its figures."""

    def __init__(self, folder, name):
        run = folder / "pulser" / name
        self.name = name
        self.schedule = read_schedule(run / "schedule.txt", pulser.SCHEDULE_KEYS)
        self.waves = read_raw(run / "pulser.raw")
        missing = [item for item in pulser.REQUIRED if item not in self.waves]
        if missing:
            raise WaveformError(f"{run}: waveform lacks {', '.join(missing)}")
        self.time = self.waves["time"]
        self.differential = self.waves["v(outp)"] - self.waves["v(outn)"]
        self.fire = self.schedule["fire"][0]
        _, found = doublet.count_doublets(self.time, self.differential, [self.fire],
                                          pulser.TRIGGER_WINDOW_S)
        if not found:
            raise doublet.MeasurementError(f"{run}: no clean doublet after the first trigger")
        self.group = found[0]
        positive, negative = self.group
        self.start, self.stop = positive.start - 1e-9, negative.end + 2e-9
        self.code = round(level_at(self.time, self.waves["code"], self.fire))
        self.band = doublet.band_energy_fraction(self.time, self.differential, self.start,
                                                 self.stop)
        self.delay, self.gap = output.doublet_timing(self.time, self.differential, self.fire,
                                                     self.group)
        self.delays = [self.trigger_delay(fire) for fire in self.schedule["fire"]]
        ready = crossings(self.time, self.waves["v(ready)"], self.schedule["vdd"][0] / 2, +1)
        if not len(ready):
            raise WaveformError(f"{run}: READY never rises")
        self.ready = ready[0]
        self.mode = output.common_mode(self.time, self.waves["v(outp)"], self.waves["v(outn)"],
                                       self.start, self.stop)

    def trigger_delay(self, fire):
        _, found = doublet.count_doublets(self.time, self.differential, [fire],
                                          pulser.TRIGGER_WINDOW_S)
        if not found:
            raise doublet.MeasurementError(f"{self.name}: no clean doublet after {fire:g} s")
        return output.doublet_timing(self.time, self.differential, fire, found[0])[0]

    def after_fire(self, span):
        return (self.time > self.fire) & (self.time < self.fire + span)


def figure(pyplot, title, size=SIZE, rows=1):
    drawing, axes = pyplot.subplots(rows, 1, figsize=size, dpi=DPI, sharex=True, squeeze=False)
    drawing.suptitle(title, fontsize=10)
    return drawing, axes[:, 0]


def save(drawing, path):
    drawing.tight_layout()
    drawing.savefig(path, dpi=DPI)
    print(f"wrote {path}")


def plot_doublets(pyplot, corners, run, path):
    names = [corner.name for corner in corners]
    if len(names) == len(CORNERS):
        shown = "the locked corners"
    elif len(names) == 1:
        shown = names[0]
    else:
        shown = ", ".join(names[:-1]) + " and " + names[-1]
    drawing, (axis,) = figure(pyplot, f"Doublet at {shown} ({run}, extracted core)")
    for corner in corners:
        inside = corner.after_fire(3.2e-9)
        label = f"{corner.name}, code {corner.code}"
        axis.plot((corner.time[inside] - corner.fire) * 1e9, corner.differential[inside] * 1e3,
                  color=COLORS[corner.name], label=label, linewidth=1.2)
    axis.set_xlabel("time after the start of the TRIG edge (ns)")
    axis.set_ylabel("OUTP - OUTN (mV)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="lower left")
    save(drawing, path)


def plot_spectra(pyplot, corners, run, path):
    drawing, (axis,) = figure(pyplot, f"Energy spectral density of one doublet ({run}, "
                                      "extracted core)")
    spectra = {}
    for corner in corners:
        if corner.name in SPECTRUM_CORNERS:
            spectra[corner.name] = (corner, output.energy_spectrum(
                corner.time, corner.differential, corner.start, corner.stop))
    reference = max(density.max() for _, (_, density) in spectra.values())
    for name in spectra:
        corner, (frequency, density) = spectra[name]
        shown = frequency <= 3e9
        level = 10 * np.log10(np.maximum(density[shown] / reference, 1e-12))
        axis.plot(frequency[shown] / 1e6, level, color=COLORS[name],
                  label=f"{name}, {corner.band * 100:.1f} % in band")
    axis.axvspan(output.BAND_HZ[0] / 1e6, output.BAND_HZ[1] / 1e6, color="tab:green",
                 alpha=0.12, label="100 to 960 MHz")
    axis.set_xlim(0, 3000)
    axis.set_ylim(-50, 3)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("energy density (dB to the peak)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="upper right")
    save(drawing, path)


def search_windows(corner):
    """(rise, fall, window or None, count or None, code) of every RING_EN pulse."""
    time, waves = corner.time, corner.waves
    level = corner.schedule["vdd"][0] / 2
    rises = crossings(time, waves["v(ring_en)"], level, +1)
    falls = crossings(time, waves["v(ring_en)"], level, -1)
    clock_edges = crossings(time, waves["v(clk)"], level, +1)
    rows = []
    for pulses in trim.group_pulses(rises, falls):
        for pulse in pulses:
            span = trim.window(clock_edges, pulse)
            count = None
            if span is not None:
                count = trim.ring_count(time, waves["v(ring)"], level, *span)
            code = round(level_at(time, waves["code"], 0.5 * sum(pulse)))
            rows.append((pulse[0], pulse[1], span, count, code))
    if not rows:
        raise WaveformError(f"{corner.name}: no RING_EN pulse in the run")
    return rows


def plot_search(pyplot, corner, run, target, path):
    rows = search_windows(corner)
    time, waves = corner.time, corner.waves

    # The pulser deck wakes from a long power-down, so the plot starts shortly before the
    # first RING_EN pulse instead of at 0.
    begin = max(0.0, rows[0][0] - SEARCH_LEAD_S)
    end = corner.ready + 0.6e-6
    shown = (time >= begin) & (time <= end)
    drawing, (code_axis, count_axis, logic_axis) = figure(
        pyplot, f"Trim search at {corner.name} ({run}, extracted core)", size=(6.4, 5.2),
        rows=3)
    for axis in (code_axis, count_axis, logic_axis):
        for _, _, span, count, _ in rows:
            if span is not None:
                axis.axvspan(span[0] * 1e6, span[1] * 1e6, color="0.85", linewidth=0)
        axis.grid(alpha=0.3)

    code_axis.plot(time[shown] * 1e6, waves["code"][shown], color="tab:blue")
    code_axis.set_ylabel("CODE")
    code_axis.set_ylim(-1, 32)
    code_axis.set_yticks([0, 8, 16, 24, 31])

    counts = [count for *_, count, _ in rows if count is not None]
    low, high = min(counts + [target]) - 25, max(counts + [target]) + 25
    for rise, fall, span, count, _ in rows:
        if count is None:
            count_axis.annotate("cut short", (0.5 * (rise + fall) * 1e6, low + 5), fontsize=7,
                                ha="center")
            continue
        count_axis.plot([span[0] * 1e6, span[1] * 1e6], [count, count], color="tab:purple",
                        linewidth=2.5)
        count_axis.annotate(f"{count:.1f}", (0.5 * sum(span) * 1e6, count), xytext=(0, 4),
                            textcoords="offset points", fontsize=7, ha="center")
    count_axis.axhline(target, color="black", linestyle="--", linewidth=0.8)
    count_axis.annotate(f"target {target}", (begin * 1e6 + 0.1, target), xytext=(0, 3),
                        textcoords="offset points", fontsize=7)
    count_axis.set_ylim(low, high)
    count_axis.set_ylabel("ring periods\nin 400 ns")

    logic_axis.plot(time[shown] * 1e6, waves["v(ring_en)"][shown], color="tab:green",
                    linewidth=0.8, label="RING_EN")
    logic_axis.plot(time[shown] * 1e6, waves["v(ready)"][shown], color="tab:red",
                    label="READY")
    logic_axis.set_ylabel("V")
    logic_axis.set_xlabel("time (us)")
    logic_axis.set_xlim(begin * 1e6, end * 1e6)
    logic_axis.legend(fontsize=8, loc="upper left")
    save(drawing, path)
    return rows


def plot_common_mode(pyplot, corner, run, path):
    drawing, (axis,) = figure(pyplot, f"Output common mode at {corner.name} ({run}, "
                                      "extracted core)")
    inside = corner.after_fire(3.2e-9)
    shifted = (corner.time[inside] - corner.fire) * 1e9
    outp, outn = corner.waves["v(outp)"][inside], corner.waves["v(outn)"][inside]
    axis.plot(shifted, outp * 1e3, color="tab:blue", linewidth=0.9, label="OUTP")
    axis.plot(shifted, outn * 1e3, color="tab:orange", linewidth=0.9, label="OUTN")
    axis.plot(shifted, (outp + outn) / 2 * 1e3, color="black", linewidth=1.8,
              label="(OUTP + OUTN)/2")
    axis.set_xlabel("time after the start of the TRIG edge (ns)")
    axis.set_ylabel("mV")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="upper right")
    save(drawing, path)


def report(corners, rows):
    print("corner     ready_us  code  delay_ps  gap_ps  pos_peak_mv  neg_peak_mv  band_pct  "
          "cm_peak_mv  cm_energy_ratio  cm_band_pct  cm_to_differential_in_band_db")
    for corner in corners:
        positive, negative = corner.group
        in_band = corner.mode.energy_ratio * corner.mode.band_share / corner.band
        print(f"{corner.name:10s} {corner.ready * 1e6:8.3f}  {corner.code:4d}  {corner.delay * 1e12:8.1f}  "
              f"{corner.gap * 1e12:6.1f}  {positive.peak * 1e3:11.1f}  "
              f"{negative.peak * 1e3:11.1f}  {corner.band * 100:8.2f}  "
              f"{corner.mode.peak * 1e3:10.1f}  {corner.mode.energy_ratio:15.3f}  "
              f"{corner.mode.band_share * 100:11.1f}  {10 * np.log10(in_band):29.1f}")
    print("delay_ps from the start of each trigger edge")
    for corner in corners:
        print(f"{corner.name:10s} " + " ".join(f"{delay * 1e12:7.1f}" for delay in corner.delays))
    print("search at typ: RING_EN rise_us fall_us window_us count code")
    for rise, fall, span, count, code in rows:
        window = "cut short" if span is None else f"{span[0] * 1e6:.3f}-{span[1] * 1e6:.3f}"
        figure_text = "-" if count is None else f"{count:.1f}"
        print(f"  {rise * 1e6:.3f} {fall * 1e6:.3f} {window} {figure_text} {code}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", required=True, help="the spec folder of a sign-off run")
    parser.add_argument("--run", required=True, help="the run's name, printed on every plot")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--corners", nargs="+", choices=CORNERS, default=list(CORNERS),
                        help="the corners to plot, typ among them (all four by default)")
    args = parser.parse_args()
    if "typ" not in args.corners:
        parser.error("--corners must hold typ, whose run gives the search and common-mode plots")
    folder, target_folder = pathlib.Path(args.dir), pathlib.Path(args.out)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    try:
        corners = [Corner(folder, name) for name in CORNERS if name in args.corners]
        typical = corners[0]
        target_folder.mkdir(parents=True, exist_ok=True)
        plot_doublets(pyplot, corners, args.run, target_folder / "doublet_corners.png")
        plot_spectra(pyplot, corners, args.run, target_folder / "doublet_spectrum.png")
        rows = plot_search(pyplot, typical, args.run, pulser.logic_target(),
                                  target_folder / "search_typ.png")
        plot_common_mode(pyplot, typical, args.run, target_folder / "common_mode_typ.png")
    except (WaveformError, doublet.MeasurementError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    report(corners, rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
