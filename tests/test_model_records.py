import numpy as np
import pytest

from measurements import model_records
from measurements.waveform import WaveformError


def _tone(frequency, amplitude=1.0, length=1e-6, step=2e-12):
    time = np.arange(0, length, step)
    return amplitude * np.sin(2 * np.pi * frequency * time), step


def test_tone_in_band_known_power():
    signal, step = _tone(500e6)
    frequency, dbm, share = model_records.band_psd(signal, step)
    # 1 V peak into 100 ohm is 5 mW
    assert share == pytest.approx(1.0, abs=1e-6)
    assert np.nanmax(dbm) == pytest.approx(10 * np.log10(5), abs=0.05)
    assert frequency[np.nanargmax(dbm)] == pytest.approx(500.5e6)


def test_tone_out_of_band_and_doubled_amplitude():
    signal, step = _tone(2e9, amplitude=2.0)
    _, dbm, share = model_records.band_psd(signal, step)
    assert share == pytest.approx(0.0, abs=1e-6)
    assert np.nanmax(dbm) == pytest.approx(10 * np.log10(20), abs=0.05)


def test_empty_record_fails():
    with pytest.raises(WaveformError):
        model_records.band_psd(np.zeros(1000), 2e-12)


def test_held_record_keeps_each_value_until_the_next_event():
    time = np.array([1e-9, 2e-9, 3e-9])
    value = np.array([0.5, -0.5, 0.0])
    grid, held = model_records.held_record(time, value, 0, 4e-9, step=0.5e-9)
    assert list(held) == [0, 0, 0.5, 0.5, -0.5, -0.5, 0, 0]


def test_missing_run_fails(tmp_path):
    with pytest.raises(WaveformError):
        model_records.corner_figures(tmp_path, "typ")


def test_run_without_parameters_fails(tmp_path):
    log = tmp_path / "typ" / "spec" / "model" / "typ" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("code = 12\nlobe_error_pct = 0.5\nparam_base_units = 24\n")
    figures = model_records.corner_figures(tmp_path, "typ")
    with pytest.raises(WaveformError):
        model_records.parameters_of(figures)
