"""Records that are too long for the transistors: the spectrum of a 1 MHz pulse train and the
average power against pulse rate from the model, and the lobe width against code at each corner
from the model bench's runs of the extracted core.

usage: python3 -m measurements.model_records --runs RUN_FOLDER --out doc
"""
import argparse
import datetime
import os
import pathlib
import sys

import numpy as np

from measurements import model
from measurements.waveform import WaveformError

CORNERS = ("typ", "slow_cold", "slow_hot", "fast_hot")
# the centre of the lobe budget; the search's target count (rtl/trim_ctrl.sv, TARGET) sits a little
# above it at typ, so that the slow corners reach it
TARGET_LOBE_PS = 585.0
BAND_HZ = (100e6, 960e6)
TRAIN_RATE_HZ = 1e6
TRAIN_PULSES = 10
GRID_S = 2e-12
RATES_HZ = (1e4, 2e4, 5e4, 1e5, 2e5, 5e5, 1e6, 2e6, 5e6, 1e7)
RATE_PULSES = 5
ANTENNA_OHM = 100.0


def corner_figures(runs, corner):
    """Figures that the model bench printed at one corner, from its run folder."""
    log = pathlib.Path(runs) / corner / "spec" / "model" / corner / "command.log"
    if not log.is_file():
        raise WaveformError(f"no model bench run at {corner} ({log})")
    return model.parse_figures(log.read_text(), ("code", "lobe_error_pct", "param_base_units"))


def parameters_of(figures):
    names = ("VDD_V", "IREF_UA", "BASE_UNITS", "RING_FIXED_PS", "RING_STARVED_PS", "POS_FIXED_PS",
             "POS_STARVED_PS", "NEG_FIXED_PS", "NEG_STARVED_PS", "DELAY_PS", "GAP_PS", "RISE_PS",
             "FALL_PS", "HIGH_V", "LOW_V", "ENERGY_PJ", "STATIC_UA")
    missing = [name for name in names if f"param_{name.lower()}" not in figures]
    if missing:
        raise WaveformError(f"the model bench printed no {', '.join(missing)}")
    return {name: figures[f"param_{name.lower()}"] for name in names}


def held_record(time, value, start, stop, step=GRID_S):
    """The model's output on a uniform grid; each value holds until the next event."""
    grid = np.arange(start, stop, step)
    index = np.searchsorted(time, grid, side="right") - 1
    return grid, np.where(index >= 0, value[np.clip(index, 0, None)], 0.0)


def band_psd(differential, step, resolution_hz=1e6):
    """Power into the antenna in bins of resolution_hz, in dBm, and the in-band share."""
    length = len(differential)
    spectrum = np.abs(np.fft.rfft(differential)) ** 2
    frequency = np.fft.rfftfreq(length, step)
    # one-sided mean power of each bin into the antenna
    power = spectrum / length ** 2 / ANTENNA_OHM
    power[1:-1] *= 2
    total = power.sum()
    if total <= 0:
        raise WaveformError("the pulse train holds no energy")
    inside = (frequency >= BAND_HZ[0]) & (frequency <= BAND_HZ[1])
    edges = np.arange(0, 3e9 + resolution_hz, resolution_hz)
    binned = np.histogram(frequency, bins=edges, weights=power)[0]
    with np.errstate(divide="ignore"):
        dbm = 10 * np.log10(binned / 1e-3)
    return edges[:-1] + resolution_hz / 2, dbm, float(power[inside].sum() / total)


def train_psd(folder, parameters):
    figures = model.run_model(folder, parameters, triggers=TRAIN_PULSES,
                              period_ps=1e12 / TRAIN_RATE_HZ, wave="train_wave.txt")
    time, outp, outn = model.read_model_wave(folder / "train_wave.txt")
    start = figures["trigger_ns_0"] * 1e-9
    grid, differential = held_record(time, outp - outn, start, start + TRAIN_PULSES / TRAIN_RATE_HZ)
    frequency, dbm, share = band_psd(differential, GRID_S)
    return frequency, dbm, share


def power_sweep(folder, parameters):
    powers = []
    for rate in RATES_HZ:
        figures = model.run_model(folder, parameters, triggers=RATE_PULSES, period_ps=1e12 / rate,
                                  wave="/dev/null")
        if figures["doublets"] != RATE_PULSES:
            raise WaveformError(f"the model gave {figures['doublets']:.0f} doublets at {rate:g} Hz")
        powers.append(figures["avg_power_uw"])
    return np.array(powers)


def lobe_table(runs):
    rows = []
    for corner in CORNERS:
        figures = corner_figures(runs, corner)
        parameters = parameters_of(figures)
        for code in model.FIT_CODES:
            rows.append((corner, code, "extracted", figures[f"blocks_lobe_pos_ps_c{code}"],
                         figures[f"blocks_lobe_neg_ps_c{code}"]))
        chosen = int(figures["code"])
        rows.append((corner, chosen, "extracted at the model's code", figures["core_lobe_pos_ps"],
                     figures["core_lobe_neg_ps"]))
        for code in range(32):
            rows.append((corner, code, "model",
                         parameters["POS_FIXED_PS"] + parameters["POS_STARVED_PS"]
                         / (parameters["BASE_UNITS"] + code),
                         parameters["NEG_FIXED_PS"] + parameters["NEG_STARVED_PS"]
                         / (parameters["BASE_UNITS"] + code)))
    return rows


def plot(out, source, frequency, dbm, share, powers, lobes):
    import matplotlib
    import matplotlib.ticker
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    shown = frequency <= 2e9
    axis.plot(frequency[shown] / 1e6, dbm[shown], linewidth=0.8)
    axis.axvspan(BAND_HZ[0] / 1e6, BAND_HZ[1] / 1e6, color="tab:green", alpha=0.12,
                 label="100 to 960 MHz")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power in 1 MHz (dBm)")
    axis.set_title(f"model: 1 MHz pulse train into 100 ohm, {100 * share:.1f} % in band",
                   fontsize=9)
    axis.text(0.99, 0.02, source, transform=axis.transAxes, ha="right", fontsize=6)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "model_psd.png")
    plt.close(figure)

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.loglog(np.array(RATES_HZ) / 1e3, powers, marker="o")
    axis.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axis.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.set_yticks([10, 20, 50, 100])
    axis.set_xlabel("pulse rate (kHz)")
    axis.set_ylabel("average supply power (uW)")
    axis.set_title("model: average power against pulse rate", fontsize=9)
    axis.text(0.99, 0.02, source, transform=axis.transAxes, ha="right", fontsize=6)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out / "model_power.png")
    plt.close(figure)

    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for number, corner in enumerate(CORNERS):
        color = f"C{number}"
        curve = [row for row in lobes if row[0] == corner and row[2] == "model"]
        axis.plot([row[1] for row in curve], [row[3] for row in curve], color=color, linewidth=0.8,
                  label=f"{corner}, model fit")
        points = [row for row in lobes if row[0] == corner and row[2] == "extracted"]
        axis.plot([row[1] for row in points], [row[3] for row in points], "o", color=color)
        chosen = [row for row in lobes if row[0] == corner and row[2] != "model"
                  and row[2] != "extracted"]
        axis.plot([row[1] for row in chosen], [row[3] for row in chosen], "s", color=color,
                  markerfacecolor="none", markersize=9)
    axis.axhspan(500, 700, color="tab:green", alpha=0.08)
    axis.axhline(TARGET_LOBE_PS, color="gray", linestyle="--", linewidth=0.8,
                 label=f"{TARGET_LOBE_PS:.0f} ps, the centre of the lobe budget")
    axis.set_xlabel("CODE")
    axis.set_ylabel("positive lobe width (ps)")
    axis.set_title("lobe against code: extracted core (dots), at the search's code (squares)",
                   fontsize=9)
    axis.text(0.99, 0.98, "model bench runs of the extracted core, bank and trigger buffer "
              "as schematics", transform=axis.transAxes, ha="right", va="top", fontsize=6)
    axis.legend(fontsize=7, loc="lower left")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "model_lobes.png")
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", required=True, help="folder with the model bench's corner runs")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    runs = pathlib.Path(args.runs)
    out = pathlib.Path(args.out)
    work = runs / "records"
    work.mkdir(parents=True, exist_ok=True)
    try:
        figures = corner_figures(runs, "typ")
        parameters = parameters_of(figures)
        stamp = datetime.datetime.fromtimestamp(
            (runs / "typ" / "spec" / "model" / "typ" / "command.log").stat().st_mtime,
            datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        source = f"parameters from the model bench at typ, {runs / 'typ'}, {stamp}"
        frequency, dbm, share = train_psd(work.resolve(), parameters)
        powers = power_sweep(work.resolve(), parameters)
        lobes = lobe_table(runs)
    except (WaveformError, model.BenchError, OSError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1

    out.mkdir(parents=True, exist_ok=True)
    shown = frequency <= 3e9
    with open(out / "model_psd.csv", "w") as table:
        table.write(f"# written by measurements.model_records (make model): model, {source}; "
                    f"1 MHz train of {TRAIN_PULSES} doublets into 100 ohm\n")
        table.write("frequency_mhz,power_dbm_per_mhz\n")
        for f, value in zip(frequency[shown], dbm[shown]):
            table.write(f"{f / 1e6:.1f},{value:.2f}\n")
    with open(out / "model_power.csv", "w") as table:
        table.write(f"# written by measurements.model_records (make model): model, {source}\n")
        table.write("rate_hz,avg_power_uw\n")
        for rate, power in zip(RATES_HZ, powers):
            table.write(f"{rate:g},{power:.4f}\n")
    with open(out / "model_lobes.csv", "w") as table:
        table.write(f"# written by measurements.model_records (make model): model bench runs in {runs}; "
                    "extracted core with the bank and trigger buffer "
                    "as schematics, and the model's fit\n")
        table.write("corner,code,source,lobe_pos_ps,lobe_neg_ps\n")
        for corner, code, kind, positive, negative in lobes:
            table.write(f"{corner},{code},{kind},{positive:.2f},{negative:.2f}\n")
    plot(out, source, frequency, dbm, share, powers, lobes)
    print(f"band_energy_pct = {100 * share:.4g}")
    for rate, power in zip(RATES_HZ, powers):
        print(f"avg_power_uw_{rate:g}hz = {power:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
