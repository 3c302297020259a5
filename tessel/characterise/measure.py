"""Threshold crossings, slews, charge, energy and the pickers over side states."""
import numpy as np


class MeasureError(RuntimeError):
    pass


def crossing(time, wave, level, rising, after=0.0):
    """First time after `after` at which the wave crosses level in the given direction."""
    time = np.asarray(time)
    wave = np.asarray(wave)
    if time.size < 2 or time.size != wave.size:
        raise MeasureError("waveform has no usable points")
    above = wave >= level
    if rising:
        hits = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        hits = np.nonzero(above[:-1] & ~above[1:])[0]
    for i in hits:
        t0, t1, v0, v1 = time[i], time[i + 1], wave[i], wave[i + 1]
        t = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if t >= after:
            return float(t)
    raise MeasureError("no %s crossing of %.4g V after %.4g s" % ("rising" if rising else "falling", level, after))


def last_crossing_before(time, wave, level, rising, before):
    found = None
    start = 0.0
    while True:
        try:
            t = crossing(time, wave, level, rising, start)
        except MeasureError:
            break
        if t > before:
            break
        found = t
        start = np.nextafter(t, np.inf)
    if found is None:
        raise MeasureError("no crossing of %.4g V before %.4g s" % (level, before))
    return found


def edge(time, wave, vdd, rising, after, thresholds):
    """Middle crossing and slew of one output edge, by the library's thresholds."""
    middle = crossing(time, wave, thresholds["output"] * vdd, rising, after)
    lower, upper = thresholds["slew_lower"] * vdd, thresholds["slew_upper"] * vdd
    if rising:
        start = last_crossing_before(time, wave, lower, True, middle)
        end = crossing(time, wave, upper, True, middle)
    else:
        start = last_crossing_before(time, wave, upper, False, middle)
        end = crossing(time, wave, lower, False, middle)
    slew = (end - start) * thresholds["slew_derate"]
    return middle, slew


def value_at(time, wave, t):
    if t < time[0] or t > time[-1]:
        raise MeasureError("time %.4g s lies outside the run" % t)
    return float(np.interp(t, time, wave))


def settled_level(time, wave, vdd, at=None):
    """Logic level of a node at the end of a run, or an error when it sits between rails."""
    v = value_at(time, wave, time[-1] if at is None else at)
    if v >= 0.9 * vdd:
        return 1
    if v <= 0.1 * vdd:
        return 0
    raise MeasureError("node at %.3f V is not within 10%% of a rail" % v)


def integral(time, wave, start, end):
    time = np.asarray(time)
    wave = np.asarray(wave)
    if start < time[0] or end > time[-1] or end <= start:
        raise MeasureError("window %.4g..%.4g s is not inside the run" % (start, end))
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    w = np.concatenate(([np.interp(start, time, wave)], wave[inside], [np.interp(end, time, wave)]))
    return float(np.sum((w[1:] + w[:-1]) * np.diff(t)) / 2)


def supply_energy(time, current, vdd, start, end, leakage_power):
    """Energy drawn from VDD over a window, less leakage; ngspice gives the source current negative."""
    return -vdd * integral(time, current, start, end) - leakage_power * (end - start)


def mean_power(time, current, vdd, start, end):
    return -vdd * integral(time, current, start, end) / (end - start)


def input_charge(time, current, start, end):
    """Charge that an input source delivers into the pin over a window."""
    return -integral(time, current, start, end)


def _complete(values, what):
    values = list(values)
    if not values:
        raise MeasureError("no %s gave a figure" % what)
    if any(v is None or not np.isfinite(v) for v in values):
        raise MeasureError("a %s gave no figure" % what)
    return values


def slowest(values):
    """Greatest of the figures of the side states: the delay or constraint that a table must give."""
    return max(_complete(values, "side state"))


def least(values):
    return min(_complete(values, "run"))
