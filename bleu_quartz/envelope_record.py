import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .waveform import WaveformError, read_wrdata

DATA_FILE = "envelope_long.data"
CARRIER = 40e6
SETTLED_SPAN = 10e-6  # the settled amplitude is the mean peak over the end of the run


class RecordError(ValueError):
    pass


def peak_envelope(time, current, period=1.0 / CARRIER):
    """Largest |i| in each whole period of the record, at the period's centre."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 2 or np.any(np.diff(time) <= 0.0):
        raise RecordError("time and current must be matching records with time rising strictly")
    index = np.floor((time - time[0]) / period).astype(int)
    count = int(index[-1])
    if count < 2:
        raise RecordError("the record holds fewer than two periods")
    peaks = np.zeros(count)
    np.maximum.at(peaks, index[index < count], np.abs(current[index < count]))
    centres = time[0] + (np.arange(count) + 0.5) * period
    return centres, peaks


def startup(centres, peaks, fraction=0.9):
    """Settled amplitude over the last SETTLED_SPAN, and the first time the envelope reaches fraction of it."""
    tail = centres >= centres[-1] - SETTLED_SPAN
    if centres[-1] - centres[0] <= 2.0 * SETTLED_SPAN:
        raise RecordError("the record is too short to hold a settled end")
    settled = float(np.mean(peaks[tail]))
    reached = np.nonzero(peaks >= fraction * settled)[0]
    if reached.size == 0 or reached[0] == 0:
        raise RecordError("the envelope starts above its settled level, so it shows no start-up")
    return settled, float(centres[reached[0]])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bleu_quartz.envelope_record")
    parser.parse_args(argv)
    try:
        directory = os.environ.get("SIGNOFF_DIR")
        if not directory:
            raise RecordError("SIGNOFF_DIR is not set")
        signals = read_wrdata(Path(directory) / DATA_FILE, ("time", "i(vmot)"))
        centres, peaks = peak_envelope(signals["time"], signals["i(vmot)"])
        settled, time = startup(centres, peaks)
    except (RecordError, WaveformError) as error:
        print(f"envelope_record: error: {error}", file=sys.stderr)
        return 1
    print(f"start_ua = {peaks[0] * 1e6:.6g}")
    print(f"settled_ua = {settled * 1e6:.6g}")
    print(f"startup_us = {time * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
