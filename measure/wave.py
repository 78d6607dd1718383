"""Waveform reading and levels."""

import os
from pathlib import Path

import numpy as np


class WaveError(RuntimeError):
    pass


def run_dir():
    """The folder of the current signoff run."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveError("SIGNOFF_DIR is not set; run this script from a signoff bench")
    return Path(folder)


def load(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames into a dict of arrays."""
    path = Path(path)
    if not path.exists():
        raise WaveError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise WaveError(f"{path} holds no data")
    names = lines[0].split()
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise WaveError(f"{path}: unreadable line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise WaveError(f"{path}: {data.shape[1] if data.ndim == 2 else 0} columns under {len(names)} names")
    if names[0] != "time" or np.any(np.diff(data[:, 0]) < 0):
        raise WaveError(f"{path}: the first column is not a rising time")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def at(time, signal, when):
    """The signal's value at the given times, by linear interpolation."""
    when = np.asarray(when, dtype=float)
    if np.any(when < time[0]) or np.any(when > time[-1]):
        raise WaveError("a sample time lies outside the waveform")
    return np.interp(when, time, signal)


def crossings(time, signal, level, start=None, stop=None, edge="either"):
    """Times at which the signal crosses the level, in order, optionally within [start, stop]."""
    if edge not in ("rise", "fall", "either"):
        raise ValueError(f"unknown edge {edge!r}")
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        index = index[above[index + 1]]
    elif edge == "fall":
        index = index[~above[index + 1]]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    if start is not None:
        times = times[times >= start]
    if stop is not None:
        times = times[times <= stop]
    return times


def bits_value(levels, supply):
    """The unsigned number that a list of bit levels spells, least significant first."""
    return sum(1 << bit for bit, level in enumerate(levels) if level > supply / 2)


def figure(name, value):
    """Print one figure in the form that signoff reads."""
    print(f"{name} = {value:.6g}", flush=True)
