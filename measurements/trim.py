"""Trim error of a completed search, from the ring period on node B."""
import numpy as np

from measurements.waveform import crossings

WINDOW_S = 400e-9
# clock edges from RING_EN rising to the first count window, and between windows
FIRST_WINDOW_EDGE = 26
WINDOW_PITCH = 12
WINDOW_EDGES = 8
FINAL, VERIFY = 5, 6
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


def count_windows(clock_edges, enable_time, disable_time):
    """The count windows of one search, from the clock's rising edges after RING_EN rose.

    A window that does not close before RING_EN falls is missing (None).
    """
    after = clock_edges[clock_edges > enable_time]
    windows = []
    for index in range(VERIFY + 1):
        first = FIRST_WINDOW_EDGE + WINDOW_PITCH * index
        last = first + WINDOW_EDGES
        if last >= len(after) or after[last] > disable_time:
            windows.append(None)
        else:
            windows.append((after[first], after[last]))
    return windows


def search_error(time, ring, code, clock_edges, enable_time, disable_time, target, level):
    """Trim error of the search whose RING_EN was high from enable_time to disable_time.

    code is the CODE bus as a number against time; the verify window must run at the final code
    plus one, or the figure is degenerate.
    """
    windows = count_windows(clock_edges, enable_time, disable_time)
    final, verify = windows[FINAL], windows[VERIFY]
    if final is None or verify is None:
        return DEGENERATE, None
    final_code = round(float(np.interp(0.5 * sum(final), time, code)))
    verify_code = round(float(np.interp(0.5 * sum(verify), time, code)))
    if verify_code != final_code + 1:
        return DEGENERATE, final_code
    count = ring_count(time, ring, level, *final)
    count_next = ring_count(time, ring, level, *verify)
    return error_steps(target, count, count_next), final_code
