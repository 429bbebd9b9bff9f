import pathlib
import re
import shutil

import numpy as np
import pytest

from measurements import doublet, model
from measurements.waveform import WaveformError
from synthetic import doublet as make_doublet, record, trapezoid

CASES = pathlib.Path(__file__).resolve().parent / "cases"
ROOT = pathlib.Path(__file__).resolve().parent.parent
FIRE = 2e-9
RING = 10e-9
VDD = 1.2


def _pulser_waves(width=500e-12, negative_width=None, half_period=600e-12, static=10e-6,
                  charge=8e-12, swap=False):
    time = record(20e-9)
    lobe_start = FIRE + 50e-12 + 700e-12
    differential = make_doublet(time, lobe_start, width=width, gap=40e-12, edge=100e-12,
                                height=0.5, negative_width=negative_width)
    if swap:
        differential = -differential
    outp = 0.2 * np.abs(differential) / 0.5 + np.clip(differential, 0, None)
    outn = outp - differential
    ring = np.where((time > RING) & (np.floor((time - RING) / half_period) % 2 == 1), VDD, 0.0)

    # static current on VDD, and the doublet's charge spread over its first nanosecond, most of
    # it on VDDO
    current = np.full_like(time, static)
    output = np.zeros_like(time)
    burst = (time >= FIRE) & (time < FIRE + 1e-9)
    current[burst] += 0.25 * charge / 1e-9
    output[burst] += 0.75 * charge / 1e-9
    return {"time": time, "v(outp)": outp, "v(outn)": outn, "v(ring)": ring,
            "i(vvdd)": current, "i(vvddo)": output, "i(viref)": np.full_like(time, 5e-6)}


def test_pulser_figures_known_answers():
    figures = model.pulser_figures(_pulser_waves(), FIRE, RING, VDD)
    assert figures["lobe_pos_ps"] == pytest.approx(500, abs=1)
    assert figures["lobe_neg_ps"] == pytest.approx(500, abs=1)
    assert figures["delay_ps"] == pytest.approx(700, abs=1)
    assert figures["gap_ps"] == pytest.approx(140, abs=1)
    assert figures["rise_ps"] == pytest.approx(100, abs=1)
    assert figures["fall_ps"] == pytest.approx(100, abs=1)
    assert figures["high_v"] == pytest.approx(0.7, abs=0.01)
    assert figures["low_v"] == pytest.approx(0.2, abs=0.01)
    assert figures["vpp_mv"] == pytest.approx(1000, abs=5)
    assert figures["ring_half_ps"] == pytest.approx(600, abs=2)
    assert figures["supply_ua"] == pytest.approx(10, rel=1e-3)
    assert figures["static_ua"] == pytest.approx(15, rel=1e-3)
    assert figures["energy_pj"] == pytest.approx(8e-12 * VDD * 1e12, rel=0.01)


def test_pulser_figures_follow_width_and_period():
    figures = model.pulser_figures(_pulser_waves(width=1000e-12, negative_width=400e-12,
                                                 half_period=1200e-12), FIRE, RING, VDD)
    assert figures["lobe_pos_ps"] == pytest.approx(1000, abs=1)
    assert figures["lobe_neg_ps"] == pytest.approx(400, abs=1)
    assert figures["ring_half_ps"] == pytest.approx(1200, abs=3)


def test_swapped_lobes_fail():
    with pytest.raises(doublet.MeasurementError):
        model.pulser_figures(_pulser_waves(swap=True), FIRE, RING, VDD)


def test_stopped_ring_fails():
    waves = _pulser_waves()
    waves["v(ring)"] = np.zeros_like(waves["time"])
    with pytest.raises(doublet.MeasurementError):
        model.pulser_figures(waves, FIRE, RING, VDD)


@pytest.mark.parametrize("trace", ["i(viref)", "i(vvddo)"])
def test_missing_trace_fails(trace):
    waves = _pulser_waves()
    del waves[trace]
    with pytest.raises(WaveformError):
        model.pulser_figures(waves, FIRE, RING, VDD)


def test_fit_recovers_fixed_and_starved_part():
    codes = [2, 16, 29]
    values = [250 + 12000 / (24 + code) for code in codes]
    assert model.fit_starved(codes, values, 24) == pytest.approx((250, 12000), rel=1e-6)
    assert model.base_units(codes, [0.3 * (24 + code) for code in codes]) == pytest.approx(24)


def test_fit_refuses_a_delay_that_rises_with_code():
    with pytest.raises(model.BenchError):
        model.fit_starved([2, 16, 29], [400, 500, 600], 24)
    with pytest.raises(model.BenchError):
        model.base_units([2, 16, 29], [9, 8, 7])


def test_parameters_from_three_codes():
    per_code = {}
    for code in (2, 16, 29):
        per_code[code] = {"supply_ua": 0.3 * (24 + code), "ring_half_ps": 300 + 10000 / (24 + code),
                          "lobe_pos_ps": 250 + 11000 / (24 + code),
                          "lobe_neg_ps": 240 + 11500 / (24 + code), "delay_ps": 700 + code,
                          "gap_ps": 120, "rise_ps": 110, "fall_ps": 100, "high_v": 0.7,
                          "low_v": 0.2, "energy_pj": 8.5, "static_ua": 13.5}
    parameters = model.model_parameters(per_code, 1.2, 5.0)
    assert parameters["BASE_UNITS"] == pytest.approx(24)
    assert parameters["RING_FIXED_PS"] == pytest.approx(300)
    assert parameters["POS_STARVED_PS"] == pytest.approx(11000)
    assert parameters["NEG_FIXED_PS"] == pytest.approx(240)
    assert parameters["DELAY_PS"] == pytest.approx(716)


def test_lobe_error_takes_the_worse_lobe_in_either_order():
    transistors = {"lobe_pos_ps": 500, "lobe_neg_ps": 600}
    assert model.lobe_error_pct({"lobe_pos_ps": 550, "lobe_neg_ps": 606}, transistors) \
        == pytest.approx(10)
    assert model.lobe_error_pct({"lobe_pos_ps": 505, "lobe_neg_ps": 660}, transistors) \
        == pytest.approx(10)
    assert model.lobe_error_pct({"lobe_pos_ps": 1000, "lobe_neg_ps": 600}, transistors) \
        == pytest.approx(100)


def test_lobe_error_needs_both_lobes():
    with pytest.raises(model.BenchError):
        model.lobe_error_pct({"lobe_pos_ps": 500}, {"lobe_pos_ps": 500, "lobe_neg_ps": 500})


def test_model_wave_known_doublet():
    time, outp, outn = model.read_model_wave(CASES / "model_wave.txt")
    lobes = model.model_lobes(time, outp, outn, [1e-9])
    assert lobes["lobe_pos_ps"] == pytest.approx(550, abs=1)
    assert lobes["lobe_neg_ps"] == pytest.approx(560, abs=1)


def test_model_wave_missing_or_garbled_fails(tmp_path):
    with pytest.raises(WaveformError):
        model.read_model_wave(tmp_path / "none.txt")
    with pytest.raises(WaveformError):
        model.read_model_wave(CASES / "model_wave_garbled.txt")


def test_figures_missing_or_garbled_fail():
    assert model.parse_figures("code = 12\ntrim_ok = 1\n", ("code",)) == {"code": 12, "trim_ok": 1}
    with pytest.raises(model.BenchError):
        model.parse_figures("code = 12\n", ("code", "trim_ok"))
    with pytest.raises(model.BenchError):
        model.parse_figures("code = twelve\n", ("code",))


def product_target():
    """The search target of rtl/trim_ctrl.sv, which the model's trim_ctrl runs with."""
    found = re.findall(r"TARGET = 10'd(\d+)", (ROOT / "rtl" / "trim_ctrl.sv").read_text())
    assert len(found) == 1, "rtl/trim_ctrl.sv must set TARGET once"
    return int(found[0])


def test_model_search_and_lobes_in_icarus(tmp_path):
    # a ring whose count crosses the product's target with two counts to spare on each side: the
    # first fixed part, in steps of 1 ps about 300 ps, that keeps every code's count clear of it
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is needed to run the model")
    target = product_target()
    for ring_fixed in 300.0 + np.array([0] + [sign * step for step in range(1, 11) for sign in (1, -1)]):
        count = [400e3 / (2 * (ring_fixed + 9700 / (24 + code))) for code in range(32)]
        if all(abs(one - target) >= 2 for one in count):
            break
    assert count[0] < target - 2 < target + 2 < count[31]
    assert all(abs(one - target) >= 2 for one in count), "no test ring lies clear of the target"
    parameters = {"VDD_V": 1.2, "IREF_UA": 5.0, "BASE_UNITS": 24.0, "RING_FIXED_PS": ring_fixed,
                  "RING_STARVED_PS": 9700.0, "POS_FIXED_PS": 250.0, "POS_STARVED_PS": 11000.0,
                  "NEG_FIXED_PS": 200.0, "NEG_STARVED_PS": 13000.0, "DELAY_PS": 700.0,
                  "GAP_PS": 120.0, "RISE_PS": 110.0, "FALL_PS": 100.0, "HIGH_V": 0.7,
                  "LOW_V": 0.2, "ENERGY_PJ": 9.0, "STATIC_UA": 13.0}
    figures = model.run_model(tmp_path, parameters, triggers=2)
    expected = max(code for code in range(32) if count[code] <= target)
    assert figures["code"] == expected
    assert figures["doublets"] == 2
    assert figures["avg_power_uw"] == pytest.approx(9.0 + 1.2 * 13.0, rel=1e-3)
    time, outp, outn = model.read_model_wave(tmp_path / "model_wave.txt")
    lobes = model.model_lobes(time, outp, outn, [figures["trigger_ns_0"] * 1e-9,
                                                 figures["trigger_ns_1"] * 1e-9])
    assert lobes["lobe_pos_ps"] == pytest.approx(250 + 11000 / (24 + expected), abs=1)
    assert lobes["lobe_neg_ps"] == pytest.approx(200 + 13000 / (24 + expected), abs=1)
    assert np.max(outp - outn) == pytest.approx(0.5, abs=1e-3)
