"""Spectrum, common mode and timing of one doublet at the outputs."""
from dataclasses import dataclass

import numpy as np

from measurements.doublet import MeasurementError, _check
from measurements.waveform import crossings

BAND_HZ = (100e6, 960e6)


@dataclass
class CommonMode:
    peak: float
    energy_ratio: float
    band_share: float


def energy_spectrum(time, value, start, stop, step=2e-12, resolution=1e6):
    """One-sided energy spectral density of value over [start, stop], in V^2 s / Hz.

    The grid and zero padding are those of the band-energy figure, so shares taken from this
    spectrum agree with it.
    """
    time, value = _check(time, value)
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasurementError("window is empty or outside the record")
    grid = np.arange(start, stop, step)
    samples = np.interp(grid, time, value)
    length = int(2 ** np.ceil(np.log2(max(len(grid), 1 / (resolution * step)))))
    density = np.abs(np.fft.rfft(samples, n=length) * step) ** 2
    frequency = np.fft.rfftfreq(length, step)
    density[1:-1] *= 2
    if not density.sum() > 0:
        raise MeasurementError("no energy in the window")
    return frequency, density


def band_share(frequency, density, band=BAND_HZ):
    inside = (frequency >= band[0]) & (frequency <= band[1])
    return float(density[inside].sum() / density.sum())


def common_mode(time, outp, outn, start, stop):
    """(OUTP + OUTN)/2 over [start, stop], taken from its level at start.

    peak is the signed largest excursion, energy_ratio the common mode's energy over the
    differential energy referred to the same resistance, and band_share the part of the common
    mode's energy between 100 and 960 MHz.
    """
    time, outp = _check(time, outp)
    _, outn = _check(time, outn)
    inside = (time >= start) & (time <= stop)
    if start < time[0] or stop > time[-1] or np.count_nonzero(inside) < 2:
        raise MeasurementError("window is empty or outside the record")
    # the idle record is sparse, so the level at start is interpolated
    mode = (outp + outn) / 2
    mode = mode - np.interp(start, time, mode)
    differential = outp - outn
    differential_energy = np.trapezoid(differential[inside] ** 2, time[inside])
    if not differential_energy > 0:
        raise MeasurementError("no differential signal in the window")
    largest = int(np.argmax(np.abs(mode[inside])))
    frequency, density = energy_spectrum(time, mode, start, stop)
    return CommonMode(
        peak=float(mode[inside][largest]),
        energy_ratio=float(np.trapezoid(mode[inside] ** 2, time[inside]) / differential_energy),
        band_share=band_share(frequency, density))


def doublet_timing(time, differential, trigger, group):
    """(delay, gap) of a doublet: trigger to the positive lobe's rising half-peak crossing, and
    the positive lobe's falling half-peak crossing to the negative lobe's."""
    time, differential = _check(time, differential)
    if len(group) != 2 or [lobe.sign for lobe in group] != [1, -1]:
        raise MeasurementError("timing needs a positive lobe followed by a negative one")
    positive, negative = group
    if positive.start < trigger:
        raise MeasurementError("doublet starts before its trigger")

    def first(times, after):
        later = times[times >= after]
        if not len(later):
            raise MeasurementError("half-peak crossing not found")
        return float(later[0])

    rise = first(crossings(time, differential, positive.peak / 2, +1), trigger)
    fall = first(crossings(time, differential, positive.peak / 2, -1), rise)
    negative_edge = first(crossings(time, differential, -negative.peak / 2, -1), fall)
    return rise - trigger, negative_edge - fall
