import pathlib
import shutil
import sys

import numpy as np
import pytest

from measurements import power
from measurements.waveform import WaveformError
from synthetic import doublet as make_doublet, record
from test_pulser import write_raw

CASES = pathlib.Path(__file__).parent / "cases"
SCHEDULE = "fire 4e-09 1.4e-08\nvdd 1.2\nwindow 2e-09 2.2e-08\n"


def _waves(starts, length=24e-9):
    time = record(length)
    differential = sum((make_doublet(time, start) for start in starts), np.zeros_like(time))
    return {"time": time, "v(outp)": np.clip(differential, 0, None),
            "v(outn)": np.clip(-differential, 0, None)}


def _run(folder, capsys):
    argv = sys.argv
    sys.argv = ["power", "--dir", str(folder)]
    try:
        code = power.main()
    finally:
        sys.argv = argv
    return code, capsys.readouterr()


def test_two_doublets(tmp_path, capsys):
    write_raw(tmp_path / "power.raw", _waves([4.3e-9, 14.3e-9]))
    (tmp_path / "schedule.txt").write_text(SCHEDULE)
    code, output = _run(tmp_path, capsys)
    assert code == 0
    assert output.out.strip() == "doublets = 2"


def test_missing_doublet(tmp_path, capsys):
    write_raw(tmp_path / "power.raw", _waves([4.3e-9]))
    (tmp_path / "schedule.txt").write_text(SCHEDULE)
    code, output = _run(tmp_path, capsys)
    assert code == 0
    assert output.out.strip() == "doublets = 1"


def test_doublet_before_window_is_ignored():
    waves = _waves([0.3e-9, 4.3e-9, 14.3e-9])
    schedule = {"fire": [4e-9, 14e-9], "vdd": [1.2], "window": [2e-9, 22e-9]}
    assert power.figures(waves, schedule) == [("doublets", 2)]


def test_stray_lobe_in_window_counts_against():
    waves = _waves([4.3e-9, 14.3e-9, 9.3e-9])
    schedule = {"fire": [4e-9, 14e-9], "vdd": [1.2], "window": [2e-9, 22e-9]}
    assert power.figures(waves, schedule) == [("doublets", 1)]


@pytest.mark.parametrize("window", [[2e-9, 10e-9], [15e-9, 22e-9], [22e-9, 2e-9], [2e-9]])
def test_trigger_outside_window_fails(window):
    schedule = {"fire": [4e-9, 14e-9], "vdd": [1.2], "window": window}
    with pytest.raises(WaveformError):
        power.figures(_waves([4.3e-9, 14.3e-9]), schedule)


def test_short_record_fails():
    schedule = {"fire": [4e-9, 14e-9], "vdd": [1.2], "window": [2e-9, 22e-9]}
    with pytest.raises(WaveformError):
        power.figures(_waves([4.3e-9, 14.3e-9], length=16e-9), schedule)


@pytest.mark.parametrize("raw", ["cut_binary.raw", "garbled_ascii.raw", None])
def test_bad_waveform_fails(tmp_path, capsys, raw):
    if raw:
        shutil.copy(CASES / raw, tmp_path / "power.raw")
    (tmp_path / "schedule.txt").write_text(SCHEDULE)
    code, output = _run(tmp_path, capsys)
    assert code != 0
    assert output.out == ""


@pytest.mark.parametrize("schedule", ["schedule_garbled.txt", "power_no_window.txt", None])
def test_bad_schedule_fails(tmp_path, capsys, schedule):
    write_raw(tmp_path / "power.raw", _waves([4.3e-9, 14.3e-9]))
    if schedule:
        shutil.copy(CASES / schedule, tmp_path / "schedule.txt")
    code, output = _run(tmp_path, capsys)
    assert code != 0
    assert output.out == ""
