# ==============================================================================
# noise_post.py  Input-referred noise estimate with hold kT/C
# ==============================================================================
import os
import sys

from cachet_measure.netlist import flatten_capacitors
from cachet_measure.noise import (cmim_coefficients, hold_capacitance, integrated_rms, ktc_input_rms,
                                  total_input_noise_uvrms)
from cachet_measure.runlog import echoed_value
from cachet_measure.wrdata import read_wrdata, require

F_LOW, F_HIGH = 1e6, 10e9
REFERENCE_SIDES_UM = (20.0, 5.0)   # XCREF_LARGE and XCREF_SMALL of the deck
HOLD_NODES = ("xdut.hp", "xdut.hn")


def main():
    folder = os.environ["SIGNOFF_DIR"]
    with open(os.path.join(folder, "run.log")) as handle:
        log = handle.read()
    gain = echoed_value(log, "gain_lf")
    gain_to_hold = echoed_value(log, "gain_to_hold")
    coefficients = cmim_coefficients(echoed_value(log, "c_ref_large"), echoed_value(log, "c_ref_small"),
                                     *REFERENCE_SIDES_UM)
    capacitors = flatten_capacitors([os.path.join(folder, "run.sp"), os.path.join(folder, "cells.spice")],
                                    top_instances=["xdut"])
    c_holds = [hold_capacitance(capacitors, node, coefficients) for node in HOLD_NODES]
    # the two sides are drawn alike; the smaller gives the larger kT/C
    c_hold = min(c_holds)
    temp = float(os.environ["SIGNOFF_TEMP"])
    freq, density = require(read_wrdata(os.path.join(folder, "noise.txt")), ["frequency", "onoise_spectrum"])
    track = integrated_rms(freq, density, F_LOW, F_HIGH) / gain
    ktc = ktc_input_rms(c_hold, temp, gain_to_hold)
    print(f"c_hold_ff = {1e15 * c_hold:.2f}")
    print(f"track_noise_uvrms = {1e6 * track:.2f}")
    print(f"ktc_noise_uvrms = {1e6 * ktc:.2f}")
    print(f"noise_uvrms = {total_input_noise_uvrms(track, ktc):.2f}")


if __name__ == "__main__":
    sys.exit(main())
