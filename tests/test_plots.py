import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

from synthetic import trapezoid
from test_pulser import write_raw

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).parent / "cases"


def run_plots(folder, out):
    return subprocess.run([sys.executable, str(ROOT / "doc" / "plots.py"), "--dir", str(folder),
                           "--run", "test", "--out", str(out)],
                          capture_output=True, text=True, cwd=ROOT,
                          env={"PYTHONPATH": str(ROOT), "MPLCONFIGDIR": str(out / "mpl")})


def test_missing_run_fails(tmp_path):
    result = run_plots(tmp_path / "none", tmp_path / "out")
    assert result.returncode == 1
    assert "plots:" in result.stderr
    assert not list((tmp_path / "out").glob("*.png"))


@pytest.mark.parametrize("raw", ["garbled_ascii.raw", "cut_binary.raw"])
def test_garbled_waveform_fails(tmp_path, raw):
    for corner in ("typ", "slow_cold", "slow_hot", "fast_hot"):
        folder = tmp_path / "spec" / "pulser" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / "schedule.txt", folder / "schedule.txt")
        shutil.copy(CASES / raw, folder / "pulser.raw")
    result = run_plots(tmp_path / "spec", tmp_path / "out")
    assert result.returncode == 1
    assert "plots:" in result.stderr


def square(time, period, start, stop, edge=50e-12, high=1.2):
    """A clock of the given period between start and stop, with linear edges."""
    phase = np.mod(time - start, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - period / 2) / edge, 0, 1)
    wave = high * (rising - falling)
    return np.where((time >= start) & (time < stop), wave, 0.0)


def synthetic_run(folder):
    """A pulser run with two count windows of known ring periods and one doublet at 2.2 us."""
    fire = 2.2e-6
    time = np.unique(np.concatenate([np.arange(0, 2.5e-6, 20e-12),
                                     np.arange(fire, fire + 5e-9, 1e-12)]))
    clock = square(time, 50e-9, 10e-9, 2.5e-6, edge=200e-12)
    windows = [(0.5105e-6, 0.9605e-6, 1.25e-9, 16), (1.1105e-6, 1.5605e-6, 1.2e-9, 12)]
    ring_enable = np.zeros_like(time)
    ring = np.zeros_like(time)
    code = np.full_like(time, 12.0)
    for rise, fall, period, value in windows:
        inside = (time >= rise) & (time < fall)
        ring_enable[inside] = 1.2
        ring += square(time, period, rise, fall)
        code[(time >= rise - 0.1e-6) & (time < fall)] = value
    ready = np.where(time >= 1.9e-6, 1.2, 0.0)
    outp, outn = output_legs(time, fire + 0.5e-9)
    waves = {"time": time, "v(outp)": outp, "v(outn)": outn, "v(ring)": ring, "v(clk)": clock,
             "v(ring_en)": ring_enable, "v(ready)": ready, "code": code}
    for corner in ("typ", "slow_cold", "slow_hot", "fast_hot"):
        run = folder / "pulser" / corner
        run.mkdir(parents=True)
        write_raw(run / "pulser.raw", waves)
        (run / "schedule.txt").write_text(f"fire {fire}\nvdd 1.2\n")


def output_legs(time, start, width=600e-12, edge=80e-12, gap=40e-12):
    second = start + width + edge + gap
    first_lobe = trapezoid(time, start, width, edge, 1.0)
    second_lobe = trapezoid(time, second, width, edge, 1.0)
    return 0.7 * first_lobe + 0.2 * second_lobe, 0.2 * first_lobe + 0.7 * second_lobe


def test_synthetic_run_known_answers(tmp_path):
    synthetic_run(tmp_path / "spec")
    result = run_plots(tmp_path / "spec", tmp_path / "out")
    assert result.returncode == 0, result.stderr
    for name in ("doublet_corners", "doublet_spectrum", "search_typ", "common_mode_typ"):
        image = tmp_path / "out" / f"{name}.png"
        assert image.is_file()
        assert image.stat().st_size < 80_000
    lines = result.stdout.splitlines()
    typical = next(line.split() for line in lines if line.startswith("typ "))
    assert float(typical[1]) == pytest.approx(1.9, abs=1e-3)
    assert int(typical[2]) == 12
    assert float(typical[3]) == pytest.approx(500, abs=1)
    assert float(typical[4]) == pytest.approx(120, abs=1)
    assert float(typical[5]) == pytest.approx(500, abs=1)
    assert float(typical[8]) == pytest.approx(450, abs=1)
    counts = [line.split() for line in lines if line.startswith("  ")]
    assert [float(row[3]) for row in counts] == pytest.approx([320.0, 333.3], abs=0.2)
    assert [int(row[4]) for row in counts] == [16, 12]
