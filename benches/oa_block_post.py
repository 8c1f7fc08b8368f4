# ==============================================================================
# oa_block_post.py  HD3, settling, input load and supply of the oa
# ==============================================================================
import os
import sys

import numpy as np

from cachet_measure.held import held_samples
from cachet_measure.linearity import static_hd3_dbc
from cachet_measure.runlog import echoed_value
from cachet_measure.step import settling_error_pct
from cachet_measure.stimulus import check_applied
from cachet_measure.wrdata import read_wrdata, require

# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------
OUT_HD3_PEAK = 0.4 * 10 ** (-1 / 20)   # -1 dBFS differential peak at the output
FULL_SCALE = 0.4255           # differential peak at H for 0 dBFS at the output
SWEEP_END = 0.45
GAIN_SPAN = 0.01              # differential volts either side of zero
# Changes on H, centred 0.19 ns after the track edges at 2 and 9 ns. The
# output is read 0.8 ns after the change, where the macro's next track edge
# would follow 10 ps later. Its final value is the deck's operating point at
# the H of that instant, because the pair's self-heating takes about 8 ns.
CHANGES = {"rise": (2.19e-9, 1.0), "fall": (9.19e-9, -1.0)}
BEFORE = 0.2e-9               # read before the track edge
SETTLE = 0.8e-9
DRIVEN = 0.3e-9               # H read at the end of track, still driven


def main():
    folder = os.environ["SIGNOFF_DIR"]
    with open(os.path.join(folder, "run.log")) as handle:
        log = handle.read()

    # Static transfer with the hold step
    transfer = read_wrdata(os.path.join(folder, "oa_transfer.txt"))
    hp, hn, outp, outn, ep, en = require(transfer, ["v(hp)", "v(hn)", "v(outp_oa)", "v(outn_oa)",
                                                    "v(xoa.ep)", "v(xoa.en)"])
    vin, vout = hp - hn, outp - outn
    check_applied("the sweep's low end", vin[0], -SWEEP_END)
    check_applied("the sweep's high end", vin[-1], SWEEP_END)
    centre = np.abs(vin) <= GAIN_SPAN
    gain = np.polyfit(vin[centre], vout[centre], 1)[0]
    print(f"gain = {gain:.4f}")

    # The drive at H that gives -1 dBFS at the output with this oa's own gain
    hd3_amplitude = OUT_HD3_PEAK / gain
    out_peak = 0.5 * (np.interp(hd3_amplitude, vin, vout) - np.interp(-hd3_amplitude, vin, vout))
    check_applied("the output peak of the HD3 drive", out_peak, OUT_HD3_PEAK)
    print(f"hd3_drive_v = {hd3_amplitude:.4f}")
    print(f"out_peak_v = {out_peak:.4f}")
    swing = np.abs(vin) <= FULL_SCALE
    print(f"emitter_low_v = {min(ep[swing].min(), en[swing].min()):.4f}")
    print(f"hd3_dbc = {static_hd3_dbc(vin, vout, hd3_amplitude):.2f}")

    # Input load and supply
    cin = max(echoed_value(log, "cin_track_ff"), echoed_value(log, "cin_hold_ff"))
    print(f"cin_ff = {cin:.2f}")
    supply = max(echoed_value(log, "supply_track_ma"), echoed_value(log, "supply_hold_ma"))
    print(f"supply_ma = {supply:.3f}")

    # Settling of full-scale changes
    settling = read_wrdata(os.path.join(folder, "oa_settling.txt"))
    time, hp_t, hn_t, outp_t, outn_t = require(settling, ["time", "v(hp)", "v(hn)", "v(outp_oa)",
                                                          "v(outn_oa)"])
    errors = {}
    for name, (change, sign) in CHANGES.items():
        reads = np.array([change - BEFORE, change + SETTLE])
        before, after = held_samples(time, outp_t - outn_t, reads, 0.0)
        final = echoed_value(log, f"final_{name}_v")
        print(f"final_{name}_v = {final:.5f}")
        h_driven = held_samples(time, hp_t - hn_t, np.array([change + DRIVEN]), 0.0)[0]
        check_applied(f"H after the {name} change", h_driven, sign * FULL_SCALE)
        print(f"h_{name}_v = {h_driven:.5f}")
        errors[name] = settling_error_pct(after, final, before)
        print(f"settling_error_{name}_pct = {errors[name]:.4f}")
    print(f"settling_error_pct = {max(errors.values()):.4f}")


if __name__ == "__main__":
    sys.exit(main())
