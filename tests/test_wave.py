"""Tests of the waveform helpers."""

import numpy as np
import pytest

from measure import wave


def write(tmp_path, text):
    path = tmp_path / "w.dat"
    path.write_text(text)
    return path


def test_load_reads_named_columns(tmp_path):
    path = write(tmp_path, " time v(a) i(vdd)\n 0 0 1e-6\n 1e-9 1.2 -2e-6\n 2e-9 0.6 3e-6\n")
    data = wave.load(path)
    assert list(data) == ["time", "v(a)", "i(vdd)"]
    assert data["v(a)"][1] == pytest.approx(1.2)
    assert data["i(vdd)"][1] == pytest.approx(-2e-6)


def test_load_fails_on_missing_or_garbled(tmp_path):
    with pytest.raises(wave.WaveError):
        wave.load(tmp_path / "none.dat")
    with pytest.raises(wave.WaveError):
        wave.load(write(tmp_path, " time v(a)\n 0 0\n 1e-9 x\n"))
    with pytest.raises(wave.WaveError):
        wave.load(write(tmp_path, " time v(a)\n 0 0 1\n 1e-9 1 1\n"))
    with pytest.raises(wave.WaveError):
        wave.load(write(tmp_path, " time v(a)\n 1e-9 0\n 0 1\n"))


def test_crossings_edges_and_interpolation():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 1.0, 0.0, 1.0])
    assert wave.crossings(time, signal, 0.5, edge="rise") == pytest.approx([0.5, 3.5])
    assert wave.crossings(time, signal, 0.5, edge="fall") == pytest.approx([2.5])
    assert wave.crossings(time, signal, 0.25, edge="either") == pytest.approx([0.25, 2.75, 3.25])
    assert wave.crossings(time, signal, 0.5, start=1.0) == pytest.approx([2.5, 3.5])


def test_at_interpolates_and_refuses_outside():
    time = np.array([0.0, 2.0])
    assert wave.at(time, np.array([0.0, 1.0]), 0.5) == pytest.approx(0.25)
    with pytest.raises(wave.WaveError):
        wave.at(time, np.array([0.0, 1.0]), 3.0)


def test_bits_value_is_lsb_first():
    assert wave.bits_value([1.2, 0.0, 0.0], 1.2) == 1
    assert wave.bits_value([0.0, 0.0, 1.1], 1.2) == 4
    assert wave.bits_value([0.5, 0.7], 1.2) == 2
