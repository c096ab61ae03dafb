"""Figures of the whole-circuit benches, taken from ngspice wrdata files."""

import math

import numpy as np

CLOCK_HZ = 5.5e6
# vcm pin of the fixture
VCM = 0.9
CLOCK_PERIOD = 1.0 / CLOCK_HZ
PHASES = 11


class MeasurementError(Exception):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file: time, then one column for each name.

    wrdata writes a time column in front of every vector, so a file of n vectors has 2n columns.
    """
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from error
    if table.shape[0] < 2 or table.shape[1] != 2 * len(names):
        raise MeasurementError(f"{path}: expected {2 * len(names)} columns of data, found shape {table.shape}")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: holds values that are not finite")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def rising_edges(time, signal, threshold):
    """Times at which signal rises through threshold, interpolated between points."""
    above = signal > threshold
    starts = np.nonzero(~above[:-1] & above[1:])[0]
    edges = []
    for index in starts:
        v0, v1 = signal[index], signal[index + 1]
        t0, t1 = time[index], time[index + 1]
        edges.append(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))
    return np.array(edges)


def falling_edges(time, signal, threshold):
    """Times at which signal falls through threshold, interpolated between points."""
    return rising_edges(time, -np.asarray(signal, dtype=float), -threshold)


def sample_before(time, signal, instants, lead):
    """Signal at each instant less lead, linearly interpolated."""
    points = np.asarray(instants) - lead
    if len(points) and (points[0] < time[0] or points[-1] > time[-1]):
        raise MeasurementError("a sampling instant lies outside the simulated time")
    return np.interp(points, time, signal)


def check_strobe_period(strobes, count):
    """The first count strobes must come once a sample, eleven clock periods apart."""
    if len(strobes) < count:
        raise MeasurementError(f"found {len(strobes)} strobes, need {count}")
    spacing = np.diff(strobes[:count])
    sample = PHASES * CLOCK_PERIOD
    if len(spacing) and np.max(np.abs(spacing - sample)) > 0.05 * CLOCK_PERIOD:
        raise MeasurementError(f"strobes are not one sample apart: spacing {spacing.min():.4g} to {spacing.max():.4g} s")


def check_first_strobe(strobes, expected):
    """The first strobe must come within a quarter clock of the instant that the phase count gives."""
    if len(strobes) == 0:
        raise MeasurementError("no strobe after clear")
    if abs(strobes[0] - expected) > CLOCK_PERIOD / 4:
        raise MeasurementError(
            f"first strobe at {strobes[0] * 1e6:.4f} us, the phase count puts it at {expected * 1e6:.4f} us"
        )
    return strobes[0]


def phase_start(strobes, sample, phase):
    """Start of a phase of a sample, sample 0 ending at the first strobe."""
    return strobes[0] + (sample - 1) * PHASES * CLOCK_PERIOD + (phase - 1) * CLOCK_PERIOD


def worst_error_mv(measured, expected):
    """Largest absolute difference in mV between two equal-length sample lists."""
    measured = np.asarray(measured, dtype=float)
    expected = np.asarray(expected, dtype=float)
    if measured.shape != expected.shape or measured.size == 0:
        raise MeasurementError(f"sample counts differ: {measured.shape} against {expected.shape}")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(expected))):
        raise MeasurementError("a sample is not finite")
    return float(np.max(np.abs(measured - expected)) * 1e3)


def common_mode_error_mv(common, vcm=VCM):
    """Largest deviation in mV of the output common mode from vcm over its samples."""
    common = np.asarray(common, dtype=float)
    return worst_error_mv(common, np.full(common.shape, vcm))


def bits_correct(levels, pattern, high):
    """Count of decisions that equal the pattern, a level above high/2 being a one."""
    if len(levels) != len(pattern):
        raise MeasurementError(f"{len(levels)} decisions for a {len(pattern)}-bit pattern")
    if any(bit not in (0, 1) for bit in pattern):
        raise MeasurementError("pattern bits must be 0 or 1")
    for level in levels:
        if not math.isfinite(level) or level < -0.2 * high or level > 1.2 * high:
            raise MeasurementError(f"decision level {level} V is not a logic level")
        if 0.2 * high < level < 0.8 * high:
            raise MeasurementError(f"decision level {level} V is between logic levels")
    return sum(int(level > high / 2) == bit for level, bit in zip(levels, pattern))


def settling_time(time, signal, until, band):
    """Last instant before until at which signal lies outside band of its value at until."""
    if not time[0] < until <= time[-1]:
        raise MeasurementError(f"settling end {until:.4e} s lies outside the simulated time")
    final = np.interp(until, time, signal)
    before = time <= until
    outside = np.nonzero(before & (np.abs(signal - final) > band))[0]
    if len(outside) == 0:
        return float(time[0])
    index = outside[-1]
    if index + 1 >= len(time):
        return float(time[index])
    # interpolate the crossing into the band
    v0, v1 = signal[index] - final, signal[index + 1] - final
    edge = band if v0 > 0 else -band
    return float(time[index] + (edge - v0) * (time[index + 1] - time[index]) / (v1 - v0))


def clock_average(time, signal, period, points=200):
    """Mean of signal over the last clock period, on a uniform grid of points a period.

    A node that the clocked CMFB kicks ripples at the clock; its mean over one period settles
    as the loop does. Each value is labelled at the end of its window.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise MeasurementError("time and signal differ in shape")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    if not period > 0 or time[-1] - time[0] < period:
        raise MeasurementError("the record is shorter than one clock period")
    grid = time[0] + np.arange(int((time[-1] - time[0]) / period * points) + 1) * (period / points)
    values = np.interp(grid, time, signal)
    # trapezoid sums over each window of points steps
    steps = (values[1:] + values[:-1]) / 2
    sums = np.concatenate(([0.0], np.cumsum(steps)))
    mean = (sums[points:] - sums[:-points]) / points
    return grid[points:], mean
