# ----------------------------------------------------------------------------
# measure.py : waveform measurements for the lane and blocks benches
# ----------------------------------------------------------------------------
# SI units throughout, and ValueError for anything that cannot be measured
from dataclasses import dataclass

import numpy as np

DIRECTIONS = ("rise", "fall", "both")
EYE_STEP = 0.25e-12


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------
def _array(values, name):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as err:
        raise ValueError(f"{name} is not numeric") from err
    if array.ndim != 1:
        raise ValueError(f"{name} must be one row of samples, not shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite samples")
    return array


def _number(value, name):
    if value is None:
        raise ValueError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError) as err:
        raise ValueError(f"{name} is not a number: {value!r}") from err
    if not np.isfinite(number):
        raise ValueError(f"{name} is {number}")
    return number


def _trace(t, v, name="signal", minimum=2):
    t = _array(t, "time")
    v = _array(v, name)
    if t.size != v.size:
        raise ValueError(f"time has {t.size} samples and {name} {v.size}")
    if t.size < minimum:
        raise ValueError(f"{name} has {t.size} samples, fewer than {minimum}")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase strictly")
    return t, v


def _direction(direction, allowed=DIRECTIONS):
    if direction not in allowed:
        raise ValueError(f"direction {direction!r} is not one of {allowed}")
    return direction


def _inside(t, instants, name):
    if np.any(instants < t[0]) or np.any(instants > t[-1]):
        raise ValueError(f"{name} reach outside the data, "
                         f"{t[0]:.4g} s to {t[-1]:.4g} s")


# ----------------------------------------------------------------------------
# Crossings and delay
# ----------------------------------------------------------------------------
def crossings(t, v, level, direction="both"):
    """Times at which v crosses level, linearly interpolated.

    A sample exactly at level counts as above it. The result may be empty.
    """
    t, v = _trace(t, v)
    level = _number(level, "level")
    _direction(direction)

    above = v >= level
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    if direction == "rise":
        index = np.flatnonzero(rising)
    elif direction == "fall":
        index = np.flatnonzero(falling)
    else:
        index = np.flatnonzero(rising | falling)

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def delay_pairs(t, a, b, level_a, level_b=None, edge_a="rise", edge_b=None, earliest=0.0):
    """(times of a, delays): each crossing of a to the first crossing of b
    at or after it plus earliest.

    With earliest = 0 this is the next crossing of b, so a b that leads a
    gives nearly a period. Set earliest negative (say minus half a period)
    to see a lead as a negative delay.
    """
    level_b = level_a if level_b is None else level_b
    edge_b = edge_a if edge_b is None else edge_b
    _direction(edge_a)
    _direction(edge_b)
    earliest = _number(earliest, "earliest")
    t, a = _trace(t, a, "a")
    t, b = _trace(t, b, "b")

    start = crossings(t, a, level_a, edge_a)
    stop = crossings(t, b, level_b, edge_b)
    if start.size == 0:
        raise ValueError(f"a never crosses {level_a} ({edge_a})")
    if stop.size == 0:
        raise ValueError(f"b never crosses {level_b} ({edge_b})")

    index = np.searchsorted(stop, start + earliest, side="left")
    paired = index < stop.size
    if not np.any(paired):
        raise ValueError("no crossing of b follows a crossing of a")
    return start[paired], stop[index[paired]] - start[paired]


def delay(t, a, b, level_a, level_b=None, edge_a="rise", edge_b=None, earliest=0.0):
    """Mean delay from each crossing of a to the next crossing of b."""
    _, delays = delay_pairs(t, a, b, level_a, level_b, edge_a, edge_b, earliest)
    return float(np.mean(delays))


def sample(t, v, times):
    """v at the given instants, linearly interpolated; no extrapolation."""
    t, v = _trace(t, v)
    scalar = np.ndim(times) == 0
    instants = _array(np.atleast_1d(times) if times is not None else None, "sample times")
    _inside(t, instants, "sample times")
    values = np.interp(instants, t, v)
    return float(values[0]) if scalar else values


def edge_rate(t, v, low, high, direction="rise", fractions=(0.2, 0.8)):
    """Transition times between two fractions of the low-to-high swing.

    A rising edge runs from the last rise through the lower level to each
    rise through the upper one, and a falling edge the other way.
    """
    t, v = _trace(t, v)
    low = _number(low, "low")
    high = _number(high, "high")
    if high <= low:
        raise ValueError(f"high {high} is not above low {low}")
    lower, upper = (_number(f, "fraction") for f in fractions)
    if not 0 <= lower < upper <= 1:
        raise ValueError(f"fractions {fractions} must rise within 0 to 1")
    _direction(direction)
    lower = low + lower * (high - low)
    upper = low + upper * (high - low)

    # (start level, end level, direction)
    kinds = {"rise": [(lower, upper, "rise")], "fall": [(upper, lower, "fall")]}
    kinds["both"] = kinds["rise"] + kinds["fall"]
    times = []
    for start_level, end_level, edge in kinds[direction]:
        start = crossings(t, v, start_level, edge)
        end = crossings(t, v, end_level, edge)
        index = np.searchsorted(start, end, side="right") - 1

        # ringing past the end level counts once per edge
        valid = (index >= 0) & (np.diff(index, prepend=-1) > 0)
        times.append(np.column_stack((end[valid], end[valid] - start[index[valid]])))
    edges = np.concatenate(times)
    if edges.size == 0:
        raise ValueError(f"no {direction} edge through {lower:.4g} and {upper:.4g}")
    return edges[np.argsort(edges[:, 0]), 1]


# ----------------------------------------------------------------------------
# Eye
# ----------------------------------------------------------------------------
@dataclass
class Eye:
    phase: np.ndarray       # s from the start of the UI
    one_low: np.ndarray     # V, lowest '1' at each phase
    zero_high: np.ndarray   # V, highest '0' at each phase
    opening: np.ndarray     # V, one_low - zero_high
    ui: float               # s
    best_phase: float       # s
    height: float           # V, negative when closed
    width: float            # UI at the threshold, 0 when closed there
    centre: float = float("nan")  # s, middle of the opening at the threshold

    @property
    def best_phase_ui(self):
        return self.best_phase / self.ui


def _runs(mask):
    """(first, last) index pairs of each run of True."""
    edges = np.diff(np.concatenate(([0], mask.astype(np.int8), [0])))
    return list(zip(np.flatnonzero(edges == 1), np.flatnonzero(edges == -1) - 1))


def eye(t, v, ui, t0, bits, threshold, step=EYE_STEP):
    """Eye of v with bit k in [t0 + k ui, t0 + (k + 1) ui).

    The sent bits, not the threshold, sort each UI into ones and zeros, so a
    bit received wrong closes the eye instead of moving to the other rail.
    The waveform is resampled on a uniform phase grid of about step.
    """
    t, v = _trace(t, v)
    ui = _number(ui, "ui")
    t0 = _number(t0, "t0")
    threshold = _number(threshold, "threshold")
    step = _number(step, "step")
    if ui <= 0 or step <= 0 or step > ui / 4:
        raise ValueError(f"ui {ui} and step {step} must be positive, step at most ui/4")
    sent = _array(bits, "bits")
    if not np.all((sent == 0) | (sent == 1)):
        raise ValueError("bits hold values other than 0 and 1")
    ones = sent == 1
    if ones.all() or not ones.any():
        raise ValueError("bits need both ones and zeros")

    count = int(round(ui / step))
    phase = np.arange(count) * (ui / count)
    instants = t0 + np.arange(sent.size)[:, None] * ui + phase[None, :]
    _inside(t, instants, "bits")
    folded = np.interp(instants.ravel(), t, v).reshape(instants.shape)

    one_low = folded[ones].min(axis=0)
    zero_high = folded[~ones].max(axis=0)
    opening = one_low - zero_high

    # middle of the widest-open run of phases, so a flat top centres
    peak = opening.max()
    first, last = max(_runs(opening >= peak - 1e-6), key=lambda run: run[1] - run[0])
    best = (first + last) // 2

    # horizontal opening at the threshold, ends interpolated
    margin = np.minimum(one_low - threshold, threshold - zero_high)
    width = 0.0
    centre = float("nan")
    runs = _runs(margin > 0)
    if runs:
        first, last = max(runs, key=lambda run: run[1] - run[0])
        left = phase[first]
        if first > 0:
            left -= margin[first] / (margin[first] - margin[first - 1]) * (phase[1] - phase[0])
        right = phase[last]
        if last < count - 1:
            right += margin[last] / (margin[last] - margin[last + 1]) * (phase[1] - phase[0])
        width = (right - left) / ui
        centre = (left + right) / 2

    return Eye(phase, one_low, zero_high, opening, ui, float(phase[best]),
               float(opening[best]), float(width), float(centre))


# ----------------------------------------------------------------------------
# Centring
# ----------------------------------------------------------------------------
def centre_error(sample_times, t0, ui):
    """Signed distance of each instant from its UI centre, in UI, late positive.

    The result lies in [-0.5, 0.5); the UI an instant falls in does not matter.
    """
    scalar = np.ndim(sample_times) == 0
    instants = _array(np.atleast_1d(sample_times) if sample_times is not None else None,
                      "sample times")
    t0 = _number(t0, "t0")
    ui = _number(ui, "ui")
    if ui <= 0:
        raise ValueError(f"ui {ui} is not positive")
    error = np.mod((instants - t0) / ui, 1.0) - 0.5
    return float(error[0]) if scalar else error


def worst(values, kind="max"):
    """Worst of several figures: 'max', 'min', or 'absmax' (sign kept)."""
    figures = _array(np.atleast_1d(values) if values is not None else None, "values")
    if kind == "max":
        return float(figures.max())
    if kind == "min":
        return float(figures.min())
    if kind == "absmax":
        return float(figures[np.argmax(np.abs(figures))])
    raise ValueError(f"kind {kind!r} is not 'max', 'min' or 'absmax'")


# ----------------------------------------------------------------------------
# Energy
# ----------------------------------------------------------------------------
def energy(t, i_supply, vdd, t_start, t_stop, sign=-1):
    """Energy in J drawn from a supply over [t_start, t_stop], by trapezoids.

    ngspice gives a voltage source's current as negative while the source
    delivers power, hence sign = -1 for i(vsource). Use +1 for a current
    that is positive into the circuit. vdd may be a number or a waveform.
    """
    t, current = _trace(t, i_supply, "supply current")
    if np.ndim(vdd) == 0:
        supply = np.full(t.size, _number(vdd, "vdd"))
    else:
        t, supply = _trace(t, vdd, "vdd")
    t_start = _number(t_start, "t_start")
    t_stop = _number(t_stop, "t_stop")
    if sign not in (1, -1):
        raise ValueError(f"sign must be +1 or -1, not {sign!r}")
    if t_stop <= t_start:
        raise ValueError(f"window {t_start:.4g} s to {t_stop:.4g} s is empty")
    _inside(t, np.array([t_start, t_stop]), "energy window")

    inner = (t > t_start) & (t < t_stop)
    window = np.concatenate(([t_start], t[inner], [t_stop]))
    power = sign * np.interp(window, t, supply) * np.interp(window, t, current)
    return float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(window)))


def energy_per_bit(t, i_supply, vdd, t_start, t_stop, bits, sign=-1):
    """Energy in J per bit over the window."""
    bits = _number(bits, "bits")
    if bits <= 0:
        raise ValueError(f"bit count {bits} is not positive")
    return energy(t, i_supply, vdd, t_start, t_stop, sign) / bits
