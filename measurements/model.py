"""Model bench: parameters from runs of the drawn blocks at fixed codes, the search in the model,
and the model's lobes against the extracted core at the model's own code.

usage: python3 -m measurements.model [--dir RUN_FOLDER]
"""
import argparse
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from measurements import doublet
from measurements.waveform import WaveformError, crossings, read_raw, read_schedule, require

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "model" / "pulser_code.sp"
MODEL_SOURCES = ["rtl/trim_ctrl.sv", "model/lompulse_ring.sv", "model/lompulse.sv",
                 "model/lompulse_bench.sv"]
FIT_CODES = (2, 16, 29)
PARAMETER_CODE = 16
DOUBLET_WINDOW_S = 4e-9
TRIGGER_EDGE_S = 100e-12


class BenchError(RuntimeError):
    pass


# transistor records

def pulser_figures(waves, fire, ring_start, vdd):
    """Lobes, levels, edges, ring half period, static current and doublet energy of one run."""
    require(waves, ("time", "v(outp)", "v(outn)", "v(ring)", "i(vvdd)", "i(vvddo)", "i(viref)"))
    time = waves["time"]
    outp, outn = waves["v(outp)"], waves["v(outn)"]
    differential = outp - outn
    score, groups = doublet.count_doublets(time[time < ring_start], differential[time < ring_start],
                                           [fire], DOUBLET_WINDOW_S)
    if score != 1:
        raise doublet.MeasurementError(f"{score} clean doublets for one trigger")
    positive, negative = groups[0]
    figures = {"lobe_pos_ps": positive.width * 1e12, "lobe_neg_ps": negative.width * 1e12}

    # half-peak and 10/90 crossings of each lobe
    def edges(lobe):
        signed = lobe.sign * differential
        inside = (time >= lobe.start - 1e-9) & (time <= lobe.end + 1e-9)
        t, v = time[inside], signed[inside]
        marks = {}
        for share in (0.1, 0.5, 0.9):
            rising = crossings(t, v, share * lobe.peak, 1)
            falling = crossings(t, v, share * lobe.peak, -1)
            if len(rising) == 0 or len(falling) == 0:
                raise doublet.MeasurementError("a lobe edge does not cross its own levels")
            marks[share] = (rising[0], falling[-1])
        return marks

    pos_marks, neg_marks = edges(positive), edges(negative)
    figures["delay_ps"] = (pos_marks[0.5][0] - fire - TRIGGER_EDGE_S / 2) * 1e12
    figures["gap_ps"] = (neg_marks[0.5][0] - pos_marks[0.5][1]) * 1e12
    both = (pos_marks, neg_marks)
    figures["rise_ps"] = np.mean([marks[0.9][0] - marks[0.1][0] for marks in both]) / 0.8e-12
    figures["fall_ps"] = np.mean([marks[0.1][1] - marks[0.9][1] for marks in both]) / 0.8e-12

    # levels of the driven and the other output at each lobe's peak
    inside_pos = (time > positive.start) & (time < positive.end)
    inside_neg = (time > negative.start) & (time < negative.end)
    peak_pos = time[np.argmax(np.where(inside_pos, differential, -np.inf))]
    peak_neg = time[np.argmin(np.where(inside_neg, differential, np.inf))]
    figures["high_v"] = 0.5 * (np.interp(peak_pos, time, outp) + np.interp(peak_neg, time, outn))
    figures["low_v"] = 0.5 * (np.interp(peak_pos, time, outn) + np.interp(peak_neg, time, outp))
    figures["vpp_mv"] = (positive.peak + negative.peak) * 1e3

    # ring half period from the second rising edge on
    rises = crossings(time, waves["v(ring)"], 0.5 * vdd, 1)
    rises = rises[rises > ring_start]
    if len(rises) < 3:
        raise doublet.MeasurementError(f"the ring gave {len(rises)} rising edges")
    figures["ring_half_ps"] = (rises[-1] - rises[1]) / (2 * (len(rises) - 2)) * 1e12

    # static current of the VDD and VDDO pins before the trigger, and the doublet's energy above it
    current = waves["i(vvdd)"] + waves["i(vvddo)"]
    pin = waves["i(viref)"]
    quiet = (time > fire - 1.5e-9) & (time < fire - 0.2e-9)
    if np.count_nonzero(quiet) < 2:
        raise doublet.MeasurementError("no quiet stretch before the trigger")
    static = np.trapezoid(current[quiet], time[quiet]) / (time[quiet][-1] - time[quiet][0])
    figures["supply_ua"] = static * 1e6
    figures["static_ua"] = (static + float(np.mean(pin[quiet]))) * 1e6
    active = (time >= fire - 0.2e-9) & (time <= ring_start - 0.5e-9)
    charge = np.trapezoid(current[active] - static, time[active])
    figures["energy_pj"] = charge * vdd * 1e12
    return figures


def fit_starved(codes, values, base):
    """Least-squares FIXED and STARVED of FIXED + STARVED / (base + code)."""
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(codes) < 2 or len(codes) != len(values):
        raise BenchError("a fit needs two codes or more, each with a value")
    matrix = np.column_stack([np.ones_like(codes), 1.0 / (base + codes)])
    (fixed, starved), *_ = np.linalg.lstsq(matrix, values, rcond=None)
    if starved <= 0:
        raise BenchError("the delay does not fall as the code rises")
    return float(fixed), float(starved)


def base_units(codes, supply_ua):
    """Units of the fixed leg, from a supply current that is proportional to base + code."""
    slope, intercept = np.polyfit(np.asarray(codes, dtype=float),
                                  np.asarray(supply_ua, dtype=float), 1)
    if slope <= 0 or intercept <= 0:
        raise BenchError("the bank's current does not rise with the code")
    return float(intercept / slope)


def model_parameters(per_code, vdd, iref_ua):
    codes = sorted(per_code)
    base = base_units(codes, [per_code[code]["supply_ua"] for code in codes])
    parameters = {"VDD_V": vdd, "IREF_UA": iref_ua, "BASE_UNITS": base}
    for key, name in (("ring_half_ps", "RING"), ("lobe_pos_ps", "POS"), ("lobe_neg_ps", "NEG")):
        fixed, starved = fit_starved(codes, [per_code[code][key] for code in codes], base)
        parameters[f"{name}_FIXED_PS"] = fixed
        parameters[f"{name}_STARVED_PS"] = starved
    middle = per_code.get(PARAMETER_CODE, per_code[codes[len(codes) // 2]])
    for key in ("delay_ps", "gap_ps", "rise_ps", "fall_ps", "high_v", "low_v"):
        parameters[key.upper()] = middle[key]
    parameters["ENERGY_PJ"] = middle["energy_pj"]
    parameters["STATIC_UA"] = middle["static_ua"]
    return parameters


def lobe_error_pct(model, transistors):
    """Worst of both lobes, |model - transistors| / transistors, in percent."""
    worst = 0.0
    for key in ("lobe_pos_ps", "lobe_neg_ps"):
        if key not in model or key not in transistors:
            raise BenchError(f"no {key} to compare")
        if transistors[key] <= 0:
            raise BenchError(f"{key} of the transistors is not positive")
        worst = max(worst, abs(model[key] - transistors[key]) / transistors[key] * 100)
    return worst


# the model's record: time in ps, OUTP and OUTN in volts, one line each time they move

def read_model_wave(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveformError(f"no model waveform {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise WaveformError(f"{path}: garbled model waveform") from error
    if table.shape[0] < 2 or table.shape[1] != 3:
        raise WaveformError(f"{path}: not a model waveform of time, OUTP and OUTN")
    time = table[:, 0] * 1e-12
    keep = np.concatenate([np.diff(time) > 0, [True]])
    return time[keep], table[keep, 1], table[keep, 2]


def model_lobes(time, outp, outn, triggers):
    """Lobes of the first of the model's doublets, once every trigger has given one."""
    score, groups = doublet.count_doublets(time, outp - outn, triggers, DOUBLET_WINDOW_S)
    if score != len(triggers):
        raise doublet.MeasurementError(
            f"the model gave {score} clean doublets for {len(triggers)} triggers")
    positive, negative = groups[0]
    return {"lobe_pos_ps": positive.width * 1e12, "lobe_neg_ps": negative.width * 1e12}


def parse_figures(text, required):
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z0-9_]+) = (\S+)\s*", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise BenchError(f"garbled figure line '{line}'") from error
    for name in required:
        if name not in figures:
            raise BenchError(f"no '{name}' line")
    return figures


# runs

def spice_init(folder):
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {kit / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi",
                                                 "mosvar.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(folder, name, pulser, codes, extra_include=None):
    body = DECK.read_text().splitlines()
    title, rest = body[0], "\n".join(body[1:])
    rest = rest.replace("PULSER", pulser).replace("CODES", " ".join(str(code) for code in codes))
    includes = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                str(ROOT / "benches" / "fixtures.inc")]
    if extra_include:
        includes.append(str(extra_include))
    deck = folder / f"{name}.sp"
    deck.write_text(title + "\n" + "".join(f".include {path}\n" for path in includes) + rest + "\n")
    for code in codes:
        (folder / f"pulser_c{code}").unlink(missing_ok=True)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|Timestep too small",
                                           text, flags=re.M | re.I):
        raise BenchError(f"ngspice failed on {deck} (see {name}.log)")
    schedule = read_schedule(folder / "schedule.txt", ("fire", "ring"))
    vdd = float(os.environ["SIGNOFF_VDD"])
    per_code = {}
    for code in codes:
        raw = folder / f"pulser_c{code}"
        renamed = folder / f"{name}_c{code}.raw"
        if not raw.is_file():
            raise WaveformError(f"{deck.name} wrote no record for code {code}")
        raw.replace(renamed)
        per_code[code] = pulser_figures(read_raw(renamed), schedule["fire"][0],
                                        schedule["ring"][0], vdd)
    return per_code


def run_model(folder, parameters, triggers=1, period_ps=1e6, wave="model_wave.txt"):
    vvp = folder / "model.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-o", str(vvp), "-s", "lompulse_bench"]
    command += [f"-Plompulse_bench.{key}={value:.9g}" for key, value in parameters.items()]
    command += [str(ROOT / source) for source in MODEL_SOURCES]
    built = subprocess.run(command, capture_output=True, text=True)
    if built.returncode != 0:
        raise BenchError(f"iverilog failed: {built.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(vvp), f"+wave={wave}", f"+triggers={triggers}",
                          f"+period_ps={period_ps:.6g}"],
                         cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout or "ERROR" in run.stdout:
        raise BenchError("the model run failed (see model.log)")
    return parse_figures(run.stdout, ("code", "trim_ok", "doublets", "avg_power_uw")
                         + tuple(f"trigger_ns_{pulse}" for pulse in range(triggers)))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args()
    folder = pathlib.Path(args.dir).resolve()
    try:
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_IREF", "PDK_ROOT"):
            if not os.environ.get(name):
                raise BenchError(f"{name} is not set")
        vdd = float(os.environ["SIGNOFF_VDD"])
        iref_ua = float(os.environ["SIGNOFF_IREF"]) * 1e6
        spice_init(folder)

        # the extracted core, with the bank and trigger buffer as schematics, at three codes
        blocks = run_deck(folder, "blocks", "transmitter", FIT_CODES, ROOT / "cells" / "pulser.sp")
        parameters = model_parameters(blocks, vdd, iref_ua)

        # the model's own search, then one trigger at 1 MHz
        model = run_model(folder, parameters, triggers=2)
        if model["doublets"] != 2:
            raise BenchError(f"the model gave {model['doublets']:.0f} doublets for two triggers")
        code = int(model["code"])
        time, outp, outn = read_model_wave(folder / "model_wave.txt")
        lobes = model_lobes(time, outp, outn,
                            [model["trigger_ns_0"] * 1e-9, model["trigger_ns_1"] * 1e-9])

        # the extracted core at the model's code
        core = run_deck(folder, "core", "transmitter", (code,), ROOT / "cells" / "pulser.sp")[code]
    except (BenchError, WaveformError, doublet.MeasurementError, subprocess.TimeoutExpired,
            OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    results = [("lobe_error_pct", lobe_error_pct(lobes, core)),
               ("code", code), ("trim_ok", model["trim_ok"]),
               ("lobe_pos_ps", lobes["lobe_pos_ps"]), ("lobe_neg_ps", lobes["lobe_neg_ps"]),
               ("core_lobe_pos_ps", core["lobe_pos_ps"]), ("core_lobe_neg_ps", core["lobe_neg_ps"]),
               ("core_vpp_mv", core["vpp_mv"]), ("model_power_1mhz_uw", model["avg_power_uw"])]
    for code_fit in FIT_CODES:
        for key in ("lobe_pos_ps", "lobe_neg_ps", "ring_half_ps"):
            results.append((f"blocks_{key}_c{code_fit}", blocks[code_fit][key]))
    results += [(f"param_{key.lower()}", value) for key, value in parameters.items()]
    for name, value in results:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
