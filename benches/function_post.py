# ==============================================================================
# function_post.py  Held outputs against twice the sampled inputs
# ==============================================================================
import os
import sys

import numpy as np

import function_levels
from cachet_measure.held import edge_times, held_samples, hold_windows
from cachet_measure.stimulus import check_applied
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

    # applied levels against the deck's own sequence, at the largest one
    corners = np.array(function_levels.points())
    intended = np.interp(starts - INPUT_GUARD, corners[:, 0], corners[:, 1])
    largest = int(np.argmax(np.abs(intended)))
    check_applied("the largest level", vin[largest], intended[largest])
    print(f"pin_peak_v = {vin[largest]:.5f}")
    error = vout - 2.0 * vin
    gain, offset = np.polyfit(vin, vout, 1)
    print(f"error_pct = {100 * np.max(np.abs(error)) / FULL_SCALE_OUT:.4f}")
    print(f"gain = {gain:.5f}")
    print(f"offset_out_mv = {1e3 * offset:.3f}")
    print(f"aperture_delay_ps = {1e12 * np.median(starts - np.round(starts * 1e9) * 1e-9):.1f}")

    # switch-gate rise time, 10 to 90 % of the gate swing, after warm-up; each
    # 90 % crossing pairs with the last 10 % crossing before it
    settled = time > FIRST_SAMPLE
    # the levels are the medians of each half, as the rail creeps and the gate
    # overshoots before it falls
    middle = 0.5 * (gate[settled].min() + gate[settled].max())
    low = np.median(gate[settled][gate[settled] < middle])
    high = np.median(gate[settled][gate[settled] >= middle])
    rise10 = edge_times(time[settled], gate[settled], low + 0.1 * (high - low), rising=True)
    rise90 = edge_times(time[settled], gate[settled], low + 0.9 * (high - low), rising=True)
    rises = [top - rise10[rise10 < top][-1] for top in rise90 if np.any(rise10 < top)]
    if not rises:
        raise SystemExit("function.txt holds no complete rising edge of the switch gate")
    print(f"gate_rise_ps = {1e12 * np.median(rises):.1f}")


if __name__ == "__main__":
    sys.exit(main())
