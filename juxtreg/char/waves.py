"""Crossings, delays, slews and charge from sampled waveforms."""

import numpy as np

from juxtreg.char.spice import CharError


def crossings(time, volts, level, rising):
    """Times at which the wave passes level in the given direction, by linear interpolation."""
    before, after = volts[:-1], volts[1:]
    if rising:
        found = np.nonzero((before < level) & (after >= level))[0]
    else:
        found = np.nonzero((before > level) & (after <= level))[0]
    share = (level - before[found]) / (after[found] - before[found])
    return time[found] + share * (time[found + 1] - time[found])


def first_after(time, volts, level, rising, start, stop=None):
    times = [t for t in crossings(time, volts, level, rising) if t >= start and (stop is None or t <= stop)]
    return times[0] if times else None


def edge(time, volts, vdd, rising, start, stop=None, lower=0.2, upper=0.8):
    """(time of the 50% crossing, 20% to 80% transition) of the first output edge after start, or None."""
    middle = first_after(time, volts, 0.5 * vdd, rising, start, stop)
    if middle is None:
        return None
    near, far = (lower, upper) if rising else (upper, lower)
    # the thresholds on either side of the 50% point, taken as the last before it and the first after it
    begin = [t for t in crossings(time, volts, near * vdd, rising) if start <= t <= middle]
    end = first_after(time, volts, far * vdd, rising, middle, stop)
    if not begin or end is None:
        return None
    return middle, end - begin[-1]


def integral(time, values, start, stop):
    """Integral of values from start to stop, trapezoidal on the samples and the two interpolated ends."""
    if not time[0] <= start < stop <= time[-1]:
        raise CharError(f"window {start:.4g} s to {stop:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points)))


def window(time, values, start, stop, count=25):
    """The wave at evenly spaced times from start to stop, interpolated where the samples are sparse."""
    if stop > time[-1] and stop - time[-1] < 1e-6 * stop:
        stop = time[-1]
    if not time[0] <= start < stop <= time[-1]:
        raise CharError(f"window {start:.4g} s to {stop:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    return np.interp(np.linspace(start, stop, count), time, values)
