import numpy as np
import pytest

from measurements import trim

CLOCK = 50e-9


def square(time, period, phase=0.0):
    return np.where(((time - phase) / period) % 1.0 < 0.5, 1.2, 0.0)


def ring_record(periods, spans, step=5e-12, stop=None):
    """A ring that runs at periods[k] during spans[k], from one long time axis."""
    stop = stop or max(end for _, end in spans)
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


def _search(count_of, target, trials=None, final=None):
    """A successive-approximation search over a ring that counts count_of(code) periods.

    RING_EN pulses once a count, rising with its window; CODE changes on the read two cycles
    after each window, as the trim logic does. trials and final override the codes counted and
    the answer.
    """
    if trials is None:
        trials, code = [], 16
        for bit in range(4, -1, -1):
            trials.append(code)
            if count_of(code) > target:
                code &= ~(1 << bit)
            if bit:
                code |= 1 << (bit - 1)
        if code == 0:
            trials.append(0)
        final = code
    clock = np.arange(10e-9, 20e-6, CLOCK)
    pulses, windows = [], []
    for index in range(len(trials)):
        edge = 40 + 23 * index
        windows.append((clock[edge], clock[edge + 8]))
        pulses.append((clock[edge] + 1e-9, clock[edge + 9] + 1e-9))
    time, ring = ring_record([400e-9 / count_of(trial) for trial in trials], windows,
                             stop=pulses[-1][1] + 1e-6)
    code = np.full_like(time, float(trials[0]))
    for index, (_, fall) in enumerate(pulses):
        following = trials[index + 1] if index + 1 < len(trials) else final
        code[time >= fall + CLOCK] = following
    return time, ring, code, clock, pulses, final


def _run(count_of, target, trials=None, final=None):
    time, ring, code, clock, pulses, _ = _search(count_of, target, trials, final)
    return trim.search_error(time, ring, code, clock, pulses, target, 0.6)


def test_search_error_known_answer():
    # trials 16, 8, 4, 6, 7 end at code 6, which counts 308 against 311 at code 7
    error, final_code, count = _run(lambda code: 290 + 3 * code, 310)
    assert final_code == 6
    assert error == pytest.approx(2 / 3, abs=0.05)
    assert count == pytest.approx(308, abs=0.3)


def test_search_error_far_off():
    # a step of 2 counts, 10 counts from target: five steps
    counts = {16: 320, 8: 311, 4: 299, 6: 302, 5: 300}
    error, final_code, _ = _run(counts.get, 310, trials=[16, 8, 4, 6, 5], final=5)
    assert final_code == 5
    assert error == pytest.approx(10 / 2, abs=0.05)


def test_search_error_takes_the_code_above_not_below():
    # the final code's count is the kept trial's, and the step runs to the dropped trial above
    # it; 3 of 6 counts from target, where the code below would give 3 of 2
    counts = {16: 340, 8: 315, 4: 303, 6: 307, 7: 313}
    error, final_code, count = _run(counts.get, 310, trials=[16, 8, 4, 6, 7], final=6)
    assert final_code == 6
    assert count == pytest.approx(307, abs=0.3)
    assert error == pytest.approx(3 / 6, abs=0.05)


def test_search_error_at_code_zero():
    # every trial dropped, and code 0 counted once more at or below the target
    error, final_code, count = _run(lambda code: 300 + 3 * code, 301)
    assert final_code == 0
    assert count == pytest.approx(300, abs=0.3)
    assert error == pytest.approx(1 / 3, abs=0.05)


def test_search_error_below_range():
    # code 0 still above the target has no step
    error, final_code, _ = _run(lambda code: 300 + 3 * code, 290)
    assert final_code == 0
    assert error == trim.DEGENERATE


def test_search_error_above_range():
    # every trial kept, and code 31 has no code above it
    error, final_code, _ = _run(lambda code: 290 + 3 * code, 500)
    assert final_code == 31
    assert error == trim.DEGENERATE


def test_search_error_reversed_ring():
    # a ring that slows as the code rises drops every trial and ends above the target
    error, _, _ = _run(lambda code: 400 - 3 * code, 310)
    assert error == trim.DEGENERATE


def test_search_with_a_count_missing():
    time, ring, code, clock, pulses, _ = _search(lambda code: 290 + 3 * code, 310)
    error, final_code, count = trim.search_error(time, ring, code, clock, pulses[:4], 310, 0.6)
    assert error == trim.DEGENERATE
    assert final_code is None and count is None


def test_search_with_a_code_counted_twice():
    error, final_code, _ = _run(lambda code: 290 + 3 * code, 310, trials=[16, 8, 4, 6, 6], final=6)
    assert error == trim.DEGENERATE
    assert final_code is None


def test_search_without_ring():
    time, ring, code, clock, pulses, _ = _search(lambda code: 290 + 3 * code, 310)
    error, final_code, count = trim.search_error(time, np.zeros_like(ring), code, clock, pulses, 310, 0.6)
    assert error == trim.DEGENERATE
    assert final_code == 6 and count is None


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
    search = 5.21e-6 + 1.15e-6 * np.arange(5)
    rises = np.concatenate([aborted, search])
    falls = np.concatenate([aborted + 0.09e-6, search + 0.45e-6])
    groups = trim.group_pulses(rises, falls)
    assert [len(group) for group in groups] == [1, 5]
    assert groups[1][0][0] == search[0]
