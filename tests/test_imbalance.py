import numpy as np
import pytest

from measurements import doublet, imbalance
from measurements.waveform import WaveformError
from synthetic import doublet as make_doublet, record, trapezoid

VDD = 1.2
FIRES = [2e-9, 12e-9]
NAMES = ["area_imbalance_pct", "lobe_pos_ps", "lobe_neg_ps", "width_difference_ps", "lobe_gap_ps"]


def _glitch(time, starts, gaps, width=600e-12, edge=60e-12):
    # P and N of the glitch generator: a full-swing pulse each, N starting gap after P ends
    positive = sum(trapezoid(time, start, width, edge, VDD) for start in starts)
    negative = sum(trapezoid(time, start + width + gap, width, edge, VDD)
                   for start, gap in zip(starts, gaps))
    return positive, negative


def _waves(differential, gaps=(40e-12, 40e-12)):
    time = record(20e-9)
    positive, negative = _glitch(time, [2.1e-9, 12.1e-9], gaps)
    return {"time": time, "v(outp)": np.clip(differential(time), 0, None),
            "v(outn)": np.clip(-differential(time), 0, None),
            "v(xcore.p)": positive, "v(xcore.n)": negative}


def _heights(first, second, gaps=(40e-12, 40e-12)):
    return _waves(lambda time: make_doublet(time, 2.3e-9, height=first[0], negative_height=first[1])
                  + make_doublet(time, 12.3e-9, height=second[0], negative_height=second[1]), gaps)


def _widths(first, second):
    # (positive, negative) half-peak widths of a doublet at 2.3 ns and one at 12.3 ns
    return _waves(lambda time: make_doublet(time, 2.3e-9, width=first[0], negative_width=first[1])
                  + make_doublet(time, 12.3e-9, width=second[0], negative_width=second[1]))


def test_imbalance_per_doublet_known_answers():
    values = imbalance.figures(_heights((0.5, 0.4), (0.4, 0.5)), FIRES, VDD)
    assert values[0] == ("doublets", 2)
    assert [name for name, _ in values[1:]] == NAMES * 2
    assert values[1][1] == pytest.approx(100 * 0.1 / 0.9, rel=0.01)
    assert values[6][1] == pytest.approx(100 * 0.1 / 0.9, rel=0.01)
    assert values[4][1] == pytest.approx(0, abs=2)


def test_balanced_doublets_read_zero():
    values = imbalance.figures(_heights((0.45, 0.45), (0.45, 0.45)), FIRES, VDD)
    assert values[1][1] == pytest.approx(0, abs=0.2)


def test_missing_doublet_fails():
    with pytest.raises(doublet.MeasurementError):
        imbalance.figures(_heights((0.45, 0.45), (0.45, 0.45)), FIRES + [16e-9], VDD)


def test_width_difference_sign():
    table = imbalance.figures(_widths((600e-12, 650e-12), (650e-12, 600e-12)), FIRES, VDD)
    assert table[4][1] == pytest.approx(50, abs=2)
    assert table[9][1] == pytest.approx(-50, abs=2)


def test_lobe_widths_of_every_sample():
    table = imbalance.figures(_widths((550e-12, 650e-12), (640e-12, 560e-12)), FIRES, VDD)
    positive = [value for name, value in table if name == "lobe_pos_ps"]
    negative = [value for name, value in table if name == "lobe_neg_ps"]
    assert positive == pytest.approx([550, 640], abs=2)
    assert negative == pytest.approx([650, 560], abs=2)


@pytest.mark.parametrize("gaps", [(40e-12, -30e-12), (-30e-12, 40e-12)])
def test_lobe_gap_of_every_doublet_with_its_sign(gaps):
    table = imbalance.figures(_heights((0.45, 0.45), (0.45, 0.45), gaps), FIRES, VDD)
    found = [value for name, value in table if name == "lobe_gap_ps"]
    assert found == pytest.approx([gap * 1e12 for gap in gaps], abs=1)


def test_lobe_gap_reads_at_half_supply():
    # N rises slower than P falls, so the gap reads 100 ps at half supply and 55 ps at a quarter
    time = record(20e-9)
    positive = trapezoid(time, 2e-9, 600e-12, 60e-12, VDD)
    negative = trapezoid(time, 2.7e-9, 600e-12, 120e-12, VDD)
    gap = imbalance.lobe_gap(time, positive, negative, 1e-9, 5e-9, VDD / 2)
    assert gap * 1e12 == pytest.approx(100, abs=1)
    gap = imbalance.lobe_gap(time, positive, negative, 1e-9, 5e-9, VDD / 4)
    assert gap * 1e12 == pytest.approx(55, abs=1)


def test_missing_glitch_nets_fail():
    waves = _heights((0.45, 0.45), (0.45, 0.45))
    del waves["v(xcore.n)"]
    with pytest.raises(WaveformError, match="xcore.n"):
        imbalance.figures(waves, FIRES, VDD)


def test_inverted_or_missing_pulse_fails():
    waves = _heights((0.45, 0.45), (0.45, 0.45))
    waves["v(xcore.p)"] = VDD - waves["v(xcore.p)"]
    with pytest.raises(doublet.MeasurementError, match="P does not pulse"):
        imbalance.figures(waves, FIRES, VDD)
    waves = _heights((0.45, 0.45), (0.45, 0.45))
    waves["v(xcore.n)"] = np.where(waves["time"] > 10e-9, 0, waves["v(xcore.n)"])
    with pytest.raises(doublet.MeasurementError, match="N does not pulse"):
        imbalance.figures(waves, FIRES, VDD)
    # a supply twice too high puts half-supply above the pulses
    with pytest.raises(doublet.MeasurementError):
        imbalance.figures(_heights((0.45, 0.45), (0.45, 0.45)), FIRES, 2 * VDD)


def test_schedule_without_supply_fails(tmp_path, capsys, monkeypatch):
    (tmp_path / "schedule.txt").write_text("fire 2e-09 1.2e-08\n")
    monkeypatch.setattr("sys.argv", ["imbalance", "--dir", str(tmp_path)])
    assert imbalance.main() == 1
    assert "vdd" in capsys.readouterr().err
