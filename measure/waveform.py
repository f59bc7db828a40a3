import math
import os
import warnings
from dataclasses import dataclass

import numpy as np

PEAK_WINDOW = 2e-9      # s after the trigger crossing
LOBE_WINDOW = 2e-9      # s after the peak
RECHARGE_START = 2e-9   # s after the peak
DIP_LEAD = 1e-9         # s before the falling edge
DRIFT_PERIODS = 30
MISSED_LEVEL = 0.075    # V at the port
HOLD_LEAD = 1e-9        # s before F4
SETTLED_COUNT = 5       # impulses that must agree
SETTLED_BAND = 0.25 * 4.69e-3   # V, a quarter LSB at 37.5 ohm
MIN_ROWS = 3


class MeasureError(Exception):
    pass


# READING

def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    try:
        with open(path) as handle:
            header = handle.readline().split()
            if not header:
                raise MeasureError(f"{path}: empty file")
            with warnings.catch_warnings():
                warnings.simplefilter("ignore")
                rows = np.loadtxt(handle, ndmin=2)
    except (ValueError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: garbled data ({error})") from None

    if header[0].lower() != "time":
        raise MeasureError(f"{path}: the first column is {header[0]!r}, not time")
    header = [name.lower() for name in header]
    for name in set(header):
        if header.count(name) > 1:
            raise MeasureError(f"{path}: column {name!r} appears twice")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (has {' '.join(header)})")

    if rows.size == 0:
        raise MeasureError(f"{path}: no data rows")
    if rows.shape[1] != len(header):
        raise MeasureError(f"{path}: {rows.shape[1]} values a row against {len(header)} names")
    if rows.shape[0] < MIN_ROWS:
        raise MeasureError(f"{path}: only {rows.shape[0]} rows")
    if not np.all(np.isfinite(rows)):
        row = int(np.nonzero(~np.all(np.isfinite(rows), axis=1))[0][0])
        raise MeasureError(f"{path}: NaN or infinite value in data row {row + 1}")

    time = np.ascontiguousarray(rows[:, 0])
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    if time[-1] <= time[0]:
        raise MeasureError(f"{path}: the record spans no time")

    table = {"time": time}
    for name in names:
        table[name] = np.ascontiguousarray(rows[:, header.index(name.lower())])
    return table


# SAMPLING

def value_at(t, y, when):
    return float(np.interp(when, t, y))


def crossings(t, y, level, direction="rising"):
    """Times where y passes level, interpolated between samples."""
    before, after = y[:-1], y[1:]
    if direction == "rising":
        index = np.nonzero((before < level) & (after >= level))[0]
    elif direction == "falling":
        index = np.nonzero((before > level) & (after <= level))[0]
    else:
        raise ValueError(direction)
    fraction = (level - y[index]) / (y[index + 1] - y[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def first_crossing(t, y, level, direction, start, stop=math.inf):
    """First crossing inside (start, stop], or None."""
    inside = (t > start) & (t <= stop)
    index = np.nonzero(inside)[0]
    if index.size == 0:
        return None
    low = max(index[0] - 1, 0)
    times = crossings(t[low:index[-1] + 1], y[low:index[-1] + 1], level, direction)
    times = times[(times > start) & (times <= stop)]
    return float(times[0]) if times.size else None


def last_crossing(t, y, level, direction, start, stop):
    """Last crossing inside [start, stop), or None."""
    times = crossings(t, y, level, direction)
    times = times[(times >= start) & (times < stop)]
    return float(times[-1]) if times.size else None


def window(t, y, start, stop):
    """Samples inside [start, stop] with the interpolated end points added."""
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([value_at(t, y, start)], y[inside], [value_at(t, y, stop)]))
    return times, values


def check_inside(t, start, stop, what):
    if start < t[0] or stop > t[-1]:
        raise MeasureError(
            f"{what} ({start * 1e9:.3f} to {stop * 1e9:.3f} ns) is outside the record "
            f"({t[0] * 1e9:.3f} to {t[-1] * 1e9:.3f} ns)")


def window_max(t, y, start, stop):
    times, values = window(t, y, start, stop)
    index = int(np.argmax(values))
    return float(values[index]), float(times[index])


def vertex(times, values, index):
    """Top of the parabola through a sample and its two neighbours, which keeps the peak time finer than the step."""
    if index == 0 or index == len(values) - 1:
        return float(values[index]), float(times[index])
    t0, t1, t2 = times[index - 1:index + 2]
    y0, y1, y2 = values[index - 1:index + 2]
    slope_left = (y1 - y0) / (t1 - t0)
    slope_right = (y2 - y1) / (t2 - t1)
    curvature = (slope_right - slope_left) / (t2 - t0)
    if curvature >= 0:
        return float(y1), float(t1)
    top = 0.5 * (t0 + t1) - slope_left / (2 * curvature)
    top = min(max(top, t0), t2)
    value = y1 + slope_left * (top - t1) + curvature * (top - t0) * (top - t1)
    return float(max(value, y1)), float(top)


def window_min(t, y, start, stop):
    times, values = window(t, y, start, stop)
    index = int(np.argmin(values))
    return float(values[index]), float(times[index])


def mean_between(t, y, start, stop):
    times, values = window(t, y, start, stop)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (stop - start))


# TRIGGER AND LOGIC LEVELS

def trigger_edges(t, trig, vdd):
    edges = crossings(t, trig, vdd / 2, "rising")
    if edges.size == 0:
        raise MeasureError("no rising trigger edge through VDD/2")
    return edges


def trigger_period(edges):
    if len(edges) < 2:
        raise MeasureError("fewer than two trigger edges, so no trigger period")
    return float((edges[-1] - edges[0]) / (len(edges) - 1))


def code_at(t, bits, when, vdd):
    """Code from bit waveforms listed MSB first, sampled at one time."""
    code = 0
    for bit in bits:
        code = 2 * code + int(value_at(t, bit, when) > vdd / 2)
    return code


def logic_rise(t, y, vdd, name, after=-math.inf):
    when = first_crossing(t, y, vdd / 2, "rising", after)
    if when is None:
        raise MeasureError(f"{name} never rises through VDD/2")
    return when


# IMPULSE

@dataclass
class Impulse:
    edge: float         # trigger crossing, s
    peak: float         # V
    peak_time: float    # s
    lead: float         # leading half-maximum crossing, s
    trail: float        # trailing half-maximum crossing, s

    @property
    def delay(self):
        return self.peak_time - self.edge

    @property
    def width(self):
        return self.trail - self.lead


def measure_impulse(t, out, edge):
    stop = edge + PEAK_WINDOW
    check_inside(t, edge, stop, "peak window")
    times, values = window(t, out, edge, stop)
    peak, peak_time = vertex(times, values, int(np.argmax(values)))
    where = f"impulse at {edge * 1e9:.3f} ns"
    if peak <= 0:
        raise MeasureError(f"{where}: no positive peak")
    if peak_time >= stop:
        raise MeasureError(f"{where}: still rising at the end of the peak window")
    if peak_time <= edge:
        raise MeasureError(f"{where}: falls from the start of the peak window, so no peak")

    half = peak / 2
    lead = last_crossing(t, out, half, "rising", -math.inf, peak_time)
    if lead is None:
        raise MeasureError(f"{where}: no leading half-maximum crossing")
    trail = first_crossing(t, out, half, "falling", peak_time)
    if trail is None:
        raise MeasureError(f"{where}: no trailing half-maximum crossing")
    return Impulse(edge, peak, peak_time, lead, trail)


def lobe_end(t, out, impulse):
    """End of the main lobe: zero crossing, local minimum or one width past the trailing half point."""
    end = impulse.trail + impulse.width
    zero = first_crossing(t, out, 0.0, "falling", impulse.peak_time, end)
    if zero is not None:
        end = zero

    # Only points below the trailing half-maximum point can be a minimum, so ripple on a flat top
    # is ignored. A minimum also counts only once the waveform has climbed 0.5 % of the peak above
    # it, because solver ripple on the falling edge would otherwise report the edge as a lobe.
    margin = 0.005 * impulse.peak
    lowest, lowest_time = impulse.peak / 2, impulse.trail
    for index in np.nonzero((t > impulse.trail) & (t < end))[0]:
        if out[index] < lowest:
            lowest, lowest_time = out[index], t[index]
        elif out[index] > lowest + margin:
            return float(lowest_time)
    return end


def lobe_fraction(t, out, impulse):
    stop = impulse.peak_time + LOBE_WINDOW
    check_inside(t, impulse.peak_time, stop, "lobe window")
    start = lobe_end(t, out, impulse)
    if start >= stop:
        raise MeasureError(
            f"impulse at {impulse.edge * 1e9:.3f} ns: main lobe lasts past the lobe window")
    _, values = window(t, out, start, stop)
    return float(np.max(np.abs(values)) / impulse.peak)


def recharge_swing(t, out, impulse, next_edge):
    """Largest magnitude of OUT from 2 ns after the peak to the next rising edge, in V."""
    start = impulse.peak_time + RECHARGE_START
    if next_edge <= start:
        raise MeasureError(f"impulse at {impulse.edge * 1e9:.3f} ns: next edge comes before the recharge window")
    check_inside(t, start, next_edge, "recharge window")
    _, values = window(t, out, start, next_edge)
    return float(np.max(np.abs(values)))


def source_dip(t, s, trig, vdd, edge, next_edge):
    """Fall of S below its level 1 ns before the trigger's falling edge, up to the next rising edge, in V."""
    fall = first_crossing(t, trig, vdd / 2, "falling", edge, next_edge)
    if fall is None:
        raise MeasureError(f"no falling trigger edge between {edge * 1e9:.3f} and {next_edge * 1e9:.3f} ns")
    check_inside(t, fall - DIP_LEAD, next_edge, "return window")
    lowest, _ = window_min(t, s, fall, next_edge)
    return max(0.0, value_at(t, s, fall - DIP_LEAD) - lowest)


# SEQUENCES

def impulse_codes(t, bits, edges, vdd):
    return [code_at(t, bits, edge, vdd) for edge in edges]


@dataclass
class Step:
    before: int
    after: int
    first: Impulse      # R1
    fourth: Impulse     # R4

    @property
    def error(self):
        return abs(self.first.peak - self.fourth.peak)


def judged_steps(t, out, edges, codes):
    """Code steps followed by four impulses at the new code, R1 and R4 measured."""
    steps = []
    for index in range(1, len(edges) - 3):
        if codes[index] == codes[index - 1]:
            continue
        if any(code != codes[index] for code in codes[index + 1:index + 4]):
            continue
        if edges[index + 3] + PEAK_WINDOW > t[-1]:
            continue
        steps.append(Step(codes[index - 1], codes[index],
                          measure_impulse(t, out, edges[index]),
                          measure_impulse(t, out, edges[index + 3])))
    if not steps:
        raise MeasureError("no code step is followed by four impulses at the new code")
    return steps


def first_step_into(steps, code):
    for step in steps:
        if step.after == code:
            return step
    raise MeasureError(f"no judged step into code {code}")


def worst_step_error(steps, lsb):
    if lsb <= 0:
        raise MeasureError(f"LSB of {lsb * 1e3:.3f} mV is not positive, so steps cannot be scaled")
    return max(step.error for step in steps) / lsb


def last_impulse_by_code(edges, codes):
    """Trigger edge of the last impulse at each code."""
    return {code: edge for edge, code in zip(edges, codes)}


def constant_run(codes, length):
    """Index of the first impulse of the first run of at least length + 1 impulses at one code."""
    start = 0
    for index in range(1, len(codes) + 1):
        if index == len(codes) or codes[index] != codes[start]:
            if index - start > length:
                return start
            start = index
    raise MeasureError(f"no run of {length + 1} impulses at one code")


def spread(values):
    values = list(values)
    if not values:
        raise MeasureError("nothing to take a spread of")
    return max(values) - min(values)


def smallest_step(values):
    """Smallest rise from one value to the next, negative where the sequence falls back."""
    values = list(values)
    if len(values) < 2:
        raise MeasureError("a step needs two values")
    return min(after - before for before, after in zip(values, values[1:]))


# CALIBRATION

def calibration_periods(release, done, period):
    """Trigger periods from the release of RST_N to DONE, rounded up."""
    if done <= release:
        raise MeasureError("DONE rises before the release of RST_N")
    # Rounding to 1e-6 of a period first keeps interpolation noise on a whole count from adding one.
    return math.ceil(round((done - release) / period, 6))


def calibration_times(t, rst_n, done, vdd):
    """Release of RST_N and the rise of DONE that ends its search."""
    releases = crossings(t, rst_n, vdd / 2, "rising")
    if releases.size == 0:
        raise MeasureError("RST_N is never released (no rising crossing of VDD/2)")
    finish = logic_rise(t, done, vdd, "DONE", after=float(releases[0]))
    release = float(releases[releases < finish][-1])
    return release, finish


def missed_impulses(t, out, edges, done, level=MISSED_LEVEL):
    """Rising edges after DONE with no peak above level within the peak window."""
    judged = [edge for edge in edges if edge > done and edge + PEAK_WINDOW <= t[-1]]
    if not judged:
        raise MeasureError("no trigger edge after DONE with its whole peak window in the record")
    missed = sum(1 for edge in judged if window_max(t, out, edge, edge + PEAK_WINDOW)[0] <= level)
    return missed, len(judged)


def last_full_impulse(t, out, edges, done):
    """Last impulse after DONE whose lobe window ends inside the record."""
    for edge in reversed([edge for edge in edges if edge > done]):
        if edge + PEAK_WINDOW > t[-1]:
            continue
        impulse = measure_impulse(t, out, edge)
        if impulse.peak_time + LOBE_WINDOW <= t[-1]:
            return impulse
    raise MeasureError("no impulse after DONE with its lobe window inside the record")


def settled_peak(t, out, edges, done, count=SETTLED_COUNT, band=SETTLED_BAND):
    """Peak of the last impulse after DONE, once the last count impulses agree within band."""
    judged = [edge for edge in edges if edge > done and edge + PEAK_WINDOW <= t[-1]]
    if len(judged) < count:
        raise MeasureError(f"{len(judged)} impulses after DONE, and the settled peak needs {count}")
    peaks = [measure_impulse(t, out, edge).peak for edge in judged[-count:]]
    spread = max(peaks) - min(peaks)
    if spread > band:
        raise MeasureError(f"peak still moving: the last {count} impulses span {spread * 1e3:.3f} mV, "
                           f"more than {band * 1e3:.3f} mV")
    return peaks[-1], spread


def supply_current(t, ivdd, edges, done):
    """Mean supply current over the whole trigger periods after DONE."""
    after = [edge for edge in edges if edge > done]
    if len(after) < 2:
        raise MeasureError("no whole trigger period after DONE")
    return mean_between(t, ivdd, after[0], after[-1])


def strobe_times(t, trig, clock, vdd):
    """F4 and R4 of each bit: the trigger's last fall and the rise before it, ahead of each clock rise."""
    rises = crossings(t, trig, vdd / 2, "rising")
    falls = crossings(t, trig, vdd / 2, "falling")
    times = []
    for strobe in crossings(t, clock, vdd / 2, "rising"):
        fall = falls[falls < strobe]
        if fall.size == 0:
            continue
        rise = rises[rises < fall[-1]]
        if rise.size == 0 or rise[-1] - HOLD_LEAD < t[0]:
            continue
        times.append((strobe, fall[-1], rise[-1]))
    if not times:
        raise MeasureError("no comparator clock rise with a whole trigger period before it")
    return times


def hold_shifts(t, trig, clock, vdet, vrep, vdd):
    """Change of VDET - VREP from 1 ns before F4 to 1 ns after each rise of the comparator's own clock."""
    difference = vdet - vrep
    shifts = []
    for strobe, fall, _ in strobe_times(t, trig, clock, vdd):
        if strobe + HOLD_LEAD > t[-1]:
            raise MeasureError("the record ends within 1 ns of a comparator clock rise")
        shifts.append(value_at(t, difference, strobe + HOLD_LEAD) - value_at(t, difference, fall - HOLD_LEAD))
    return shifts


def difference_settles(t, trig, clock, vdet, vrep, vdd):
    """Change of VDET - VREP over the fourth window of each bit, from 1 ns before R4 to 1 ns before F4."""
    difference = vdet - vrep
    return [value_at(t, difference, fall - HOLD_LEAD) - value_at(t, difference, rise - HOLD_LEAD)
            for _, fall, rise in strobe_times(t, trig, clock, vdd)]
