# ==============================================================================
# function_post.py  Held outputs against twice the sampled inputs
# ==============================================================================
import os
import sys

import numpy as np

from cachet_measure.held import edge_times, held_samples, hold_windows
from cachet_measure.wrdata import read_wrdata, require

FULL_SCALE_OUT = 0.8          # differential volts peak to peak
GATE_LEVEL = 0.55             # mid swing of the core's switch gates
FIRST_SAMPLE = 3e-9           # after three warm-up cycles
SAMPLES = 24
INPUT_GUARD = 50e-12          # input read just before the core's sampling edge
OUTPUT_GUARD = 10e-12         # output read just before the core's track edge


def main():
    data = read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "function.txt"))
    time, inp, inn, outp, outn, gate = require(data, ["time", "v(inp)", "v(inn)", "v(outp)", "v(outn)",
                                                      "v(xdut.trkp)"])
    starts, ends = hold_windows(time, gate, GATE_LEVEL)
    chosen = starts > FIRST_SAMPLE
    starts, ends = starts[chosen], ends[chosen]
    if starts.size != SAMPLES:
        raise SystemExit(f"function.txt holds {starts.size} judged holds, {SAMPLES} expected")
    vin = held_samples(time, inp - inn, starts, INPUT_GUARD)
    vout = held_samples(time, outp - outn, ends, OUTPUT_GUARD)
    error = vout - 2.0 * vin
    gain, offset = np.polyfit(vin, vout, 1)
    print(f"error_pct = {100 * np.max(np.abs(error)) / FULL_SCALE_OUT:.4f}")
    print(f"gain = {gain:.5f}")
    print(f"offset_out_mv = {1e3 * offset:.3f}")
    print(f"aperture_delay_ps = {1e12 * np.median(starts - np.round(starts * 1e9) * 1e-9):.1f}")

    # switch-gate rise time, 10 to 90 % of the gate swing, after warm-up
    settled = time > FIRST_SAMPLE
    low, high = np.percentile(gate[settled], [2, 98])
    rise10 = edge_times(time[settled], gate[settled], low + 0.1 * (high - low), rising=True)
    rise90 = edge_times(time[settled], gate[settled], low + 0.9 * (high - low), rising=True)
    count = min(rise10.size, rise90.size)
    print(f"gate_rise_ps = {1e12 * np.median(rise90[-count:] - rise10[-count:]):.1f}")


if __name__ == "__main__":
    sys.exit(main())
