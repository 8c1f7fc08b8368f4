# ==============================================================================
# sfdr_post.py  SFDR of 64 held output samples
# ==============================================================================
import glob
import os
import re
import sys

import numpy as np

from cachet_measure.checks import MeasureError
from cachet_measure.held import held_samples, hold_windows
from cachet_measure.spectrum import coherent_spectrum, sfdr_db, tone_bin
from cachet_measure.wrdata import read_wrdata, require

SAMPLES = 64
FIRST_SAMPLE = 30e-9          # after the bias and clock rails settle, about 20 ns
GATE_LEVEL = 0.55             # mid swing of the core's switch gates
OUTPUT_GUARD = 10e-12         # output read just before the core's track edge
F_SAMPLE = 1e9
FULL_SCALE_OUT_PEAK = 0.4


def deck_frequency(folder):
    """The tone frequency as the run deck states it."""
    with open(os.path.join(folder, "run.sp")) as handle:
        found = re.findall(r"^\.param frequency=(\S+)$", handle.read(), re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"run.sp states {len(found)} tone frequencies, one expected")
    return float(found[0])


def main():
    folder = os.environ["SIGNOFF_DIR"]
    outputs = glob.glob(os.path.join(folder, "sfdr*.txt"))
    if len(outputs) != 1:
        raise MeasureError(f"{folder} holds {len(outputs)} sfdr waveform files, one expected")
    time, outp, outn, gate = require(read_wrdata(outputs[0]), ["time", "v(outp)", "v(outn)", "v(xdut.trkp)"])
    starts, ends = hold_windows(time, gate, GATE_LEVEL)
    ends = ends[starts > FIRST_SAMPLE][:SAMPLES]
    if ends.size != SAMPLES:
        raise MeasureError(f"the waveform holds {ends.size} holds after {FIRST_SAMPLE} s, {SAMPLES} needed")
    samples = held_samples(time, outp - outn, ends, OUTPUT_GUARD)
    signal_bin = tone_bin(deck_frequency(folder), F_SAMPLE, SAMPLES)
    amplitude = coherent_spectrum(samples)[signal_bin]
    print(f"signal_dbfs = {20 * np.log10(amplitude / FULL_SCALE_OUT_PEAK):.2f}")
    print(f"sfdr_db = {sfdr_db(samples, signal_bin):.2f}")


if __name__ == "__main__":
    sys.exit(main())
