import numpy as np
import pytest
from scipy import integrate

from measurements import doublet
from synthetic import doublet as make_doublet, record, trapezoid


def test_lobe_widths_of_600_ps_doublet():
    time = record()
    value = make_doublet(time, 2e-9)
    lobes = doublet.find_lobes(time, value)
    assert [lobe.sign for lobe in lobes] == [1, -1]
    assert lobes[0].width == pytest.approx(600e-12, abs=2e-12)
    assert lobes[1].width == pytest.approx(600e-12, abs=2e-12)


def test_doubled_width_reads_double():
    time = record()
    value = make_doublet(time, 2e-9, width=1200e-12)
    lobes = doublet.find_lobes(time, value)
    assert lobes[0].width == pytest.approx(1200e-12, abs=2e-12)


def test_each_lobe_keeps_its_own_width():
    time = record()
    value = make_doublet(time, 2e-9, width=550e-12, negative_width=650e-12)
    positive, negative = doublet.find_lobes(time, value)
    assert positive.width == pytest.approx(550e-12, abs=2e-12)
    assert negative.width == pytest.approx(650e-12, abs=2e-12)
    value = make_doublet(time, 2e-9, width=650e-12, negative_width=550e-12)
    positive, negative = doublet.find_lobes(time, value)
    assert positive.width == pytest.approx(650e-12, abs=2e-12)
    assert negative.width == pytest.approx(550e-12, abs=2e-12)


def test_width_is_at_half_of_own_peak():
    time = record()
    value = make_doublet(time, 2e-9, height=0.45, negative_height=0.2)
    positive, negative = doublet.find_lobes(time, value)
    assert positive.peak == pytest.approx(0.45)
    assert negative.peak == pytest.approx(0.2)
    assert negative.width == pytest.approx(600e-12, abs=2e-12)


def test_swapped_lobes_are_not_a_doublet():
    time = record()
    value = -make_doublet(time, 2e-9)
    score, found = doublet.count_doublets(time, value, [1.5e-9], 5e-9)
    assert score == -1
    assert found == []


def test_empty_record_has_no_doublet():
    time = record()
    value = np.zeros_like(time)
    assert doublet.find_lobes(time, value) == []
    assert doublet.count_doublets(time, value, [1e-9], 5e-9) == (0, [])


def test_three_triggers_three_doublets():
    time = record(40e-9)
    triggers = [2e-9, 12e-9, 25e-9]
    value = sum(make_doublet(time, start + 0.5e-9) for start in triggers)
    score, found = doublet.count_doublets(time, value, triggers, 5e-9)
    assert score == 3
    assert len(found) == 3


def test_lost_trigger_and_stray_doublet_score_one():
    time = record(40e-9)
    triggers = [2e-9, 12e-9, 25e-9]
    # the second trigger is lost and a clean doublet appears 5 ns later instead
    value = (make_doublet(time, 2.5e-9) + make_doublet(time, 17.5e-9)
             + make_doublet(time, 25.5e-9))
    score, _ = doublet.count_doublets(time, value, triggers, 5e-9)
    assert score == 1


def test_long_lobe_is_malformed():
    time = record(40e-9)
    value = trapezoid(time, 2e-9, 20e-9, 80e-12, 0.45)
    score, _ = doublet.count_doublets(time, value, [1.5e-9], 5e-9)
    assert score == -1


def test_peak_to_peak():
    time = record()
    value = make_doublet(time, 2e-9, height=0.45, negative_height=0.3)
    assert doublet.peak_to_peak(time, value, 0, 10e-9) == pytest.approx(0.75)
    with pytest.raises(doublet.MeasurementError):
        doublet.peak_to_peak(time, value, 30e-9, 31e-9)


def _rectangular_doublet_band_share(width, low, high):
    # energy spectrum of +1 for width then -1 for width: |X|^2 = 4 T^2 sinc^2(fT) sin^2(pi f T)
    def density(frequency):
        return (2 * width * np.sinc(frequency * width) * np.sin(np.pi * frequency * width)) ** 2
    inside, _ = integrate.quad(density, low, high, limit=400)
    # total energy of the doublet in time: 2 T
    return 2 * inside / (2 * width)


def test_band_energy_against_closed_form():
    time = record(40e-9, 0.5e-12)
    width = 600e-12
    value = (np.where((time >= 10e-9) & (time < 10e-9 + width), 1.0, 0.0)
             - np.where((time >= 10e-9 + width) & (time < 10e-9 + 2 * width), 1.0, 0.0))
    expected = _rectangular_doublet_band_share(width, 100e6, 960e6)
    measured = doublet.band_energy_fraction(time, value, 8e-9, 14e-9, step=0.5e-12)
    assert measured == pytest.approx(expected, abs=0.01)
    assert 0.4 < expected < 0.9


def test_band_energy_of_tones():
    time = record(60e-9, 5e-12)
    envelope = np.exp(-((time - 30e-9) / 8e-9) ** 2)
    in_band = envelope * np.sin(2 * np.pi * 500e6 * time)
    above = envelope * np.sin(2 * np.pi * 1.9e9 * time)
    assert doublet.band_energy_fraction(time, in_band, 0, 60e-9) > 0.99
    assert doublet.band_energy_fraction(time, above, 0, 60e-9) < 0.01


def test_wider_lobes_hold_more_low_band_energy():
    time = record(30e-9)
    narrow = doublet.band_energy_fraction(time, make_doublet(time, 5e-9, width=400e-12), 3e-9, 12e-9)
    wide = doublet.band_energy_fraction(time, make_doublet(time, 5e-9, width=800e-12), 3e-9, 12e-9)
    assert wide > narrow


def test_area_imbalance_known_answer_both_orders():
    time = record()
    value = make_doublet(time, 2e-9, height=0.5, negative_height=0.4)
    group = doublet.find_lobes(time, value)
    assert doublet.area_imbalance(group) == pytest.approx(0.1 / 0.9, rel=0.01)
    value = make_doublet(time, 2e-9, height=0.4, negative_height=0.5)
    group = doublet.find_lobes(time, value)
    assert doublet.area_imbalance(group) == pytest.approx(0.1 / 0.9, rel=0.01)


def test_area_of_lobe():
    time = record()
    value = make_doublet(time, 2e-9, width=600e-12, height=0.5)
    positive, negative = doublet.find_lobes(time, value)
    assert positive.area == pytest.approx(0.5 * 600e-12, rel=0.01)
    assert negative.area == pytest.approx(0.5 * 600e-12, rel=0.01)


def test_imbalance_needs_both_lobes():
    time = record()
    group = doublet.find_lobes(time, trapezoid(time, 2e-9, 600e-12, 80e-12, 0.4))
    with pytest.raises(doublet.MeasurementError):
        doublet.area_imbalance(group)


def test_garbled_records_fail():
    with pytest.raises(doublet.MeasurementError):
        doublet.find_lobes([0, 1, 2], [0, 1])
    with pytest.raises(doublet.MeasurementError):
        doublet.find_lobes([0, 2, 1], [0, 1, 0])
    with pytest.raises(doublet.MeasurementError):
        doublet.find_lobes([0, 1, 2], [0, float("nan"), 0])
