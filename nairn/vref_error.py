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


def sampling_error(t, vref, clock_even, clock_odd, level, aperture, start, stop=None):
    """Peak error of VREF at each slicer's sampling instants, in mV.

    A slicer samples where its clock rises through level, plus the aperture
    delay. The settled value is the time mean of VREF between the first and
    the last even instant in [start, stop], so whole clock periods are
    averaged and a drift still left in the window counts as error.
    """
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

    even = _instants(t, clock_even, level, aperture, start, stop, "clk_e")
    odd = _instants(t, clock_odd, level, aperture, start, stop, "clk_o")
    settled = _time_mean(t, vref, even[0], even[-1])
    even_error = np.abs(measure.sample(t, vref, even) - settled)
    odd_error = np.abs(measure.sample(t, vref, odd) - settled)
    return VrefError(settled * 1e3, float(even_error.max()) * 1e3, float(odd_error.max()) * 1e3)
