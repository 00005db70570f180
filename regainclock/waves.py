# ============================================================================
# regainclock/waves.py   waveform reading and edge timing
# ============================================================================
import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale: time, then one column a name."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveformError(f"{path}: {error}") from None
    header_free = data.shape[1] == len(names) + 1
    if not header_free or data.shape[0] < 2:
        raise WaveformError(f"{path}: expected {len(names) + 1} columns and two rows at least, got {data.shape}")
    time = data[:, 0]
    if np.any(np.diff(time) < 0) or not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: time runs backwards or a value is not finite")
    return time, {name: data[:, column + 1] for column, name in enumerate(names)}


def record(time, value):
    """time and value as float arrays, checked as one finite record with time running forwards."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise WaveformError("time and value must be equal arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise WaveformError("a time or value is not finite")
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise WaveformError("time runs backwards or spans no time")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, linearly interpolated; edge is rise, fall or both."""
    time, value = record(time, value)
    above = value > level
    change = np.flatnonzero(above[1:] != above[:-1])
    if edge == "rise":
        change = change[above[change + 1]]
    elif edge == "fall":
        change = change[~above[change + 1]]
    elif edge != "both":
        raise ValueError(f"edge is rise, fall or both, not {edge!r}")
    v0, v1 = value[change], value[change + 1]
    t0, t1 = time[change], time[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, level, start=0.0, least=4):
    """Mean frequency from the rising crossings after start; needs at least `least` periods."""
    edges = crossings(time, value, level)
    edges = edges[edges >= start]
    if edges.size < least + 1:
        raise WaveformError(f"{edges.size} rising edges after {start:g} s, fewer than the {least + 1} needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def resample(time, value, count):
    """Uniform resampling over the whole record, for spectra."""
    time, value = record(time, value)
    grid = np.linspace(time[0], time[-1], count)
    return grid, np.interp(grid, time, value)


def tone_db(time, value, frequencies):
    """Amplitude in dB (1 V = 0 dB) of each frequency, by a Hann-windowed projection of the record."""
    grid, sample = resample(time, value, max(4096, 8 * np.size(time)))
    window = np.hanning(grid.size)
    sample = (sample - sample.mean()) * window
    levels = []
    for frequency_hz in np.atleast_1d(frequencies):
        phasor = np.sum(sample * np.exp(-2j * np.pi * frequency_hz * grid)) * 2 / window.sum()
        levels.append(20 * np.log10(max(abs(phasor), 1e-30)))
    return np.array(levels)
