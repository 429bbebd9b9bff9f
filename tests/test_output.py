import numpy as np
import pytest

from measurements import doublet, output
from synthetic import doublet as make_doublet, record, trapezoid

START = 2e-9
WIDTH = 600e-12
EDGE = 80e-12
GAP = 40e-12


def legs(time, high=0.7, low=0.2, start=START):
    """OUTP and OUTN of a bridge whose driven side sits at high and the other side at low."""
    second = start + WIDTH + EDGE + GAP
    first_lobe = trapezoid(time, start, WIDTH, EDGE, 1.0)
    second_lobe = trapezoid(time, second, WIDTH, EDGE, 1.0)
    outp = high * first_lobe + low * second_lobe
    outn = low * first_lobe + high * second_lobe
    return outp, outn


def burst(time, frequency, start=START, cycles=20):
    inside = (time >= start) & (time < start + cycles / frequency)
    return np.where(inside, np.sin(2 * np.pi * frequency * (time - start)), 0.0)


def peak_frequency(time, value):
    frequency, density = output.energy_spectrum(time, value, 1e-9, 19e-9)
    return frequency[np.argmax(density)]


def test_spectrum_of_burst_peaks_at_its_frequency():
    time = record()
    assert peak_frequency(time, burst(time, 400e6)) == pytest.approx(400e6, rel=0.02)
    assert peak_frequency(time, burst(time, 800e6)) == pytest.approx(800e6, rel=0.02)


def test_spectrum_holds_the_record_energy():
    time = record()
    value = make_doublet(time, START)
    frequency, density = output.energy_spectrum(time, value, 1e-9, 19e-9)
    energy = np.trapezoid(value ** 2, time)
    assert density.sum() * (frequency[1] - frequency[0]) == pytest.approx(energy, rel=0.01)


def test_wider_doublet_moves_its_spectrum_down():
    time = record()
    narrow = peak_frequency(time, make_doublet(time, START, width=WIDTH))
    wide = peak_frequency(time, make_doublet(time, START, width=2 * WIDTH))
    assert wide / narrow == pytest.approx(0.5, abs=0.08)


def test_band_share_agrees_with_band_energy_figure():
    time = record()
    value = make_doublet(time, START)
    frequency, density = output.energy_spectrum(time, value, 1e-9, 19e-9)
    expected = doublet.band_energy_fraction(time, value, 1e-9, 19e-9)
    assert output.band_share(frequency, density) == pytest.approx(expected, rel=1e-9)


def test_common_mode_known_answer():
    time = record()
    outp, outn = legs(time)
    result = output.common_mode(time, outp, outn, 1e-9, 19e-9)
    assert result.peak == pytest.approx(0.45, abs=1e-3)
    # equal lobe shapes: (0.45)^2 / (0.5)^2
    assert result.energy_ratio == pytest.approx(0.81, rel=0.02)
    assert 0 < result.band_share < 1


def test_common_mode_follows_the_off_side_level():
    time = record()
    outp, outn = legs(time, low=0.4)
    result = output.common_mode(time, outp, outn, 1e-9, 19e-9)
    assert result.peak == pytest.approx(0.55, abs=1e-3)
    assert result.energy_ratio == pytest.approx(0.3025 / 0.09, rel=0.02)


def test_common_mode_doubles_with_both_legs():
    time = record()
    outp, outn = legs(time)
    single = output.common_mode(time, outp, outn, 1e-9, 19e-9)
    double = output.common_mode(time, 2 * outp, 2 * outn, 1e-9, 19e-9)
    assert double.peak == pytest.approx(2 * single.peak, rel=1e-6)
    assert double.energy_ratio == pytest.approx(single.energy_ratio, rel=1e-6)


def test_swapped_legs_keep_the_common_mode():
    time = record()
    outp, outn = legs(time)
    straight = output.common_mode(time, outp, outn, 1e-9, 19e-9)
    swapped = output.common_mode(time, outn, outp, 1e-9, 19e-9)
    assert swapped.peak == pytest.approx(straight.peak, rel=1e-9)
    assert swapped.energy_ratio == pytest.approx(straight.energy_ratio, rel=1e-9)


def test_common_mode_keeps_its_sign_and_baseline():
    time = record()
    outp, outn = legs(time)
    result = output.common_mode(time, 0.6 - outp, 0.6 - outn, 1e-9, 19e-9)
    assert result.peak == pytest.approx(-0.45, abs=1e-3)


@pytest.mark.parametrize("order", [(0.3, 0.1), (0.1, 0.3)])
def test_common_mode_peak_is_the_larger_lobe_in_either_order(order):
    time = record()
    second = START + WIDTH + EDGE + GAP
    mode = (order[0] * trapezoid(time, START, WIDTH, EDGE, 1.0)
            + order[1] * trapezoid(time, second, WIDTH, EDGE, 1.0))
    differential = make_doublet(time, START, width=WIDTH, gap=GAP, edge=EDGE, height=0.5)
    result = output.common_mode(time, mode + differential / 2, mode - differential / 2,
                                1e-9, 19e-9)
    assert result.peak == pytest.approx(0.3, abs=1e-3)


def test_common_mode_without_differential_fails():
    time = record()
    outp, _ = legs(time)
    with pytest.raises(doublet.MeasurementError):
        output.common_mode(time, outp, outp, 1e-9, 19e-9)


@pytest.mark.parametrize("window", [(-1e-9, 5e-9), (5e-9, 5e-9), (15e-9, 25e-9)])
def test_common_mode_bad_window_fails(window):
    time = record()
    outp, outn = legs(time)
    with pytest.raises(doublet.MeasurementError):
        output.common_mode(time, outp, outn, *window)


def test_garbled_record_fails():
    time = record()
    outp, outn = legs(time)
    outn[100] = np.nan
    with pytest.raises(doublet.MeasurementError):
        output.common_mode(time, outp, outn, 1e-9, 19e-9)
    with pytest.raises(doublet.MeasurementError):
        output.common_mode(time, outp, outn[:-1], 1e-9, 19e-9)
    with pytest.raises(doublet.MeasurementError):
        output.energy_spectrum(time, np.zeros_like(time), 1e-9, 19e-9)


def test_doublet_timing_known_answer():
    time = record()
    value = make_doublet(time, START, width=WIDTH, gap=GAP, edge=EDGE)
    group = doublet.find_lobes(time, value)
    delay, gap = output.doublet_timing(time, value, 1.5e-9, group)
    assert delay == pytest.approx(0.5e-9, abs=1e-12)
    # half-peak fall of the first lobe to half-peak fall of the second: edge plus gap
    assert gap == pytest.approx(EDGE + GAP, abs=1e-12)


def test_doublet_timing_doubled_gap():
    time = record()
    value = make_doublet(time, START, gap=2 * GAP + EDGE)
    delay, gap = output.doublet_timing(time, value, 1.5e-9, doublet.find_lobes(time, value))
    assert gap == pytest.approx(2 * (EDGE + GAP), abs=1e-12)


def test_swapped_doublet_has_no_timing():
    time = record()
    value = -make_doublet(time, START)
    with pytest.raises(doublet.MeasurementError):
        output.doublet_timing(time, value, 1.5e-9, doublet.find_lobes(time, value))


def test_trigger_after_doublet_fails():
    time = record()
    value = make_doublet(time, START)
    with pytest.raises(doublet.MeasurementError):
        output.doublet_timing(time, value, 3e-9, doublet.find_lobes(time, value))
