"""Trim error of a completed search, from the ring period on node B."""
import numpy as np

from measurements.waveform import crossings

WINDOW_S = 400e-9
# RING_EN is high once for each count: the window opens on the clock edge that raises RING_EN
# and closes eight edges later, one edge before RING_EN falls
WINDOW_EDGES = 8
# a search counts its five trials, and code 0 once more when it dropped every trial
TRIALS = 5
# CODE holds the search's answer from the read two cycles after the last window, long before
# READY rises 13 settling cycles later
FINAL_CODE_AFTER_S = 0.3e-6
# RING_EN pulses closer than this belong to one search: the windows of a search are about 0.7 us
# apart with 13 settling cycles, and a new search first waits at least 37 cycles (1.85 us)
SEARCH_GAP_S = 1.3e-6
DEGENERATE = 99.0


def ring_count(time, ring, level, start, stop):
    """Ring periods in 400 ns, from the mean period of the rising edges inside [start, stop]."""
    edges = crossings(time, ring, level, +1)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 3:
        return None
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    return WINDOW_S / period


def error_steps(target, count, count_next):
    """|target - N(CODE)| / (N(CODE+1) - N(CODE)), or 99 where it can't be formed."""
    if count is None or count_next is None:
        return DEGENERATE
    step = count_next - count
    if not step > 0:
        return DEGENERATE
    return abs(target - count) / step


def group_pulses(rises, falls, gap=SEARCH_GAP_S):
    """(rise, fall) pairs of RING_EN grouped into searches."""
    searches = []
    for rise in rises:
        later = falls[falls > rise]
        if not len(later):
            break
        pulse = (rise, later[0])
        if searches and rise - searches[-1][-1][1] < gap:
            searches[-1].append(pulse)
        else:
            searches.append([pulse])
    return searches


def window(clock_edges, pulse):
    """The count window inside one RING_EN pulse, or None where the pulse is too short."""
    rise, fall = pulse
    before = clock_edges[clock_edges <= rise]
    after = clock_edges[clock_edges > rise]
    last = WINDOW_EDGES - 1
    if not len(before) or last >= len(after) or after[last] > fall:
        return None
    return before[-1], after[last]


def search_counts(time, ring, code, clock_edges, pulses, level):
    """The final code of one search and the ring's count at each code that it counted.

    Returns (None, {}) for a search with the wrong number of counts, a window cut short, or a
    code counted twice. code is the CODE bus as a number against time.
    """
    if len(pulses) not in (TRIALS, TRIALS + 1):
        return None, {}
    counts = {}
    for pulse in pulses:
        span = window(clock_edges, pulse)
        if span is None:
            return None, {}
        trial = round(float(np.interp(0.5 * sum(span), time, code)))
        if trial in counts:
            return None, {}
        counts[trial] = ring_count(time, ring, level, *span)
    final = round(float(np.interp(pulses[-1][1] + FINAL_CODE_AFTER_S, time, code)))
    return final, counts


def search_error(time, ring, code, clock_edges, pulses, target, level):
    """Trim error, final code and the ring's count at the final code, of one search.

    N(CODE) and N(CODE+1) come from the windows in which the search counted those codes: the
    last kept trial and the last dropped one, or code 0 and the trial at code 1. A search that
    ended at code 31, or at code 0 above the target, has no step and is degenerate.
    """
    final, counts = search_counts(time, ring, code, clock_edges, pulses, level)
    if final is None:
        return DEGENERATE, None, None
    count = counts.get(final)
    if final == 0 and count is not None and count > target:
        return DEGENERATE, final, count
    return error_steps(target, count, counts.get(final + 1)), final, count
