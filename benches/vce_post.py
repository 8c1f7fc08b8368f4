# ==============================================================================
# vce_post.py  Largest transistor voltages of the vce bench
# ==============================================================================
import os
import sys

from cachet_measure.feedthrough import tone_amplitude
from cachet_measure.netlist import flatten, mos_table, npn_table
from cachet_measure.rawfile import read_raw
from cachet_measure.stimulus import check_applied
from cachet_measure.vce import device_extremes, largest_terminal_voltage
from cachet_measure.wrdata import require

RUNS = ("vce_code_zero.raw", "vce_code_full.raw")
FREQUENCY = 980e6
FULL_SCALE_IN_PEAK = 0.2      # differential volts at the pins


def main():
    folder = os.environ["SIGNOFF_DIR"]
    devices = flatten([os.path.join(folder, "run.sp"), os.path.join(folder, "cells.spice")])
    worst = {}
    for run in RUNS:
        vectors = read_raw(os.path.join(folder, run))
        extremes = device_extremes(npn_table(devices, vectors))
        terminal = largest_terminal_voltage(mos_table(devices, vectors))
        code = run.removeprefix("vce_code_").removesuffix(".raw")
        time, inp, inn = require(vectors, ["time", "v(inp)", "v(inn)"])
        pin_peak = tone_amplitude(time, inp - inn, FREQUENCY)
        check_applied(f"the tone at code {code}", pin_peak, FULL_SCALE_IN_PEAK)
        print(f"pin_peak_{code}_v = {pin_peak:.5f}")
        figures = {
            "vce_max_v": extremes.vce_npn13g2,
            "vce_v_max_v": extremes.vce_npn13g2v,
            "vbe_reverse_max_v": extremes.vbe_reverse,
            "lv_terminal_max_v": terminal,
        }
        for name, (value, where, *_) in figures.items():
            print(f"{name}_{code} = {value:.4f}")
            print(f"# {name} at code {code}: {where}")
            if name not in worst or value > worst[name]:
                worst[name] = value
    for name, value in worst.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    sys.exit(main())
