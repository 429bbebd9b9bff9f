import pathlib
import shutil
import sys

import numpy as np
import pytest

from measurements import single
from synthetic import doublet as make_doublet, record
from test_pulser import write_raw

CASES = pathlib.Path(__file__).parent / "cases"
SCHEDULE = "fire 2e-09\nvdd 1.2\n"


def _waves(starts, width=560e-12, negative_width=640e-12, height=0.45, negative_height=0.4):
    time = record(12e-9)
    differential = sum((make_doublet(time, start, width=width, negative_width=negative_width,
                                     height=height, negative_height=negative_height)
                        for start in starts), np.zeros_like(time))
    return {"time": time, "v(outp)": np.clip(differential, 0, None),
            "v(outn)": np.clip(-differential, 0, None)}


def _run(folder, capsys, *extra):
    argv = sys.argv
    sys.argv = ["single", "--dir", str(folder), *extra]
    try:
        code = single.main()
    finally:
        sys.argv = argv
    return code, capsys.readouterr()


def test_known_answer():
    table = dict(single.figures(_waves([2.3e-9]), {"fire": [2e-9], "vdd": [1.2]}))
    assert table["doublets"] == 1
    assert table["lobe_pos_ps"] == pytest.approx(560, abs=2)
    assert table["lobe_neg_ps"] == pytest.approx(640, abs=2)
    assert table["vpp_mv"] == pytest.approx(850, abs=2)
    assert table["band_energy_pct"] == pytest.approx(87.7, abs=0.5)


def test_swapped_outputs_score_no_doublet():
    waves = _waves([2.3e-9])
    waves["v(outp)"], waves["v(outn)"] = waves["v(outn)"], waves["v(outp)"]
    table = single.figures(waves, {"fire": [2e-9], "vdd": [1.2]})
    assert table == [("doublets", -1)]


def test_second_doublet_counts_against():
    table = dict(single.figures(_waves([2.3e-9, 7.3e-9]), {"fire": [2e-9], "vdd": [1.2]}))
    assert table["doublets"] == 0


def test_main_prints_and_plots(tmp_path, capsys):
    write_raw(tmp_path / "doublet.raw", _waves([2.3e-9]))
    (tmp_path / "schedule.txt").write_text(SCHEDULE)
    code, output = _run(tmp_path, capsys, "--plot", str(tmp_path / "doublet.png"))
    assert code == 0
    assert output.out.splitlines()[0] == "doublets = 1"
    assert (tmp_path / "doublet.png").stat().st_size > 0


@pytest.mark.parametrize("raw", ["cut_binary.raw", "garbled_ascii.raw", None])
def test_bad_waveform_fails(tmp_path, capsys, raw):
    if raw:
        shutil.copy(CASES / raw, tmp_path / "doublet.raw")
    (tmp_path / "schedule.txt").write_text(SCHEDULE)
    code, output = _run(tmp_path, capsys)
    assert code != 0
    assert output.out == ""


@pytest.mark.parametrize("schedule", ["schedule_garbled.txt", "schedule_no_vdd.txt", None])
def test_bad_schedule_fails(tmp_path, capsys, schedule):
    write_raw(tmp_path / "doublet.raw", _waves([2.3e-9]))
    if schedule:
        shutil.copy(CASES / schedule, tmp_path / "schedule.txt")
    code, output = _run(tmp_path, capsys)
    assert code != 0
    assert output.out == ""
