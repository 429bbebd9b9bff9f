import pathlib
import shutil

import numpy as np
import pytest

from measurements import pulser, trim
from measurements.waveform import WaveformError, read_raw, read_schedule
from synthetic import doublet as make_doublet

CASES = pathlib.Path(__file__).parent / "cases"


def write_raw(path, waves):
    names = list(waves)
    points = len(waves[names[0]])
    header = ["Title: synthetic", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Binary:")
    table = np.column_stack([np.asarray(waves[name], dtype="<f8") for name in names])
    path.write_bytes(("\n".join(header) + "\n").encode() + table.tobytes())


def test_ascii_raw():
    waves = read_raw(CASES / "short_ascii.raw")
    assert list(waves) == ["time", "v(outp)"]
    assert waves["v(outp)"][1] == pytest.approx(0.5)


def test_binary_raw_round_trip(tmp_path):
    write_raw(tmp_path / "a.raw", {"time": [0, 1e-12, 2e-12], "v(outp)": [0, 0.25, 1.0]})
    waves = read_raw(tmp_path / "a.raw")
    assert waves["v(outp)"][1] == pytest.approx(0.25)


@pytest.mark.parametrize("name", ["cut_binary.raw", "garbled_ascii.raw", "missing.raw",
                                  "schedule.txt"])
def test_bad_raw_fails(name):
    with pytest.raises(WaveformError):
        read_raw(CASES / name)


@pytest.mark.parametrize("name", ["schedule_garbled.txt", "schedule_no_vdd.txt",
                                  "no_schedule.txt"])
def test_bad_schedule_fails(name):
    with pytest.raises(WaveformError):
        read_schedule(CASES / name, pulser.SCHEDULE_KEYS)


def test_good_schedule():
    schedule = read_schedule(CASES / "schedule.txt", pulser.SCHEDULE_KEYS)
    assert schedule["fire"] == [2e-9, 12e-9, 25e-9]


def _bench_waves():
    # three doublets, and one search whose RING_EN pulses once for each of its five trials, 23
    # cycles apart as with 13 settling cycles; it keeps code 15 at 305 periods and drops 16 at 311
    step = 5e-12
    clock_period = 50e-9
    time = np.arange(0, 10.2e-6, step)
    clock = np.where((time / clock_period) % 1.0 < 0.5, 0.0, 1.2)
    clock_edges = np.arange(clock_period / 2, 10.2e-6, clock_period)
    ring = np.zeros_like(time)
    ring_enable = np.zeros_like(time)
    trials = [(16, 311), (8, 281), (12, 293), (14, 299), (15, 305)]
    code = np.full_like(time, 16.0)
    for index, (trial, count) in enumerate(trials):
        edge = 40 + 23 * index
        rise = clock_edges[edge] + 1e-9
        start, stop, fall = clock_edges[edge], clock_edges[edge + 8], clock_edges[edge + 9] + 1e-9
        ring_enable[(time >= rise) & (time < fall)] = 1.2
        period = 400e-9 / count
        inside = (time >= start) & (time < stop)
        ring[inside] = np.where(((time[inside] - start) / period) % 1.0 < 0.5, 1.2, 0.0)
        code[time >= fall + clock_period] = trials[index + 1][0] if index + 1 < len(trials) else 15
    ready = np.where(time >= fall + 2 * clock_period, 1.2, 0.0)
    fires = [9.9e-6, 10.0e-6, 10.1e-6]
    differential = sum(make_doublet(time, fire + 0.3e-9) for fire in fires)
    return {"time": time, "v(outp)": np.clip(differential, 0, None),
            "v(outn)": np.clip(-differential, 0, None), "v(ring)": ring, "v(clk)": clock,
            "v(ring_en)": ring_enable, "v(ready)": ready, "code": code}, fires


def test_pulser_figures_known_answers(tmp_path):
    waves, fires = _bench_waves()
    write_raw(tmp_path / "pulser.raw", waves)
    (tmp_path / "schedule.txt").write_text(
        "fire " + " ".join(str(fire) for fire in fires) + "\nvdd 1.2\n")
    values = pulser.figures(read_raw(tmp_path / "pulser.raw"),
                            read_schedule(tmp_path / "schedule.txt", pulser.SCHEDULE_KEYS), 310)
    names = [name for name, _ in values]
    table = dict(values)
    assert table["doublets"] == 3
    assert names.count("lobe_pos_ps") == 3
    assert table["lobe_pos_ps"] == pytest.approx(600, abs=3)
    assert table["lobe_neg_ps"] == pytest.approx(600, abs=3)
    assert table["vpp_mv"] == pytest.approx(900, abs=5)
    assert table["trim_error_steps"] == pytest.approx(5 / 6, abs=0.05)
    assert table["final_code"] == 15


def test_pulser_main_fails_on_missing_files(tmp_path, capsys):
    shutil.copy(CASES / "schedule.txt", tmp_path / "schedule.txt")
    import sys
    argv = sys.argv
    sys.argv = ["pulser", "--dir", str(tmp_path)]
    try:
        assert pulser.main() == 1
    finally:
        sys.argv = argv
    assert "no waveform file" in capsys.readouterr().err


def test_pulser_needs_every_vector(tmp_path):
    waves, fires = _bench_waves()
    del waves["v(ring)"]
    write_raw(tmp_path / "pulser.raw", waves)
    with pytest.raises(WaveformError):
        pulser.figures(read_raw(tmp_path / "pulser.raw"),
                       read_schedule(CASES / "schedule.txt", pulser.SCHEDULE_KEYS), 310)


def test_logic_target_from_rtl(tmp_path):
    assert 200 < pulser.logic_target() < 400
    source = tmp_path / "trim_ctrl.sv"
    source.write_text("module trim_ctrl #(parameter logic [9:0] TARGET = 10'd301) ();\nendmodule\n")
    assert pulser.logic_target(source) == 301
    source.write_text("module trim_ctrl ();\nendmodule\n")
    with pytest.raises(WaveformError):
        pulser.logic_target(source)
    with pytest.raises(WaveformError):
        pulser.logic_target(tmp_path / "missing.sv")


def test_aborted_search_is_passed_over(tmp_path):
    # a RING_EN pulse cut short by PD, well before the whole search, with no READY after it
    waves, fires = _bench_waves()
    time = waves["time"]
    waves["v(ring_en)"][(time >= 0.2e-6) & (time < 0.35e-6)] = 1.2
    schedule = {"fire": fires, "vdd": [1.2]}
    table = dict(pulser.figures(waves, schedule, 310))
    assert table["trim_error_steps"] == pytest.approx(5 / 6, abs=0.05)
    assert table["final_code"] == 15


def test_no_completed_search_reads_degenerate():
    waves, fires = _bench_waves()
    waves["v(ready)"][:] = 0.0
    values = pulser.figures(waves, {"fire": fires, "vdd": [1.2]}, 310)
    assert ("trim_error_steps", trim.DEGENERATE) in values
    assert "final_code" not in dict(values)


def test_pulse_during_search_costs_a_doublet():
    waves, fires = _bench_waves()
    time = waves["time"]
    stray = make_doublet(time, 3e-6)
    waves["v(outp)"] = waves["v(outp)"] + np.clip(stray, 0, None)
    waves["v(outn)"] = waves["v(outn)"] + np.clip(-stray, 0, None)
    table = dict(pulser.figures(waves, {"fire": fires, "vdd": [1.2]}, 310))
    assert table["doublets"] == 2


def test_pulse_from_held_trigger_costs_a_doublet():
    # a long lobe group while TRIG is held high across the wake is tied to no trigger
    waves, fires = _bench_waves()
    stray = make_doublet(waves["time"], 1e-6, width=900e-12)
    waves["v(outp)"] = waves["v(outp)"] + np.clip(stray, 0, None)
    waves["v(outn)"] = waves["v(outn)"] + np.clip(-stray, 0, None)
    table = dict(pulser.figures(waves, {"fire": fires, "vdd": [1.2]}, 310))
    assert table["doublets"] == 2


def test_plot_writes_a_png(tmp_path):
    waves, fires = _bench_waves()
    pulser.plot(waves, {"fire": fires, "vdd": [1.2]}, tmp_path / "doublet.png")
    assert (tmp_path / "doublet.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_ready_after_a_long_settling_time():
    # twelve settling cycles put READY 650 ns after RING_EN falls; 1.5 us is no longer this search
    waves, fires = _bench_waves()
    time = waves["time"]
    first_ready = time[np.argmax(waves["v(ready)"] > 0.6)]
    for delay, expected in ((550e-9, 15), (1.5e-6, None)):
        shifted = dict(waves)
        shifted["v(ready)"] = np.where(time >= first_ready + delay, 1.2, 0.0)
        table = dict(pulser.figures(shifted, {"fire": fires, "vdd": [1.2]}, 310))
        assert table.get("final_code") == expected
