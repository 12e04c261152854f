"""Tone phasors, window averages and settling times of transient records."""

import numpy as np

from .spicedata import SpiceDataError


class NotSettledError(SpiceDataError):
    pass


def window(time, values, start, stop):
    if stop <= start:
        raise SpiceDataError(f"empty window {start:g} to {stop:g} s")
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise SpiceDataError(f"window {start:g} to {stop:g} s lies outside the record")
    keep = (time >= start - 1e-15) & (time <= stop + 1e-15)
    if np.count_nonzero(keep) < 2:
        raise SpiceDataError(f"window {start:g} to {stop:g} s holds fewer than two samples")
    return time[keep], values[keep]


def check_uniform(time):
    steps = np.diff(time)
    if len(steps) == 0 or np.any(steps <= 0):
        raise SpiceDataError("time does not rise")
    if np.max(np.abs(steps - steps[0])) > 1e-3 * steps[0]:
        raise SpiceDataError("record is not on a uniform grid; linearize it first")
    return steps[0]


def tone_phasor(time, values, frequency, start, stop):
    """Complex amplitude of one tone over the whole periods that end at stop."""
    step = check_uniform(time)
    periods = int(np.floor((stop - start) * frequency + 1e-9))
    if periods < 1:
        raise SpiceDataError(f"window shorter than one period of {frequency:g} Hz")
    count = int(round(periods / frequency / step))
    span_time, span = window(time, values, stop - periods / frequency, stop)
    span_time, span = span_time[-count:], span[-count:]
    if len(span) < count:
        raise SpiceDataError("window holds fewer samples than its periods need")
    return 2.0 * np.mean(span * np.exp(-2j * np.pi * frequency * span_time))


def window_mean(time, values, start, stop):
    return float(np.mean(window(time, values, start, stop)[1]))


def smooth(time, values, span):
    """Trailing moving average over span seconds, so an RF ripple doesn't count as unsettled.

    Each output sample averages the span that ends at its own time, so no
    sample looks ahead and the first span of the record is dropped.
    """
    step = check_uniform(time)
    width = max(1, int(round(span / step)))
    if width >= len(values):
        raise SpiceDataError("record is shorter than the averaging span")
    sums = np.cumsum(np.concatenate(([0.0], values)))
    averages = (sums[width:] - sums[:-width]) / width
    return time[width - 1:], averages


def settle_time(time, values, edge, stop, tolerance=0.01, final_span=50e-9, ripple_span=0.0):
    """Time from edge until values stay within tolerance of their final value.

    The final value is the mean of the last final_span before stop. The run
    fails if the span before it differs by more than the tolerance, since the
    record is then still drifting.
    """
    if ripple_span > 0:
        time, values = smooth(time, values, ripple_span)
    final = window_mean(time, values, stop - final_span, stop)
    before = window_mean(time, values, stop - 2 * final_span, stop - final_span)
    band = tolerance * abs(final)
    if band == 0:
        raise SpiceDataError("final value is zero, so a relative band means nothing")
    if abs(before - final) > band:
        raise NotSettledError(
            f"still drifting at {stop * 1e9:.0f} ns: {before:.6g} then {final:.6g}"
        )
    span_time, span = window(time, values, edge, stop)
    outside = np.nonzero(np.abs(span - final) > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(span_time):
        raise NotSettledError("outside its band at the end of the window")
    return float(span_time[last + 1] - edge)
