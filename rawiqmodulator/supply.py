"""Supply power of the range-switching bench."""

import argparse
import math
import sys

import numpy as np

from .rawfile import read_raw, report, resolve_path

SETTLED_SPAN = 25e-9
SETTLE_BAND = 0.02
LOAD_SKIP = 10e-9
EDGE_MARGIN = 0.05


class SupplyError(ValueError):
    """A record that cannot give a figure."""


class Trace:
    """Piecewise-linear signal with exact means over any interval."""

    def __init__(self, time, values):
        self.time = time
        self.values = values
        self.cumulative = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))

    def integral(self, t):
        t = np.asarray(t, dtype=float)
        i = np.clip(np.searchsorted(self.time, t, side="right") - 1, 0, len(self.time) - 2)
        d = t - self.time[i]
        slope = (self.values[i + 1] - self.values[i]) / (self.time[i + 1] - self.time[i])
        return self.cumulative[i] + self.values[i] * d + slope * d**2 / 2

    def mean(self, start, stop):
        return (self.integral(stop) - self.integral(start)) / (stop - start)


def crossings(time, values, level):
    """Times where values cross level, with +1 for rising and -1 for falling."""
    above = values >= level
    i = np.flatnonzero(above[1:] != above[:-1])
    fraction = (level[i] - values[i]) / (values[i + 1] - values[i])
    times = time[i] + fraction * (time[i + 1] - time[i])
    return times, np.where(above[i + 1], 1, -1)


def period_count(flo):
    count = math.floor(SETTLED_SPAN * flo + 1e-6)
    if count < 1:
        raise SupplyError(f"LO {flo:g} Hz has no whole period in {SETTLED_SPAN * 1e9:g} ns")
    return count


def settle_time(current, edge, stop, period, settled):
    """Time from edge until the per-LO-period mean current stays within the band around settled."""
    count = math.floor((stop - edge) / period + 1e-9)
    if count < 1:
        return None
    starts = edge + period * np.arange(count)
    means = current.mean(starts, starts + period)
    outside = np.abs(means - settled) > SETTLE_BAND * abs(settled)
    if outside[-1]:
        return None

    # each block mean is dated at the centre of its lo period
    first = np.flatnonzero(outside)[-1] + 1 if outside.any() else 0
    return (first + 0.5) * period


def power_figures(plot, flo):
    """Supply power in both ranges, settle times and load current of one record."""
    if not flo > 0:
        raise SupplyError(f"{plot.path}: LO must be positive (flo {flo:g})")
    time = plot.time
    vdd = plot["v(vdd)"]
    supply_current = -plot["i(vsup)"]
    control = plot["v(range_hi)"]
    load = plot["i(vload)"]

    period = 1 / flo
    span = period_count(flo) * period
    power = Trace(time, vdd * supply_current)
    current = Trace(time, supply_current)

    if not power.mean(time[0], time[-1]) > 0:
        raise SupplyError(f"{plot.path}: mean supply power is not positive; check the sign and the source of i(vsup)")

    # range edges
    edges, directions = crossings(time, control, vdd / 2)
    falls = edges[directions < 0]
    rises = edges[directions > 0]
    if len(falls) != 1 or len(rises) != 1:
        raise SupplyError(f"{plot.path}: range_hi crosses vdd/2 falling {len(falls)} and rising {len(rises)} times, needs one of each")
    fall, rise = falls[0], rises[0]
    if not fall < rise:
        raise SupplyError(f"{plot.path}: range_hi rises at {rise * 1e9:.3f} ns before it falls at {fall * 1e9:.3f} ns")

    # windows are the whole lo periods in the 25 ns before an edge leaves its level, so no part of the edge is averaged in
    high = np.median(control[time < fall])
    low = np.median(control[(time > fall) & (time < rise)])
    swing = high - low
    fall_start = edge_start(plot, time, control, fall, high - EDGE_MARGIN * swing, -1)
    rise_start = edge_start(plot, time, control, rise, low + EDGE_MARGIN * swing, +1)
    windows = {
        "hi": (fall_start - span, fall_start),
        "lo": (rise_start - span, rise_start),
        "hi2": (time[-1] - span, time[-1]),
    }
    bounds = {"hi": time[0], "lo": fall, "hi2": rise}
    for name, (start, stop) in windows.items():
        if start < bounds[name]:
            raise SupplyError(f"{plot.path}: the {name} segment is shorter than its {span * 1e9:.3f} ns window")

    # powers
    hi_mw, lo_mw, hi2_mw = (1e3 * power.mean(*windows[name]) for name in ("hi", "lo", "hi2"))
    for name, value in (("hi", hi_mw), ("lo", lo_mw), ("hi2", hi2_mw)):
        if not value > 0:
            raise SupplyError(f"{plot.path}: mean supply power in the {name} window is {value:.4g} mW, not positive")

    # settling after each edge
    settles = {}
    for name, edge, stop, window in (("lo", fall, rise_start, windows["lo"]), ("hi", rise, time[-1], windows["hi2"])):
        settled = current.mean(*window)
        settle = settle_time(current, edge, stop, period, settled)
        if settle is None:
            raise SupplyError(f"{plot.path}: supply current never settles within {SETTLE_BAND:.0%} after the edge at {edge * 1e9:.3f} ns")
        if edge + settle > window[0]:
            raise SupplyError(
                f"{plot.path}: supply current settles {settle * 1e9:.3f} ns after the edge at {edge * 1e9:.3f} ns, "
                "inside the window that gives its settled value"
            )
        settles[name] = settle

    # load current
    if time[-1] - time[0] <= LOAD_SKIP:
        raise SupplyError(f"{plot.path}: record is not longer than {LOAD_SKIP * 1e9:g} ns")
    load_dc = Trace(time, load).mean(time[0] + LOAD_SKIP, time[-1])

    return {
        "hi_mw": float(hi_mw),
        "lo_mw": float(lo_mw),
        "lo_ratio": float(lo_mw / hi_mw),
        "hi2_mw": float(hi2_mw),
        "settle_lo_ns": float(settles["lo"] * 1e9),
        "settle_hi_ns": float(settles["hi"] * 1e9),
        "load_dc_ua": float(load_dc * 1e6),
    }


def edge_start(plot, time, control, edge, level, direction):
    """Last crossing of level in the given direction before the edge."""
    times, directions = crossings(time, control, np.full_like(time, level))
    candidates = times[(directions == direction) & (times <= edge)]
    if not candidates.size:
        raise SupplyError(f"{plot.path}: cannot find where the range_hi edge at {edge * 1e9:.3f} ns begins")
    return candidates[-1]


def measure(path, flo):
    return power_figures(read_raw(path), flo)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rawiqmodulator.supply", description=__doc__)
    parser.add_argument("--flo", type=float, required=True, help="LO, Hz")
    parser.add_argument("--raw", default="power.raw", help="raw file, relative to SIGNOFF_DIR if set")
    args = parser.parse_args(argv)

    return report(parser.prog, lambda: measure(resolve_path(args.raw), args.flo), (SupplyError,))


if __name__ == "__main__":
    sys.exit(main())
