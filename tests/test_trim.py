import numpy as np
import pytest

from measurements import trim

CLOCK = 50e-9


def square(time, period, phase=0.0):
    return np.where(((time - phase) / period) % 1.0 < 0.5, 1.2, 0.0)


def ring_record(periods, spans, step=5e-12):
    """A ring that runs at periods[k] during spans[k], from one long time axis."""
    stop = max(end for _, end in spans)
    time = np.arange(0, stop, step)
    ring = np.zeros_like(time)
    for period, (start, end) in zip(periods, spans):
        inside = (time >= start) & (time < end)
        ring[inside] = square(time[inside], period, start)
    return time, ring


def test_ring_count_known_period():
    time, ring = ring_record([1.29e-9], [(0, 1e-6)])
    count = trim.ring_count(time, ring, 0.6, 100e-9, 500e-9)
    assert count == pytest.approx(400e-9 / 1.29e-9, rel=1e-3)


def test_ring_count_missing_ring():
    time = np.arange(0, 1e-6, 1e-11)
    assert trim.ring_count(time, np.zeros_like(time), 0.6, 0, 5e-7) is None


def test_error_steps_known_answer():
    assert trim.error_steps(310, 305, 311) == pytest.approx(5 / 6)
    assert trim.error_steps(310, 299, 305) == pytest.approx(11 / 6)


def test_error_steps_degenerate_cases():
    assert trim.error_steps(310, 305, 305) == trim.DEGENERATE
    # swapped counts give a negative step
    assert trim.error_steps(310, 311, 305) == trim.DEGENERATE
    assert trim.error_steps(310, None, 305) == trim.DEGENERATE
    assert trim.error_steps(310, 305, None) == trim.DEGENERATE


def _search(final_period, verify_period, final_code=15, verify_code=16, counts=7):
    """A search whose RING_EN pulses once for each count, rising with its window."""
    clock = np.arange(10e-9, 20e-6, CLOCK)
    pulses, windows = [], []
    for index in range(counts):
        edge = 40 + 12 * index
        windows.append((clock[edge], clock[edge + 8]))
        pulses.append((clock[edge] + 1e-9, clock[edge + 9] + 1e-9))
    periods = [1.4e-9] * (counts - 2) + [final_period, verify_period]
    time, ring = ring_record(periods, windows)
    code = np.full_like(time, float(final_code))
    if counts == 7:
        code[time >= pulses[-1][0] - CLOCK] = verify_code
    return time, ring, code, clock, pulses


def test_search_error_known_answer():
    time, ring, code, clock, pulses = _search(400e-9 / 305, 400e-9 / 311)
    error, final_code = trim.search_error(time, ring, code, clock, pulses, 310, 0.6)
    assert final_code == 15
    assert error == pytest.approx(5 / 6, abs=0.05)


def test_search_error_far_off():
    # one step of 6 counts, 11 counts from target: almost two steps
    time, ring, code, clock, pulses = _search(400e-9 / 299, 400e-9 / 305)
    error, _ = trim.search_error(time, ring, code, clock, pulses, 310, 0.6)
    assert error == pytest.approx(11 / 6, abs=0.05)


def test_search_error_swapped_windows():
    time, ring, code, clock, pulses = _search(400e-9 / 311, 400e-9 / 305)
    error, _ = trim.search_error(time, ring, code, clock, pulses, 310, 0.6)
    assert error == trim.DEGENERATE


def test_search_without_verify_count():
    time, ring, code, clock, pulses = _search(400e-9 / 300, 400e-9 / 300, final_code=31, counts=6)
    error, final_code = trim.search_error(time, ring, code, clock, pulses, 310, 0.6)
    assert error == trim.DEGENERATE
    assert final_code is None


def test_search_verify_at_wrong_code():
    time, ring, code, clock, pulses = _search(400e-9 / 305, 400e-9 / 311, verify_code=0)
    error, _ = trim.search_error(time, ring, code, clock, pulses, 310, 0.6)
    assert error == trim.DEGENERATE


def test_window_inside_pulse():
    clock = np.arange(0, 2e-6, CLOCK)
    assert trim.window(clock, (clock[3] + 1e-9, clock[12] + 1e-9)) == (clock[3], clock[11])
    assert trim.window(clock, (clock[3] + 1e-9, clock[8] + 1e-9)) is None


def test_pulses_grouped_by_search():
    rises = np.array([1.0, 1.6, 2.2, 9.0, 9.6]) * 1e-6
    falls = rises + 0.55e-6
    groups = trim.group_pulses(rises, falls)
    assert [len(group) for group in groups] == [3, 2]


def test_aborted_search_apart_from_the_next():
    # pulses 1.15 us apart as with 13 settling cycles, after one window aborted by PD
    aborted = np.array([3.01e-6])
    search = 5.21e-6 + 1.15e-6 * np.arange(7)
    rises = np.concatenate([aborted, search])
    falls = np.concatenate([aborted + 0.09e-6, search + 0.45e-6])
    groups = trim.group_pulses(rises, falls)
    assert [len(group) for group in groups] == [1, 7]
    assert groups[1][0][0] == search[0]


def test_final_count_known_answer():
    # the final window runs at 305 periods in 400 ns and the verify window at 311
    time, ring, code, clock, pulses = _search(400e-9 / 305, 400e-9 / 311)
    assert trim.final_count(time, ring, clock, pulses, 0.6) == pytest.approx(305, abs=0.3)
    # swapped windows: the final count is the first of the two, not the larger
    time, ring, code, clock, pulses = _search(400e-9 / 311, 400e-9 / 305)
    assert trim.final_count(time, ring, clock, pulses, 0.6) == pytest.approx(311, abs=0.3)


def test_final_count_without_verify_count():
    time, ring, code, clock, pulses = _search(400e-9 / 300, 400e-9 / 300, final_code=31, counts=6)
    assert trim.final_count(time, ring, clock, pulses, 0.6) is None


def test_final_count_without_ring():
    time, ring, code, clock, pulses = _search(400e-9 / 305, 400e-9 / 311)
    assert trim.final_count(time, np.zeros_like(ring), clock, pulses, 0.6) is None
