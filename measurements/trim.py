"""Trim error of a completed search, from the ring period on node B."""
import numpy as np

from measurements.waveform import crossings

WINDOW_S = 400e-9
# RING_EN is high once for each count: the window opens on the clock edge that raises RING_EN
# and closes eight edges later, one edge before RING_EN falls
WINDOW_EDGES = 8
# a search counts five trials, the final code and the code above it
COUNTS = 7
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


def search_error(time, ring, code, clock_edges, pulses, target, level):
    """Trim error of one search, given its RING_EN pulses.

    The last two counts must be the final code and the code above it; a search that skipped its
    verify count, or stopped short, is degenerate. code is the CODE bus as a number against time.
    """
    if len(pulses) != COUNTS:
        return DEGENERATE, None
    final, verify = window(clock_edges, pulses[-2]), window(clock_edges, pulses[-1])
    if final is None or verify is None:
        return DEGENERATE, None
    final_code = round(float(np.interp(0.5 * sum(final), time, code)))
    verify_code = round(float(np.interp(0.5 * sum(verify), time, code)))
    if verify_code != final_code + 1:
        return DEGENERATE, final_code
    count = ring_count(time, ring, level, *final)
    count_next = ring_count(time, ring, level, *verify)
    return error_steps(target, count, count_next), final_code


def final_count(time, ring, clock_edges, pulses, level):
    """Ring periods in 400 ns in the final code's window of a whole search, or None.

    The final window is the one before the verify count, so a search without its seven counts
    has none.
    """
    if len(pulses) != COUNTS:
        return None
    final = window(clock_edges, pulses[-2])
    if final is None:
        return None
    return ring_count(time, ring, level, *final)
