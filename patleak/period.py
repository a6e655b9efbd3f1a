"""Timer figures from the raw files that the timer testbenches write.

The period is the time between rising PRE edges. The retention R is the
time from the end of the target cell's write (the later of the word line's
and the bit line's falls) until its storage node has lost 200 mV from VPRE.
Currents are averaged over whole periods, and the drift of the floating PLATE
against SN is taken over the same periods.
"""
import argparse
import os
import sys

import numpy as np

from patleak import rawfile

RETENTION_LOSS = 0.2


class MeasureError(ValueError):
    pass


def crossings(time, signal, level, rising):
    """Times where signal crosses level in one direction, by linear interpolation."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def average(time, signal, start, stop):
    """Mean of signal over [start, stop] on a non-uniform time grid."""
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    return np.trapezoid(np.interp(grid, time, signal), grid) / (stop - start)


def _bare(name):
    """ngspice writes a vector made by let as v(name) or i(name)."""
    if len(name) > 3 and name[1] == "(" and name.endswith(")") and name[0] in "vi":
        return name[2:-1]
    return name


def load(path, needed):
    vectors = {_bare(name): values for name, values in rawfile.read(path).items()}
    for name in ("time",) + tuple(needed):
        if name not in vectors:
            raise MeasureError(f"{path}: no vector {name}")
    if np.any(np.diff(vectors["time"]) <= 0):
        raise MeasureError(f"{path}: time is not increasing")
    return vectors


def pre_edges(vectors, pre="pre"):
    """Rising PRE edges after the first falling one, at half of PRE's own swing.

    PRE is held high through power-up until RDY, so the first pulse starts with the
    supply and the first whole period begins only after that pulse has ended.
    """
    signal = vectors[pre]
    level = signal.min() + 0.5 * (signal.max() - signal.min())
    rises = crossings(vectors["time"], signal, level, rising=True)
    falls = crossings(vectors["time"], signal, level, rising=False)
    if len(falls) == 0:
        return falls
    return rises[rises > falls[0]]


def retention(time, word_line, bit_line, cell, vpre):
    """Time from the end of the write until the cell has lost 200 mV from vpre.

    The write ends at the later of the word line's first fall and the bit line's
    first fall after the word line rose, because the cell still follows a bit
    line at VPRE while the word line is on its way down.
    """
    rises = crossings(time, word_line, 0.5 * word_line.max(), rising=True)
    falls = crossings(time, word_line, 0.5 * word_line.max(), rising=False)
    if len(rises) == 0 or len(falls) == 0:
        raise MeasureError("the word line never pulses, so the target cell was not written")
    line_falls = crossings(time, bit_line, 0.5 * bit_line.max(), rising=False)
    line_falls = line_falls[line_falls > rises[0]]
    if len(line_falls) == 0:
        raise MeasureError("the bit line never falls after the write, so the cell is never left to leak")
    written = max(falls[0], line_falls[0])
    losses = crossings(time, cell, vpre - RETENTION_LOSS, rising=False)
    losses = losses[losses > written]
    if len(losses) == 0:
        raise MeasureError("the target cell never lost 200 mV, so the run is shorter than R")
    return losses[0] - written


def longest_period(vectors):
    edges = pre_edges(vectors)
    if len(edges) < 2:
        raise MeasureError("fewer than two rising PRE edges, so there is no period")
    return np.diff(edges).max()


def timer_figures(vectors, vpre):
    """Cycles, periods, retention, their ratios and the average currents, by name."""
    time = vectors["time"]
    edges = pre_edges(vectors)
    result = {"cycles": max(len(edges) - 1, 0)}
    r = retention(time, vectors["wl"], vectors["bl"], vectors["cell"], vpre)
    result["retention_us"] = r * 1e6
    if len(edges) < 2:
        return result

    periods = np.diff(edges)
    start, stop = edges[0], edges[-1]
    result["period_us"] = periods.max() * 1e6
    result["period_min_us"] = periods.min() * 1e6
    result["ratio"] = periods.max() / r
    result["ratio_min"] = periods.min() / r
    result["ratio_mean"] = periods.mean() / r
    # ivdd and ivpre are the currents drawn from VDD and VPRE, positive into the timer
    result["ivdd_na"] = average(time, vectors["ivdd"], start, stop) * 1e9
    result["ivpre_na"] = average(time, vectors["ivpre"], start, stop) * 1e9

    # PLATE floats on the units' capacitors, so PLATE minus SN holds unless charge leaks onto it
    gap = vectors["plate"] - vectors["sn"]
    result["plate_drift_mv"] = (np.interp(stop, time, gap) - np.interp(start, time, gap)) * 1e3
    return result


def tempco_figures(room, hot):
    return {"period_ratio": longest_period(room) / longest_period(hot)}


def supply_figures(nominal, *others):
    reference = longest_period(nominal)
    change = max(abs(longest_period(run) - reference) for run in others)
    return {"period_change_pct": 100 * change / reference}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    modes = parser.add_subparsers(dest="mode", required=True)
    timer = modes.add_parser("timer", help="figures of one timer run")
    timer.add_argument("raw")
    timer.add_argument("--vpre", type=float, help="precharge level in V (default: $SIGNOFF_VPRE)")
    tempco = modes.add_parser("tempco", help="period at 25 C over period at 70 C")
    tempco.add_argument("room")
    tempco.add_argument("hot")
    supply = modes.add_parser("supply", help="largest period change against the nominal supply")
    supply.add_argument("nominal")
    supply.add_argument("others", nargs="+")
    plate = modes.add_parser("plate", help="largest period change against the run with the nominal PLATE path")
    plate.add_argument("nominal")
    plate.add_argument("others", nargs="+")
    args = parser.parse_args(argv)

    try:
        if args.mode == "timer":
            vpre = args.vpre
            if vpre is None:
                if "SIGNOFF_VPRE" not in os.environ:
                    parser.error("give --vpre or set SIGNOFF_VPRE")
                vpre = float(os.environ["SIGNOFF_VPRE"])
            result = timer_figures(load(args.raw, ("pre", "wl", "bl", "cell", "sn", "plate", "ivdd", "ivpre")), vpre)
        elif args.mode == "tempco":
            result = tempco_figures(load(args.room, ("pre",)), load(args.hot, ("pre",)))
        else:  # supply and plate compare runs of one deck in the same way
            result = supply_figures(load(args.nominal, ("pre",)), *(load(raw, ("pre",)) for raw in args.others))
    except (OSError, rawfile.RawFileError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
