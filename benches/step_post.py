# ==============================================================================
# step_post.py  Settling error of the held value after a step
# ==============================================================================
import os
import sys

import numpy as np

from cachet_measure.held import held_samples, hold_windows
from cachet_measure.step import settling_error_pct
from cachet_measure.stimulus import check_applied
from cachet_measure.wrdata import read_wrdata, require

GATE_LEVEL = 0.55
OUTPUT_GUARD = 10e-12
# Sampling edges near these times, which the core reaches 0.27 to 0.40 ns
# after the clock pins: (before the step, first after it, taken as final).
STEPS = {"rise": (3.33e-9, 4.33e-9, 7.33e-9), "fall": (7.33e-9, 8.33e-9, 11.33e-9)}
STEP_SIZE = {"rise": 0.4, "fall": -0.4}    # differential volts at the pins
INPUT_GUARD = 50e-12


def main():
    data = read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "step.txt"))
    time, inp, inn, outp, outn, gate = require(data, ["time", "v(inp)", "v(inn)", "v(outp)", "v(outn)",
                                                      "v(xdut.trkp)"])
    starts, ends = hold_windows(time, gate, GATE_LEVEL)
    errors = {}
    for name, nominal in STEPS.items():
        picks = [int(np.argmin(np.abs(starts - t))) for t in nominal]
        if max(abs(starts[i] - t) for i, t in zip(picks, nominal)) > 0.2e-9:
            raise SystemExit(f"no core sampling edge near the {name} step's sampling times")
        before, after, final = held_samples(time, outp - outn, ends[picks], OUTPUT_GUARD)
        vin_before, _, vin_final = held_samples(time, inp - inn, starts[picks], INPUT_GUARD)
        check_applied(f"the {name} step", vin_final - vin_before, STEP_SIZE[name])
        print(f"pin_step_{name}_v = {vin_final - vin_before:.5f}")
        errors[name] = settling_error_pct(after, final, before)
        print(f"settling_error_{name}_pct = {errors[name]:.4f}")
    print(f"settling_error_pct = {max(errors.values()):.4f}")


if __name__ == "__main__":
    sys.exit(main())
