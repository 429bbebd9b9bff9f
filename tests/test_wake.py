import subprocess
import sys

import numpy as np
import pytest

from measurements import pulser
from synthetic import doublet as make_doublet
from test_pulser import _bench_waves, write_raw

ROOT = pulser.TARGET_SOURCE.parent.parent


def _wake_folder(tmp_path, waves, fire):
    write_raw(tmp_path / "wake.raw", waves)
    (tmp_path / "schedule.txt").write_text(f"fire {fire}\nvdd 1.2\n")
    return tmp_path


def _one_trigger():
    waves, fires = _bench_waves()
    time = waves["time"]
    differential = make_doublet(time, fires[-1] + 0.3e-9)
    waves["v(outp)"] = np.clip(differential, 0, None)
    waves["v(outn)"] = np.clip(-differential, 0, None)
    return waves, fires[-1]


def _run(folder):
    return subprocess.run([sys.executable, "-m", "measurements.wake", "--dir", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)


def _table(stdout):
    return dict((name, float(value)) for name, value in
                (line.split(" = ") for line in stdout.splitlines()))


def test_wake_known_answers(tmp_path):
    waves, fire = _one_trigger()
    done = _run(_wake_folder(tmp_path, waves, fire))
    assert done.returncode == 0, done.stderr
    table = _table(done.stdout)
    assert table["doublets"] == 1
    assert table["lobe_pos_ps"] == pytest.approx(600, abs=3)
    # the windows count 305 and 311, against the target in the RTL
    expected = abs(pulser.logic_target() - 305) / 6
    assert table["trim_error_steps"] == pytest.approx(expected, abs=0.05)


def test_pulse_from_held_trigger_fails_the_count(tmp_path):
    # a lobe group while TRIG is held high across the wake is not tied to any trigger
    waves, fire = _one_trigger()
    stray = make_doublet(waves["time"], 1e-6, width=900e-12)
    waves["v(outp)"] = waves["v(outp)"] + np.clip(stray, 0, None)
    waves["v(outn)"] = waves["v(outn)"] + np.clip(-stray, 0, None)
    done = _run(_wake_folder(tmp_path, waves, fire))
    assert done.returncode == 0, done.stderr
    assert _table(done.stdout)["doublets"] == 0


def test_wake_reads_its_own_waveform(tmp_path):
    waves, fire = _one_trigger()
    write_raw(tmp_path / "pulser.raw", waves)
    (tmp_path / "schedule.txt").write_text(f"fire {fire}\nvdd 1.2\n")
    done = _run(tmp_path)
    assert done.returncode == 1
    assert "wake: no waveform file" in done.stderr
