import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import waveform
from .waveform import WaveformError

DATA_FILE = "dip.data"
TIME, VDDH, RAIL = "time", "v(vddh)", "v(xdut.vreg)"
COLUMNS = (TIME, VDDH, RAIL)

DIP_FRACTION = 0.01  # of the settled VDDH, for both the dip start and VDDH back
BEFORE = 0.5e-6  # s of rail averaged ahead of the dip


class BenchError(RuntimeError):
    pass


def crossing(time, signal, index, level):
    """Time at which the signal passes level between samples index - 1 and index."""
    t0, t1 = time[index - 1], time[index]
    v0, v1 = signal[index - 1], signal[index]
    return float(t0 + (level - v0) / (v1 - v0) * (t1 - t0))


def find_dip(time, vddh, settled):
    """Index of the first sample of the dip, and the time VDDH is back."""
    if not time[0] <= settled < time[-1]:
        raise BenchError(f"--settled {settled:.6g} s lies outside the record, {time[0]:.6g} to {time[-1]:.6g} s")
    level = float(np.interp(settled, time, vddh))
    if level <= 0.0:
        raise BenchError(f"VDDH is {level:.6g} V at {settled * 1e6:.6g} us, so it has not settled")
    threshold = (1.0 - DIP_FRACTION) * level

    below = np.flatnonzero((time > settled) & (vddh < threshold))
    if below.size == 0:
        raise BenchError(f"VDDH stays above {threshold:.6g} V after {settled * 1e6:.6g} us, so there is no dip")
    start = int(below[0])

    # Search from the lowest point, so that noise on the falling edge is not taken for the return
    lowest = start + int(np.argmin(vddh[start:]))
    returned = lowest + np.flatnonzero(vddh[lowest:] >= threshold)
    if returned.size == 0:
        raise BenchError(
            f"VDDH falls to {vddh[lowest]:.6g} V at {time[lowest] * 1e6:.6g} us "
            f"and never comes back to {threshold:.6g} V")
    return start, crossing(time, vddh, int(returned[0]), threshold)


def recovery(time, rail, back, before, band):
    """Time from back to the last exit of the rail from its band, and whether it ends inside."""
    points, (trace,) = waveform.window(time, (rail,), back, time[-1])
    low, high = before * (1.0 - band), before * (1.0 + band)
    outside = np.flatnonzero((trace < low) | (trace > high))
    if outside.size == 0:
        return 0.0, True

    # A rail still outside at the end is reported with the whole time to the end of the record,
    # which must run past the window, so that it reads longer than the recovery limit
    last = int(outside[-1])
    if last == points.size - 1:
        return float(points[-1] - back), False

    edge = high if trace[last] > high else low
    return crossing(points, trace, last + 1, edge) - back, True


def run(path, settled, band, span, out):
    signals = waveform.read_wrdata(path, COLUMNS)
    time, vddh, rail = signals[TIME], signals[VDDH], signals[RAIL]
    if np.any(np.diff(time) <= 0.0):
        raise BenchError(f"{path}: time does not rise strictly")

    start, back = find_dip(time, vddh, settled)
    if time[-1] - back <= span:
        raise BenchError(
            f"the record ends {(time[-1] - back) * 1e6:.4g} us after VDDH is back, "
            f"not past the {span * 1e6:.4g} us window")

    # Rail before the dip
    begin = time[start] - BEFORE
    if begin < time[0]:
        raise BenchError(
            f"the {BEFORE * 1e6:.4g} us ahead of the dip at {time[start] * 1e6:.6g} us "
            f"reach before the record starts")
    points, (before_trace,) = waveform.window(time, (rail,), begin, time[start])
    before = waveform.mean(points, before_trace)
    if not (math.isfinite(before) and before > 0.0):
        raise BenchError(f"the rail v(xdut.vreg) averages {before:.6g} V before the dip")

    peak = float(np.max(rail[start:]))
    recovery_time, recovered = recovery(time, rail, back, before, band)

    figures = {
        "rail_before_v": before,
        "dip_peak_v": peak,
        "recovery_us": recovery_time * 1e6,
        "recovered": 1 if recovered else 0,
        "vddh_back_us": back * 1e6,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.10g}", file=out)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m bleu_quartz.dip_bench",
        description="Rail before, peak and recovery through the VDDH dip in $SIGNOFF_DIR/dip.data.")
    parser.add_argument("--settled", type=float, default=9.5e-6,
                        help="time in s at which VDDH has settled and the dip search starts")
    parser.add_argument("--band", type=float, default=0.03,
                        help="recovery band around the rail before the dip, as a fraction")
    parser.add_argument("--window", type=float, default=5.0e-6,
                        help="shortest record in s after VDDH is back")
    arguments = parser.parse_args(argv)

    try:
        if not math.isfinite(arguments.settled):
            raise BenchError(f"--settled must be finite, got {arguments.settled!r}")
        if not 0.0 < arguments.band < 1.0:
            raise BenchError(f"--band must lie between 0 and 1, got {arguments.band!r}")
        if not (math.isfinite(arguments.window) and arguments.window > 0.0):
            raise BenchError(f"--window must be positive, got {arguments.window!r}")
        directory = os.environ.get("SIGNOFF_DIR")
        if not directory:
            raise BenchError("SIGNOFF_DIR is not set")
        run(Path(directory) / DATA_FILE, arguments.settled, arguments.band, arguments.window, sys.stdout)
    except (BenchError, WaveformError) as error:
        print(f"dip_bench: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
