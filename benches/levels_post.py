# ==============================================================================
# levels_post.py  Margins of the level plan
# ==============================================================================
import os
import sys

import numpy as np

from cachet_measure.held import held_samples, hold_windows
from cachet_measure.stimulus import check_applied
from cachet_measure.wrdata import read_wrdata, require

# ------------------------------------------------------------------------------
# Level plan limits
# ------------------------------------------------------------------------------
TAIL_HEADROOM = 0.25          # hv NMOS tails
SWITCH_HEADROOM = 0.15        # lv switch under H
DIP_ALLOWANCE = 0.10          # planned dip of H at the track edge
HOLD_STEP = 0.15              # common-mode hold step on H, downwards
IA_BC_TRACK = 0.40            # forward base-collector bias of the ia pair
OA_BC_TRACK = 0.35
IA_BC_HOLD = 0.80
# Drain saturation voltages of the oa's follower current source (hv PMOS,
# 200u/0.5u at 1 mA) and emitter sinks (hv NMOS, 8 x 80u/1u at 3 mA), the
# largest over the four corners (both at ss_hot).
OA_SOURCE_SATURATION = 0.30
OA_SINK_SATURATION = 0.28
# Largest follower base-emitter voltage in hold that keeps it under about
# 1 nA: 0.48 V at -40 C, falling 1 mV/K with the junction's turn-on voltage.
FOLLOWER_OFF_AT_MINUS_40 = 0.48
FOLLOWER_OFF_SLOPE = 1e-3
GATE_LEVEL = 0.55             # mid swing of the core's switch gates
HOLD_GUARD = 10e-12           # hold levels read just before the track edge
DIP_WINDOW = 250e-12          # after each track edge
FIRST_HOLD = 1.2e-9           # holds after the first, which starts from power-up
SWEEP_END = 0.2               # differential volts at the pins, both signs


def main():
    folder = os.environ["SIGNOFF_DIR"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    track = read_wrdata(os.path.join(folder, "levels_track.txt"))
    vcc, inp, inn, ap, an, hp, hn, tailp, tailn, sp, sn, ep, en, outp, outn = require(track, [
        "v(vccm)", "v(inp)", "v(inn)", "v(xdut.ap)", "v(xdut.an)", "v(xdut.hp)", "v(xdut.hn)",
        "v(xdut.xth_core.tailp)", "v(xdut.xth_core.tailn)", "v(xdut.xoa.sp)", "v(xdut.xoa.sn)",
        "v(xdut.xoa.ep)", "v(xdut.xoa.en)", "v(outp)", "v(outn)"])
    check_applied("the sweep's low end", inp[0] - inn[0], -SWEEP_END)
    check_applied("the sweep's high end", inp[-1] - inn[-1], SWEEP_END)
    print(f"pin_low_v = {inp[0] - inn[0]:.5f}")
    print(f"pin_high_v = {inp[-1] - inn[-1]:.5f}")
    tran = read_wrdata(os.path.join(folder, "levels_tran.txt"))
    time, inp_t, inn_t, ap_t, an_t, hp_t, hn_t, gate = require(tran, [
        "time", "v(inp)", "v(inn)", "v(xdut.ap)", "v(xdut.an)", "v(xdut.hp)", "v(xdut.hn)", "v(xdut.trkp)"])

    # hold levels at the end of each hold, and the dip after each track edge
    starts, ends = hold_windows(time, gate, GATE_LEVEL)
    ends = ends[starts > FIRST_HOLD]
    if ends.size < 4:
        raise SystemExit(f"levels_tran.txt holds {ends.size} holds, at least 4 needed")
    ap_h, an_h, inp_h, inn_h = (held_samples(time, wave, ends, HOLD_GUARD) for wave in (ap_t, an_t, inp_t, inn_t))
    window = np.zeros_like(time, dtype=bool)
    for edge in ends:
        window |= (time >= edge) & (time <= edge + DIP_WINDOW)

    h_low = min(hp.min(), hn.min())
    # the INN half drives AP, and the INP half AN
    ia_bc_track = max((inn - ap).max(), (inp - an).max())
    ia_bc_hold = max((inn_h - ap_h).max(), (inp_h - an_h).max())
    # the oa pair on SP drives OUTN, and on SN drives OUTP
    oa_bc_track = max((sp - outn).max(), (sn - outp).max())
    # the hold step lowers the emitters in hold and only raises the source headroom
    oa_source_headroom = (vcc - np.maximum(sp, sn)).min()
    oa_emitter_low = min(ep.min(), en.min()) - HOLD_STEP
    follower_hold = max(ap_h.max(), an_h.max()) - h_low
    follower_limit = FOLLOWER_OFF_AT_MINUS_40 - FOLLOWER_OFF_SLOPE * (temp + 40.0)
    h_dip_low = min(hp_t[window].min(), hn_t[window].min())

    figures = {
        "h_low_v": h_low,
        "a_hold_high_v": max(ap_h.max(), an_h.max()),
        "follower_hold_vbe_v": follower_hold,
        "h_dip_low_v": h_dip_low,
        "tail_margin_v": min(tailp.min(), tailn.min()) - TAIL_HEADROOM,
        "h_margin_v": h_low - DIP_ALLOWANCE - SWITCH_HEADROOM - TAIL_HEADROOM,
        "oa_source_headroom_v": oa_source_headroom,
        "oa_emitter_low_v": oa_emitter_low,
        "pmos_margin_v": oa_source_headroom - OA_SOURCE_SATURATION,
        "ia_bc_track_margin_v": IA_BC_TRACK - ia_bc_track,
        "oa_bc_track_margin_v": OA_BC_TRACK - oa_bc_track,
        "oa_tail_margin_v": oa_emitter_low - OA_SINK_SATURATION,
        "ia_bc_hold_margin_v": IA_BC_HOLD - ia_bc_hold,
        "follower_hold_margin_v": follower_limit - follower_hold,
        "h_dip_margin_v": h_dip_low - SWITCH_HEADROOM - TAIL_HEADROOM,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    sys.exit(main())
