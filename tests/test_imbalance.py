import numpy as np
import pytest

from measurements import doublet, imbalance
from synthetic import doublet as make_doublet, record


def _waves(first_heights, second_heights):
    time = record(20e-9)
    differential = (make_doublet(time, 2.3e-9, height=first_heights[0],
                                 negative_height=first_heights[1])
                    + make_doublet(time, 12.3e-9, height=second_heights[0],
                                   negative_height=second_heights[1]))
    return {"time": time, "v(outp)": np.clip(differential, 0, None),
            "v(outn)": np.clip(-differential, 0, None)}


def test_imbalance_per_doublet_known_answers():
    values = imbalance.figures(_waves((0.5, 0.4), (0.4, 0.5)), [2e-9, 12e-9])
    assert values[0] == ("doublets", 2)
    assert [name for name, _ in values[1:]] == [
        "area_imbalance_pct", "lobe_pos_ps", "lobe_neg_ps", "width_difference_ps"] * 2
    assert values[1][1] == pytest.approx(100 * 0.1 / 0.9, rel=0.01)
    assert values[5][1] == pytest.approx(100 * 0.1 / 0.9, rel=0.01)
    assert values[4][1] == pytest.approx(0, abs=2)


def test_balanced_doublets_read_zero():
    values = imbalance.figures(_waves((0.45, 0.45), (0.45, 0.45)), [2e-9, 12e-9])
    assert values[1][1] == pytest.approx(0, abs=0.2)


def test_missing_doublet_fails():
    waves = _waves((0.45, 0.45), (0.45, 0.45))
    with pytest.raises(doublet.MeasurementError):
        imbalance.figures(waves, [2e-9, 12e-9, 16e-9])


def _two_doublets(first, second):
    # (positive, negative) half-peak widths of a doublet at 2.3 ns and one at 12.3 ns
    time = record(20e-9)
    differential = (make_doublet(time, 2.3e-9, width=first[0], negative_width=first[1])
                    + make_doublet(time, 12.3e-9, width=second[0], negative_width=second[1]))
    return {"time": time, "v(outp)": np.clip(differential, 0, None),
            "v(outn)": np.clip(-differential, 0, None)}


def test_width_difference_sign():
    waves = _two_doublets((600e-12, 650e-12), (650e-12, 600e-12))
    table = imbalance.figures(waves, [2e-9, 12e-9])
    assert table[4][1] == pytest.approx(50, abs=2)
    assert table[8][1] == pytest.approx(-50, abs=2)


def test_lobe_widths_of_every_sample():
    waves = _two_doublets((550e-12, 650e-12), (640e-12, 560e-12))
    table = imbalance.figures(waves, [2e-9, 12e-9])
    positive = [value for name, value in table if name == "lobe_pos_ps"]
    negative = [value for name, value in table if name == "lobe_neg_ps"]
    assert positive == pytest.approx([550, 640], abs=2)
    assert negative == pytest.approx([650, 560], abs=2)
