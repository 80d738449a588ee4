"""Measurements on ngspice waveforms for the benches."""

import numbers

import numpy as np


class MeasureError(ValueError):
    pass


def _vector(name, values, size=None, error=MeasureError):
    """A finite, non-empty float vector, with size entries when size is given."""
    if values is None:
        raise error(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as problem:
        raise error(f"{name} is not numeric: {problem}") from problem
    if array.ndim != 1:
        raise error(f"{name} has shape {array.shape}, not a vector")
    if array.size == 0:
        raise error(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise error(f"{name} holds NaN or infinite values")
    if size is not None and array.size != size:
        raise error(f"{name} has {array.size} entries, not {size}")
    return array


def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not a number: {value!r}") from error
    if not np.isfinite(number):
        raise MeasureError(f"{name} is {number}")
    return number


def _waveform(t, **signals):
    """Check a time vector and its signals, and return them as float arrays."""
    t = _vector("time", t)
    if t.size < 2:
        raise MeasureError("time has fewer than two points")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase strictly")
    arrays = []
    for name, values in signals.items():
        array = _vector(name, values)
        if array.size != t.size:
            raise MeasureError(f"{name} has {array.size} points but time has {t.size}")
        arrays.append(array)
    return t, arrays


def _hysteresis(v, hysteresis):
    if hysteresis is None:
        return 0.05 * float(np.ptp(v))
    hysteresis = _number("hysteresis", hysteresis)
    if hysteresis < 0:
        raise MeasureError(f"hysteresis is negative: {hysteresis}")
    return hysteresis


def _rising(t, v, level, hysteresis):
    # An edge needs the signal to leave the band level +- hysteresis on one side and then on the
    # other. Its time is the last crossing of level in between, so ringing inside the band counts once.
    outside = np.flatnonzero((v < level - hysteresis) | (v > level + hysteresis))
    if outside.size < 2:
        return np.empty(0)
    side = v[outside] > level
    exits = np.flatnonzero(~side[:-1] & side[1:]) + 1
    if exits.size == 0:
        return np.empty(0)
    first_high = outside[exits]

    upward = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    k = upward[np.searchsorted(upward, first_high, side="left") - 1]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def crossings(t, v, level, edge, hysteresis=None):
    """Interpolated times at which v crosses level on each rising or falling edge.

    hysteresis is in the units of v and defaults to 5 % of the peak-to-peak swing.
    """
    t, (v,) = _waveform(t, v=v)
    level = _number("level", level)
    band = _hysteresis(v, hysteresis)
    if edge == "rise":
        return _rising(t, v, level, band)
    if edge == "fall":
        return _rising(t, -v, -level, band)
    raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")


def _check_regular(name, edges, count):
    if edges.size < count:
        raise MeasureError(f"{name} has {edges.size} rising edges, fewer than {count}")
    spacing = np.diff(edges)
    typical = np.median(spacing)
    if np.any(spacing > 1.5 * typical) or np.any(spacing < 0.5 * typical):
        raise MeasureError(f"{name} has a missing or extra edge (periods from {spacing.min():.4g} "
                           f"to {spacing.max():.4g} s)")


def periods(t, v, level, skip=0, hysteresis=None):
    """Periods between rising crossings, after dropping the first skip crossings."""
    if isinstance(skip, bool) or not isinstance(skip, numbers.Integral) or skip < 0:
        raise MeasureError(f"skip must be a count, not {skip!r}")
    edges = crossings(t, v, level, "rise", hysteresis)[skip:]
    _check_regular("signal", edges, 2)
    return np.diff(edges)


def frequency(t, v, level, skip=2, hysteresis=None):
    """Mean frequency over the rising crossings left after skipping the first skip."""
    spacing = periods(t, v, level, skip, hysteresis)
    return spacing.size / float(np.sum(spacing))


def edge_offsets(t, ref, div, level, hysteresis=None):
    """For each rising edge of ref, the nearest rising edge of div minus that ref edge.

    A positive offset means div is late. Only ref edges with a div edge on either side are kept,
    because an edge at the end of the record could otherwise pair with the wrong cycle.
    Returns (ref_times, offsets).
    """
    t, (ref, div) = _waveform(t, ref=ref, div=div)
    ref_edges = crossings(t, ref, level, "rise", hysteresis)
    div_edges = crossings(t, div, level, "rise", hysteresis)
    if ref_edges.size == 0:
        raise MeasureError("ref has no rising edge")
    if div_edges.size < 2:
        raise MeasureError(f"div has {div_edges.size} rising edges, fewer than 2")

    inside = (ref_edges >= div_edges[0]) & (ref_edges <= div_edges[-1])
    ref_edges = ref_edges[inside]
    if ref_edges.size == 0:
        raise MeasureError("no ref edge lies between two div edges")

    after = np.searchsorted(div_edges, ref_edges, side="left").clip(1, div_edges.size - 1)
    before = after - 1
    late = div_edges[after] - ref_edges
    early = div_edges[before] - ref_edges
    nearest = np.where(np.abs(late) < np.abs(early), after, before)
    if np.unique(nearest).size != nearest.size:
        raise MeasureError("two ref edges pair with one div edge, so div is missing edges")
    return ref_edges, div_edges[nearest] - ref_edges


def settle_time(times, values, band, target=None, tail=0.2):
    """First time after which |value - target| stays within band to the end of the record.

    target defaults to the mean over the last tail fraction of the time span, and the record must
    stay settled over at least that last fraction. The settling point is interpolated between the
    last sample outside the band and the next one.
    """
    times, (values,) = _waveform(times, values=values)
    band = _number("band", band)
    if band <= 0:
        raise MeasureError(f"band must be positive, not {band}")
    tail = _number("tail", tail)
    if not 0 < tail < 1:
        raise MeasureError(f"tail must lie between 0 and 1, not {tail}")
    tail_start = times[-1] - tail * (times[-1] - times[0])
    in_tail = times >= tail_start
    if np.count_nonzero(in_tail) < 3 or times.size < 6:
        raise MeasureError(f"{times.size} samples are too few to tell settling")

    if target is None:
        target = float(np.mean(values[in_tail]))
    else:
        target = _number("target", target)

    error = np.abs(values - target)
    outside = np.flatnonzero(error > band)
    if outside.size == 0:
        return float(times[0])
    last = outside[-1]
    if last == times.size - 1:
        raise MeasureError(f"never settles: the last value is {error[-1]:.4g} from {target:.4g}")

    fraction = (error[last] - band) / (error[last] - error[last + 1])
    settled = times[last] + fraction * (times[last + 1] - times[last])
    if settled > tail_start:
        raise MeasureError(f"settles at {settled:.4g} s, inside the last {tail:.0%} of the record, "
                           "so the record is too short to tell")
    return float(settled)


def lock_time(t, lock, level):
    """Time at which lock last rose through level and stayed high to the end.

    Returns None if lock is low at the end, and t[0] if it was high throughout.
    """
    t, (lock,) = _waveform(t, lock=lock)
    level = _number("level", level)
    low = np.flatnonzero(lock < level)
    if low.size == 0:
        return float(t[0])
    last = low[-1]
    if last == t.size - 1:
        return None
    step = t[last + 1] - t[last]
    return float(t[last] + (level - lock[last]) * step / (lock[last + 1] - lock[last]))


def average_power(t, current, volts, t0, t1):
    """Mean power delivered by a supply source between t0 and t1, from its ngspice branch current.

    ngspice shows a source that delivers power with a negative current, so the power is -i * v and
    comes out positive for a supply. volts is the source voltage, a number or a vector on t.
    """
    if np.ndim(volts) == 0:
        t, (current,) = _waveform(t, current=current)
        volts = np.full(t.size, _number("volts", volts))
    else:
        t, (current, volts) = _waveform(t, current=current, volts=volts)
    t0 = _number("t0", t0)
    t1 = _number("t1", t1)

    # Pull a window end that misses the record end by rounding alone (3 * 1e-9 against 3e-9)
    slack = 1e-9 * (t[-1] - t[0])
    if t[0] - slack <= t0 < t[0]:
        t0 = float(t[0])
    if t[-1] < t1 <= t[-1] + slack:
        t1 = float(t[-1])
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError(f"window {t0:.4g} to {t1:.4g} s is empty or outside the record "
                           f"({t[0]:.4g} to {t[-1]:.4g} s)")
    inside = (t > t0) & (t < t1)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two time points inside the power window")

    power = -current * volts
    grid = np.concatenate(([t0], t[inside], [t1]))
    samples = np.concatenate(([np.interp(t0, t, power)], power[inside], [np.interp(t1, t, power)]))
    energy = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid))
    return float(energy / (t1 - t0))


def iq_phase_error(t, i, q, ib, qb, level, hysteresis=None, cycles=2):
    """Phases of the four outputs from their rising crossings of level, with I as 0 degrees.

    Q should lag I by 90 degrees, Ib by 180 and Qb by 270. Each phase is reported within 180
    degrees of its nominal value, so Q leading I shows as a negative Q phase and an error near 180.
    Returns (largest error in degrees, (i, q, ib, qb) phases in degrees).
    """
    t, outputs = _waveform(t, i=i, q=q, ib=ib, qb=qb)
    level = _number("level", level)
    if isinstance(cycles, bool) or not isinstance(cycles, numbers.Integral) or cycles < 1:
        raise MeasureError(f"cycles must be a positive count, not {cycles!r}")
    names = ("i", "q", "ib", "qb")
    edges = [crossings(t, v, level, "rise", hysteresis) for v in outputs]
    for name, times in zip(names, edges):
        _check_regular(name, times, cycles + 1)

    reference = edges[0]
    period = float(np.median(np.diff(reference)))
    phases = [0.0]
    for name, times in zip(names[1:], edges[1:]):
        # An output that stops early or starts late is cut short, and its phase would be
        # read over a different stretch from the others.
        if abs(times[0] - reference[0]) > period or abs(times[-1] - reference[-1]) > period:
            raise MeasureError(f"{name} edges span {times[0]:.4g} to {times[-1]:.4g} s but i spans "
                               f"{reference[0]:.4g} to {reference[-1]:.4g} s")
        ratio = (times.size - 1) / (times[-1] - times[0]) * period
        if abs(ratio - 1) > 0.01:
            raise MeasureError(f"{name} runs at {ratio:.4f} times the frequency of i")

        # Phase of each edge within its own i cycle, then a circular mean
        times = times[(times >= reference[0]) & (times < reference[-1])]
        if times.size < cycles:
            raise MeasureError(f"{name} has {times.size} edges inside the i cycles")
        cycle = np.searchsorted(reference, times, side="right") - 1
        turns = (times - reference[cycle]) / (reference[cycle + 1] - reference[cycle])
        phasor = np.mean(np.exp(2j * np.pi * turns))
        if abs(phasor) < 0.9:
            raise MeasureError(f"{name} phase wanders from cycle to cycle")
        phases.append(float(np.degrees(np.angle(phasor))))

    nominal = (0.0, 90.0, 180.0, 270.0)
    errors = [(phase - target + 180.0) % 360.0 - 180.0 for phase, target in zip(phases, nominal)]
    phases = tuple(target + error for target, error in zip(nominal, errors))
    return float(max(abs(error) for error in errors)), phases


def window_frequency(t, v, level, start, stop, hysteresis=None):
    """Mean frequency from the rising crossings inside [start, stop], and its drift: the change of
    the cycle-by-cycle frequency across the window, from a straight-line fit.

    Returns (hertz, drift_hz).
    """
    start = _number("start", start)
    stop = _number("stop", stop)
    if not start < stop:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is empty")
    edges = crossings(t, v, level, "rise", hysteresis)
    edges = edges[(edges >= start) & (edges <= stop)]
    _check_regular("signal", edges, 4)
    spacing = np.diff(edges)
    middle = (edges[1:] + edges[:-1]) / 2
    slope = np.polyfit(middle - middle[0], 1 / spacing, 1)[0]
    return spacing.size / float(edges[-1] - edges[0]), float(slope * (stop - start))


def nearest_offsets(ref_edges, div_edges, limit):
    """For each ref edge, the nearest div edge minus that ref edge. Every ref edge must find its own
    div edge within limit seconds.

    Returns (offsets, the div edges paired).
    """
    ref_edges = _vector("ref edges", ref_edges)
    div_edges = _vector("div edges", div_edges)
    limit = _number("limit", limit)
    if np.any(np.diff(ref_edges) <= 0) or np.any(np.diff(div_edges) <= 0):
        raise MeasureError("edge times do not increase")
    index = np.abs(div_edges[None, :] - ref_edges[:, None]).argmin(axis=1)
    offsets = div_edges[index] - ref_edges
    if np.any(np.abs(offsets) > limit):
        worst = offsets[np.abs(offsets).argmax()]
        raise MeasureError(f"a ref edge has no div edge within {limit:.3g} s (nearest {worst:.3g} s)")
    if np.unique(index).size != index.size:
        raise MeasureError("two ref edges pair with one div edge")
    return offsets, div_edges[index]


def interval_means(t, values, edges):
    """Time-weighted mean of values between each pair of consecutive edges (trapezoidal)."""
    t, (values,) = _waveform(t, values=values)
    edges = _vector("edges", edges)
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise MeasureError("edges must be two or more increasing times")
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise MeasureError(f"edges {edges[0]:.4g} to {edges[-1]:.4g} s lie outside the record")
    grid = np.union1d(t, edges)
    level = np.interp(grid, t, values)
    area = np.concatenate(([0.0], np.cumsum(0.5 * (level[1:] + level[:-1]) * np.diff(grid))))
    at = np.interp(edges, grid, area)
    return np.diff(at) / np.diff(edges)


def first_difference(t_a, codes_a, t_b, codes_b, least=0.0, hold=0.0):
    """First time from which two runs' codes differ by more than least for at least hold seconds.
    Each code holds until its run's next time point."""
    t_a, (codes_a,) = _waveform(t_a, codes_a=codes_a)
    t_b, (codes_b,) = _waveform(t_b, codes_b=codes_b)
    least = _number("least", least)
    hold = _number("hold", hold)
    index = np.searchsorted(t_b, t_a, side="right") - 1
    differs = (index >= 0) & (np.abs(codes_a - codes_b[index.clip(0)]) > least)
    starts = np.flatnonzero(differs & ~np.concatenate(([False], differs[:-1])))
    ends = np.flatnonzero(differs & ~np.concatenate((differs[1:], [False])))
    for start, end in zip(starts, ends):
        last = t_a[end + 1] if end + 1 < t_a.size else t_a[end]
        if last - t_a[start] >= hold:
            return float(t_a[start])
    raise MeasureError(f"the codes never differ by more than {least:g} for {hold:.3g} s")


def phase_slope(error_a, error_b, code_a, code_b, least=1.0):
    """Loop gain from a pair of runs that differ only in their codes: the fall of the error
    difference over each REF cycle against the code difference over that cycle.

    error_x holds the phase error at consecutive REF edges (seconds) and code_x the mean code over
    each cycle between them, one entry fewer. With a DCO that speeds up as the code rises, the slope
    is K_F*T_REF/f0 seconds an LSB and positive. Cycles where the codes differ by less than least
    LSB count too, and at least two must differ by more.

    Returns (slope, rms residual in seconds).
    """
    error_a = _vector("error_a", error_a)
    error_b = _vector("error_b", error_b)
    code_a = _vector("code_a", code_a)
    code_b = _vector("code_b", code_b)
    if error_a.size != error_b.size or code_a.size != code_b.size:
        raise MeasureError("the two runs have different lengths")
    if code_a.size != error_a.size - 1:
        raise MeasureError(f"{code_a.size} code means for {error_a.size} errors, not one fewer")
    fall = -np.diff(error_a - error_b)
    spread = code_a - code_b
    if np.count_nonzero(np.abs(spread) >= least) < 2:
        raise MeasureError("the codes differ in fewer than two cycles")
    slope = float(np.dot(spread, fall) / np.dot(spread, spread))
    residual = float(np.sqrt(np.mean((fall - slope * spread) ** 2)))
    return slope, residual


def gain_within(slope, expected, tolerance):
    """True when a measured loop gain lies within tolerance (a fraction) of the expected one."""
    slope = _number("slope", slope)
    expected = _number("expected", expected)
    tolerance = _number("tolerance", tolerance)
    if expected <= 0 or tolerance <= 0:
        raise MeasureError(f"expected gain {expected:.4g} and tolerance {tolerance:.4g} must be positive")
    return abs(slope / expected - 1) <= tolerance


def cancel_time(difference):
    """REF cycles from the first entry until a falling error difference reaches zero, interpolated
    between edges. A record that ends before the crossing is extended at its last cycle's rate.
    """
    difference = _vector("difference", difference)
    if difference.size < 3:
        raise MeasureError(f"{difference.size} cycles are too few to tell the cancelling")
    if difference[0] <= 0:
        raise MeasureError(f"the difference starts at {difference[0]:.4g}, not above zero")
    crossed = np.flatnonzero(difference <= 0)
    if crossed.size:
        k = crossed[0]
        return float(k - 1 + difference[k - 1] / (difference[k - 1] - difference[k]))
    rate = difference[-2] - difference[-1]
    if rate <= 0:
        raise MeasureError("the difference does not fall at the end of the record")
    return float(difference.size - 1 + difference[-1] / rate)
