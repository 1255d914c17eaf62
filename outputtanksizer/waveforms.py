# Measurements on simulated waveforms
import math

import numpy as np

# the G_m deviation that detunes f_BP by the budget at the compression swing
GM_LIMIT = 0.035
COMPRESSION_DB = 1.0


class WaveformError(Exception):
    pass


def describing_gm(voltage, current, amplitudes, points=720):
    """Fundamental G_m of a quasi-static odd transfer i(v) for sine inputs of the given peaks."""
    voltage, current = np.asarray(voltage, float), np.asarray(current, float)
    if voltage.ndim != 1 or voltage.shape != current.shape or voltage.size < 3:
        raise WaveformError("the transfer needs matching voltage and current vectors of three points or more")
    if not np.all(np.isfinite(voltage)) or not np.all(np.isfinite(current)):
        raise WaveformError("the transfer holds a value that is not a number")
    if np.any(np.diff(voltage) <= 0):
        raise WaveformError("the transfer's voltages must rise")
    theta = (np.arange(points) + 0.5) * 2 * np.pi / points
    result = []
    for amplitude in amplitudes:
        if amplitude <= 0 or amplitude > max(-voltage[0], voltage[-1]) + 1e-12 or -amplitude < voltage[0] - 1e-12:
            raise WaveformError(f"amplitude {amplitude} V lies outside the transfer")
        samples = np.interp(amplitude * np.sin(theta), voltage, current)
        result.append(2 * np.mean(samples * np.sin(theta)) / amplitude)
    return np.array(result)


def deviation_point(amplitudes, gm, limit=GM_LIMIT):
    """First amplitude at which G_m leaves its small-signal value by the limit, and the sense.

    G_m is taken as its first value; the crossing is interpolated linearly. None when the curve stays inside.
    """
    amplitudes, gm = _curve(amplitudes, gm, "G_m")
    change = gm / gm[0] - 1
    for index in range(1, len(change)):
        if abs(change[index]) >= limit:
            sense = "drop" if change[index] < 0 else "rise"
            previous = abs(change[index - 1])
            fraction = (limit - previous) / (abs(change[index]) - previous)
            return amplitudes[index - 1] + fraction * (amplitudes[index] - amplitudes[index - 1]), sense
    return None, None


def compression_point(amplitudes, gain_db, step=COMPRESSION_DB):
    """Input amplitude at which the gain has fallen by step dB from its value at the smallest amplitude.

    Interpolated linearly in the logarithm of the amplitude; None when the gain never falls that far.
    """
    amplitudes, gain_db = _curve(amplitudes, gain_db, "gain")
    drop = gain_db[0] - gain_db
    for index in range(1, len(drop)):
        if drop[index] >= step:
            low, high = math.log(amplitudes[index - 1]), math.log(amplitudes[index])
            fraction = (step - drop[index - 1]) / (drop[index] - drop[index - 1])
            return math.exp(low + fraction * (high - low))
    return None


def tank_steps(figures, amplitudes, step=COMPRESSION_DB):
    """Amplitudes, gains and phases of a tank run, which stops after the first gain that is step dB down."""
    gains, phases = [], []
    for index in range(1, len(amplitudes) + 1):
        names = (f"gain_db_{index}", f"phase_deg_{index}")
        missing = [name for name in names if name not in figures]
        if missing:
            raise WaveformError(f"the tank run has no {', '.join(missing)}")
        gains.append(figures[names[0]])
        phases.append(figures[names[1]])
        if index > 1 and gains[0] - gains[-1] >= step:
            break
    return list(amplitudes[:len(gains)]), gains, phases


def _curve(amplitudes, values, what):
    amplitudes, values = np.asarray(amplitudes, float), np.asarray(values, float)
    if amplitudes.ndim != 1 or amplitudes.shape != values.shape or amplitudes.size < 2:
        raise WaveformError(f"the {what} curve needs matching vectors of two points or more")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(values))):
        raise WaveformError(f"the {what} curve holds a value that is not a number")
    if amplitudes[0] <= 0 or np.any(np.diff(amplitudes) <= 0):
        raise WaveformError(f"the {what} curve's amplitudes must be positive and rise")
    if what == "G_m" and values[0] <= 0:
        raise WaveformError("the small-signal G_m must be positive")
    return amplitudes, values


def decay(time, value, start, kick=None, windows=4, decaying=0.5, growing=1.5):
    """Classify the response after a kick from the peak deviation of equal windows after start.

    The deviation is taken from the last value before the kick, which defaults to start. The ratio is the last
    window's peak over the first's: below decaying the response decays, above growing it grows, between it is
    sustained.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 8 * windows:
        raise WaveformError("the kick response needs matching time and value vectors of enough points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise WaveformError("the kick response holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("the kick response's time must rise")
    before = time < (start if kick is None else kick)
    if not before.any() or start >= time[-1]:
        raise WaveformError("the kick response must start before the kick and run past it")
    deviation = np.abs(value - value[before][-1])
    edges = np.linspace(start, time[-1], windows + 1)
    peaks = []
    for low, high in zip(edges[:-1], edges[1:]):
        inside = (time >= low) & (time <= high)
        if not inside.any():
            raise WaveformError("a window of the kick response holds no point")
        peaks.append(float(deviation[inside].max()))
    if peaks[0] <= 0:
        raise WaveformError("the kick moved nothing")
    ratio = peaks[-1] / peaks[0]
    verdict = "decays" if ratio < decaying else "grows" if ratio > growing else "sustained"
    return {"ratio": ratio, "peaks": peaks, "verdict": verdict}


def fundamental(time, value, frequency, tolerance=1e-3):
    """In-phase and quadrature parts of the fundamental, against sin and cos of 2 pi f t.

    The samples must be uniform and span whole periods from the first to the last, both ends included.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape:
        raise WaveformError("time and value must be vectors of one length")
    if time.size < 16:
        raise WaveformError(f"{time.size} samples are too few for a fundamental")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise WaveformError("the waveform holds a value that is not a number")
    if not (math.isfinite(frequency) and frequency > 0):
        raise WaveformError(f"the frequency must be positive, not {frequency!r}")
    steps = np.diff(time)
    step = (time[-1] - time[0]) / (time.size - 1)
    if step <= 0 or np.max(np.abs(steps - step)) > tolerance * step:
        raise WaveformError("the samples are not uniform in time")
    periods = (time[-1] - time[0]) * frequency
    if round(periods) < 1 or abs(periods - round(periods)) > tolerance:
        raise WaveformError(f"the window holds {periods:.4f} periods, not a whole number")
    if time.size - 1 < 8 * round(periods):
        raise WaveformError(f"{time.size} samples are too few for {round(periods)} periods")

    # trapezoidal weights, because both ends of the window are samples
    weight = np.ones(time.size)
    weight[[0, -1]] = 0.5
    phase = 2 * np.pi * frequency * time
    scale = 2 / (time.size - 1)
    return scale * np.sum(weight * value * np.sin(phase)), scale * np.sum(weight * value * np.cos(phase))


def against(in_phase, quadrature, shift_deg):
    """Parts of a fundamental against sin(w t + shift) and cos(w t + shift) from its parts against sin and cos."""
    shift = math.radians(shift_deg)
    return (in_phase * math.cos(shift) + quadrature * math.sin(shift),
            quadrature * math.cos(shift) - in_phase * math.sin(shift))
