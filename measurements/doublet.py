"""Lobes, doublets, swing, band energy and lobe-area balance of a differential output."""
from dataclasses import dataclass

import numpy as np

# a lobe is any excursion of the differential output beyond this level
DETECT_V = 0.05
# lobes closer than this belong to one group
GROUP_GAP_S = 2e-9
# a well-formed doublet: two lobes, positive first, half-peak widths in this range,
# at most this gap between them and peaks within this ratio
WIDTH_RANGE_S = (100e-12, 2e-9)
MAX_GAP_S = 1e-9
PEAK_RATIO = 2.0


class MeasurementError(RuntimeError):
    pass


@dataclass
class Lobe:
    sign: int
    start: float
    end: float
    peak: float
    width: float
    area: float


def _check(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise MeasurementError("time and value must be equal one-dimensional records")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasurementError("record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not rise")
    return time, value


def _half_width(time, value, first, last, peak_index, half):
    # walk out from the peak to the half-peak crossings and interpolate
    left = peak_index
    while left > first and value[left - 1] >= half:
        left -= 1
    if left == 0:
        t_left = time[0]
    else:
        v0, v1 = value[left - 1], value[left]
        t_left = time[left - 1] + (half - v0) * (time[left] - time[left - 1]) / (v1 - v0)
    right = peak_index
    while right < last and value[right + 1] >= half:
        right += 1
    if right == len(value) - 1:
        t_right = time[-1]
    else:
        v0, v1 = value[right], value[right + 1]
        t_right = time[right] + (v0 - half) * (time[right + 1] - time[right]) / (v0 - v1)
    return t_right - t_left


def find_lobes(time, value, detect=DETECT_V):
    """Every excursion beyond +/-detect, with its half-peak width and area, in time order."""
    time, value = _check(time, value)
    lobes = []
    for sign in (1, -1):
        signed = sign * value
        above = signed > detect
        edges = np.diff(above.astype(int))
        starts = list(np.nonzero(edges == 1)[0] + 1)
        ends = list(np.nonzero(edges == -1)[0])
        if above[0]:
            starts.insert(0, 0)
        if above[-1]:
            ends.append(len(value) - 1)
        for first, last in zip(starts, ends):
            # extend to the zero crossings so the area holds the whole lobe
            low = first
            while low > 0 and signed[low - 1] > 0:
                low -= 1
            high = last
            while high < len(value) - 1 and signed[high + 1] > 0:
                high += 1
            segment = slice(low, high + 1)
            peak_index = low + int(np.argmax(signed[segment]))
            peak = float(signed[peak_index])
            width = _half_width(time, signed, low, high, peak_index, peak / 2)
            area = float(np.trapezoid(np.clip(signed[segment], 0, None), time[segment]))
            lobes.append(Lobe(sign, float(time[first]), float(time[last]), peak, width, area))
    lobes.sort(key=lambda lobe: lobe.start)
    return lobes


def group_lobes(lobes, gap=GROUP_GAP_S):
    groups = []
    for lobe in lobes:
        if groups and lobe.start - groups[-1][-1].end < gap:
            groups[-1].append(lobe)
        else:
            groups.append([lobe])
    return groups


def well_formed(group):
    if len(group) != 2:
        return False
    positive, negative = group
    if positive.sign != 1 or negative.sign != -1:
        return False
    if not all(WIDTH_RANGE_S[0] <= lobe.width <= WIDTH_RANGE_S[1] for lobe in group):
        return False
    if negative.start - positive.end > MAX_GAP_S:
        return False
    return max(positive.peak, negative.peak) <= PEAK_RATIO * min(positive.peak, negative.peak)


def count_doublets(time, value, triggers, window):
    """Windows after the expected triggers holding exactly one well-formed doublet,
    less every other lobe group in the record.

    Returns (score, doublets), where doublets lists the well-formed group of each scoring window.
    """
    groups = group_lobes(find_lobes(time, value))
    score, doublets, used = 0, [], set()
    for trigger in triggers:
        inside = [index for index, group in enumerate(groups)
                  if trigger <= group[0].start < trigger + window]
        if len(inside) == 1 and well_formed(groups[inside[0]]):
            score += 1
            doublets.append(groups[inside[0]])
            used.add(inside[0])
    score -= len(groups) - len(used)
    return score, doublets


def peak_to_peak(time, value, start, stop):
    time, value = _check(time, value)
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasurementError("no samples in the window")
    return float(value[inside].max() - value[inside].min())


def band_energy_fraction(time, value, start, stop, band=(100e6, 960e6), step=2e-12,
                         resolution=1e6):
    """Share of the energy of value within [start, stop] that lies in band, by FFT."""
    time, value = _check(time, value)
    if stop <= start:
        raise MeasurementError("empty window")
    grid = np.arange(start, stop, step)
    samples = np.interp(grid, time, value)
    length = int(2 ** np.ceil(np.log2(max(len(grid), 1 / (resolution * step)))))
    spectrum = np.abs(np.fft.rfft(samples, n=length)) ** 2
    frequency = np.fft.rfftfreq(length, step)
    # one-sided energy: double every bin but dc and nyquist
    spectrum[1:-1] *= 2
    total = spectrum.sum()
    if total <= 0:
        raise MeasurementError("no energy in the window")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    return float(spectrum[inside].sum() / total)


def area_imbalance(group):
    """|A+ - A-| / (A+ + A-) of a doublet's two lobes."""
    if len(group) != 2 or {lobe.sign for lobe in group} != {1, -1}:
        raise MeasurementError("imbalance needs one positive and one negative lobe")
    positive = next(lobe.area for lobe in group if lobe.sign == 1)
    negative = next(lobe.area for lobe in group if lobe.sign == -1)
    return abs(positive - negative) / (positive + negative)
