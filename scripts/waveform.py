"""Waveform measurements for the braidphase benches.

Every function raises MeasurementError when its input cannot give a figure, so a bench
never reports a number from a short, flat or garbled waveform.
"""

import math

import numpy as np


class MeasurementError(Exception):
    pass


# READING NGSPICE DATA

def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasurementError(f"{path}: no data")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: values that are not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(data, name):
    if name not in data:
        raise MeasurementError(f"no column {name}; have {sorted(data)}")
    return data[name]


# EDGES AND PERIODS

def crossings(time, signal, level, rising=True):
    """Interpolated times where the signal crosses the level in one direction."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float) - level
    if rising:
        index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    else:
        index = np.nonzero((signal[:-1] > 0) & (signal[1:] <= 0))[0]
    fraction = signal[index] / (signal[index] - signal[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, signal, start, stop, level=0.0):
    """Mean frequency from the first to the last rising crossing inside the interval."""
    edges = crossings(time, signal, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 3:
        raise MeasurementError(f"only {len(edges)} rising crossings between {start} and {stop}")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def whole_periods(time, signal, stop, periods, level=0.0):
    """Start and end of the last given number of whole periods before stop."""
    edges = crossings(time, signal, level)
    edges = edges[edges <= stop]
    if len(edges) < periods + 1:
        raise MeasurementError(f"need {periods + 1} rising crossings, found {len(edges)}")
    return edges[-periods - 1], edges[-1]


# SPECTRUM

def spectrum(time, signal, start, stop, periods, samples_per_period=64):
    """Frequencies and complex amplitudes of a signal over exactly the given number of periods.

    The interval is resampled uniformly and Hann-windowed. With whole periods each
    harmonic sits on one bin, so the window costs no accuracy and stops leakage from a
    slightly uneven interval. Bin k is at k / periods times the fundamental.
    """
    if stop <= start or periods < 2:
        raise MeasurementError("empty interval")
    count = periods * samples_per_period
    grid = start + (stop - start) * np.arange(count) / count
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise MeasurementError("interval outside the waveform")
    values = np.interp(grid, time, signal)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    amplitudes = np.fft.rfft((values - np.mean(values)) * window) / (np.sum(window) / 2)
    frequencies = np.arange(len(amplitudes)) / (stop - start)
    return frequencies, amplitudes


def harmonics(time, signal, start, stop, periods, orders=(1, 3), samples_per_period=64):
    """Complex amplitudes of harmonics over exactly the given number of periods."""
    amplitudes = spectrum(time, signal, start, stop, periods, samples_per_period)[1]
    result = {}
    for order in orders:
        bin_index = order * periods
        if bin_index >= len(amplitudes):
            raise MeasurementError(f"harmonic {order} above the resampled band")
        result[order] = amplitudes[bin_index]
    return result


def harmonic_dbc(time, signal, start, stop, periods, order=3):
    amplitudes = harmonics(time, signal, start, stop, periods, orders=(1, order))
    return level_dbc(amplitudes, order)


def level_dbc(amplitudes, order):
    """One harmonic against the fundamental, from the amplitudes that harmonics returns."""
    fundamental = abs(amplitudes[1])
    if fundamental == 0:
        raise MeasurementError("no fundamental")
    return 20 * math.log10(max(abs(amplitudes[order]), 1e-30) / fundamental)


def distortion_dbc(amplitudes, orders):
    """Total harmonic distortion over the given orders against the fundamental."""
    fundamental = abs(amplitudes[1])
    if fundamental == 0:
        raise MeasurementError("no fundamental")
    power = sum(abs(amplitudes[order]) ** 2 for order in orders)
    return 10 * math.log10(max(power, 1e-60) / fundamental ** 2)


def phase_degrees(time, signal, start, stop, periods):
    """Phase of the fundamental at start, in degrees. A lead is positive, so
    cos(w*t + x) reads x."""
    return math.degrees(np.angle(harmonics(time, signal, start, stop, periods, orders=(1,))[1]))


def relative_phases(phases):
    """Phases against the first, wrapped into [-180, 180) degrees."""
    return [float((value - phases[0] + 180) % 360 - 180) for value in phases]


def spacing_error(phases):
    """Largest departure from 120 degrees of the three phase spacings, in degrees.

    The phases are of a, b and c. Each stage inverts and lags 60 degrees, so b leads a
    and c leads b by 120 degrees. The spacings are taken in that direction only, and a
    ring turning the other way reads 240 degrees, an error of 120.
    """
    if len(phases) != 3:
        raise MeasurementError("three phases needed")
    a, b, c = phases
    spacings = np.array([(b - a) % 360, (c - b) % 360, (a - c) % 360])
    return float(np.max(np.abs(spacings - 120))), spacings


# SETTLING

def cycle_amplitudes(time, signal, start, level):
    """End time and amplitude, peak to peak over two, of every whole period after start.

    A period runs from one crossing of the level to the next in the same direction, taking
    rising and falling starts alike, so a differential offset cannot make alternate
    half cycles look unequal.
    """
    amplitude_ends, amplitudes = [], []
    for rising in (True, False):
        edges = crossings(time, signal, level, rising)
        edges = edges[edges >= start]
        for left, right in zip(edges[:-1], edges[1:]):
            inside = (time > left) & (time < right)
            if not np.any(inside):
                continue
            amplitude_ends.append(right)
            amplitudes.append(0.5 * (np.max(signal[inside]) - np.min(signal[inside])))
    order = np.argsort(amplitude_ends)
    return np.array(amplitude_ends)[order], np.array(amplitudes)[order]


def settling_time(time, signal, enable, amplitude_tolerance=0.10, period_tolerance=0.02,
                  final_cycles=20):
    """Time after enable from which every whole-period amplitude stays within the amplitude
    tolerance of the final amplitude and every period within the period tolerance of the
    final period. The final values are the means over the last final_cycles periods."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)

    # CENTRE OF THE FINAL SWING
    # Edges are taken at the middle of the final swing rather than at zero, so that a steady
    # offset leaves every period and amplitude window exactly one period long.
    rising = crossings(time, signal, 0.0, True)
    rising = rising[rising >= enable]
    if len(rising) < final_cycles + 4:
        raise MeasurementError(f"only {len(rising)} rising crossings after enable")
    tail = (time >= rising[-final_cycles - 1]) & (time <= rising[-1])
    level = 0.5 * (np.max(signal[tail]) + np.min(signal[tail]))

    rising = crossings(time, signal, level, True)
    rising = rising[rising >= enable]
    ends, amplitudes = cycle_amplitudes(time, signal, enable, level)
    if len(rising) < final_cycles + 4 or len(amplitudes) < 2 * final_cycles + 4:
        raise MeasurementError(f"only {len(rising)} whole periods after enable")
    final_amplitude = np.mean(amplitudes[-2 * final_cycles:])
    periods = np.diff(rising)
    final_period = np.mean(periods[-final_cycles:])
    if final_amplitude <= 0:
        raise MeasurementError("no oscillation")

    bad_amplitude = np.abs(amplitudes / final_amplitude - 1) > amplitude_tolerance
    bad_period = np.abs(periods / final_period - 1) > period_tolerance
    settled = enable
    if np.any(bad_amplitude):
        settled = max(settled, ends[np.nonzero(bad_amplitude)[0][-1]])
    if np.any(bad_period):
        settled = max(settled, rising[np.nonzero(bad_period)[0][-1] + 1])
    if settled > rising[-final_cycles - 1]:
        raise MeasurementError("never settled inside the record")
    return settled - enable, final_amplitude, final_period


def clock_start(time, clock, ring_time, ring, enable, supply, tolerance=0.05, final_cycles=10):
    """Time after enable from which every clock period matches the ring period at that
    moment within the tolerance, and every clock cycle reaches 90% and 10% of the supply."""
    edges = crossings(time, clock, supply / 2)
    edges = edges[edges >= enable]
    ring_edges = crossings(ring_time, ring, 0.0)
    ring_edges = ring_edges[ring_edges >= enable]
    if len(edges) < final_cycles + 2 or len(ring_edges) < final_cycles + 2:
        raise MeasurementError(f"{len(edges)} clock edges and {len(ring_edges)} ring edges")
    ring_middle = 0.5 * (ring_edges[1:] + ring_edges[:-1])
    ring_period = np.diff(ring_edges)

    good = []
    for left, right in zip(edges[:-1], edges[1:]):
        inside = (time >= left) & (time <= right)
        expected = np.interp(0.5 * (left + right), ring_middle, ring_period)
        full_swing = (np.max(clock[inside]) >= 0.9 * supply and
                      np.min(clock[inside]) <= 0.1 * supply)
        good.append(full_swing and abs((right - left) / expected - 1) <= tolerance)
    good = np.array(good)
    if not np.all(good[-final_cycles:]):
        raise MeasurementError("clock not settled at the end of the record")
    bad = np.nonzero(~good)[0]
    first_good = edges[bad[-1] + 1] if len(bad) else edges[0]
    return first_good - enable


def ring_settling_time(time, signals, enable, amplitude_tolerance=0.10, period_tolerance=0.02,
                       final_cycles=20):
    """Settling time of the latest of the ring's phases, with each phase's own time.

    The amplitude returned is the smallest final amplitude and the period the mean final
    period. Phases that end at different periods are not one ring, so they fail.
    """
    if len(signals) < 2:
        raise MeasurementError("at least two phases needed")
    results = [settling_time(time, signal, enable, amplitude_tolerance, period_tolerance,
                             final_cycles) for signal in signals]
    settled = np.array([result[0] for result in results])
    amplitudes = np.array([result[1] for result in results])
    periods = np.array([result[2] for result in results])
    if periods.max() / periods.min() - 1 > period_tolerance:
        raise MeasurementError(f"phases end at different periods: {periods}")
    return float(settled.max()), float(amplitudes.min()), float(periods.mean()), settled


def periods_between(time, signal, start, stop, level=0.0):
    """End time and length of every whole period, between rising crossings, inside the interval."""
    edges = crossings(time, signal, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 2:
        raise MeasurementError(f"only {len(edges)} rising crossings between {start} and {stop}")
    return edges[1:], np.diff(edges)
