# ----------------------------------------------------------------------------
# vref_error.py : VREF error at the slicers' sampling instants
# ----------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

from . import measure

MIN_INSTANTS = 4


@dataclass
class VrefError:
    settled_mv: float   # time mean of VREF over whole clk_e periods
    even_mv: float      # largest |error| at the even slicer's instants
    odd_mv: float       # largest |error| at the odd slicer's instants

    @property
    def worst_mv(self):
        return max(self.even_mv, self.odd_mv)


def _instants(t, clock, level, aperture, start, stop, name):
    edges = measure.crossings(t, clock, level, "rise") + aperture
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < MIN_INSTANTS:
        raise ValueError(f"{name} gives {edges.size} sampling instants between "
                         f"{start:.4g} s and {stop:.4g} s, fewer than {MIN_INSTANTS}")
    return edges


def _time_mean(t, v, start, stop):
    """Mean of v over [start, stop] by trapezoids, ends interpolated."""
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (stop - start))


def _inputs(t, vref, clock_even, clock_odd, level, aperture, start, stop):
    """Checked traces and numbers of a VREF measurement; the window defaults to the data's end."""
    t, vref = measure._trace(t, vref, "vref")
    _, clock_even = measure._trace(t, clock_even, "clk_e")
    _, clock_odd = measure._trace(t, clock_odd, "clk_o")
    level = measure._number(level, "level")
    aperture = measure._number(aperture, "aperture")
    start = measure._number(start, "start")
    stop = t[-1] if stop is None else measure._number(stop, "stop")
    if aperture < 0:
        raise ValueError(f"aperture {aperture} s is negative")
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window {start:.4g} s to {stop:.4g} s is not inside the data, "
                         f"{t[0]:.4g} s to {t[-1]:.4g} s")
    return t, vref, clock_even, clock_odd, level, aperture, start, stop


def sampling_error(t, vref, clock_even, clock_odd, level, aperture, start, stop=None):
    """Peak error of VREF at each slicer's sampling instants, in mV.

    A slicer samples where its clock rises through level, plus the aperture
    delay. The settled value is the time mean of VREF between the first and
    the last even instant in [start, stop], so whole clock periods are
    averaged and a drift still left in the window counts as error.
    """
    t, vref, clock_even, clock_odd, level, aperture, start, stop = _inputs(
        t, vref, clock_even, clock_odd, level, aperture, start, stop)
    even = _instants(t, clock_even, level, aperture, start, stop, "clk_e")
    odd = _instants(t, clock_odd, level, aperture, start, stop, "clk_o")
    settled = _time_mean(t, vref, even[0], even[-1])
    even_error = np.abs(measure.sample(t, vref, even) - settled)
    odd_error = np.abs(measure.sample(t, vref, odd) - settled)
    return VrefError(settled * 1e3, float(even_error.max()) * 1e3, float(odd_error.max()) * 1e3)


@dataclass
class VrefRipple:
    ripple_mv: float    # largest |error| at either slicer's instants against the local mean
    drift_mv: float     # local mean at the last instants less that at the first


def ripple(t, vref, clock_even, clock_odd, level, aperture, start, stop=None, periods=4):
    """Kick at the sampling instants apart from a slow drift, in mV.

    The local mean at an instant is the time mean of VREF over the whole
    clk_e periods around it (periods of them), so a drift much slower than
    that, such as the bench's start-up, leaves the ripple and shows as
    drift_mv. Instants without whole periods on both sides are left out.
    """
    t, vref, clock_even, clock_odd, level, aperture, start, stop = _inputs(
        t, vref, clock_even, clock_odd, level, aperture, start, stop)
    if not (isinstance(periods, int) and periods >= 2 and periods % 2 == 0):
        raise ValueError(f"periods {periods} is not an even count of at least 2")
    edges = measure.crossings(t, clock_even, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    half = periods // 2
    if edges.size < periods + MIN_INSTANTS:
        raise ValueError(f"clk_e gives {edges.size} periods between {start:.4g} s and {stop:.4g} s, "
                         f"fewer than {periods + MIN_INSTANTS}")
    means = np.array([_time_mean(t, vref, edges[k - half], edges[k + half])
                      for k in range(half, edges.size - half)])
    centres = edges[half:edges.size - half]
    worst = 0.0
    for clock, name in ((clock_even, "clk_e"), (clock_odd, "clk_o")):
        instants = _instants(t, clock, level, aperture, centres[0], centres[-1], name)
        local = np.interp(instants, centres, means)
        worst = max(worst, float(np.max(np.abs(measure.sample(t, vref, instants) - local))))
    return VrefRipple(worst * 1e3, float(means[-1] - means[0]) * 1e3)
