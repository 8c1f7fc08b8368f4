# ==============================================================================
# trim.py  Tester trim of offset and gain, then held check
# ==============================================================================
"""Command bench: the production trim at 27 C and 2.5 V, checked at the corner."""

import os
import sys

import tester
from cachet_measure.checks import MeasureError
from cachet_measure.stimulus import check_applied

CORRECTIONS = 2
# The core samples 0.27 to 0.40 ns after the clock pins; the holds read for
# each input level of the transient start near these times.
HOLDS = {"zero": 3.33e-9, "plus": 6.33e-9, "minus": 9.33e-9}
LEVELS = "Vlevel level 0 DC 0 PWL(0 0 3.6n 0 3.62n 0.2 6.6n 0.2 6.62n -0.2)"


def held(die):
    """Held offset (input-referred, V) and gain from the short transient."""
    waves = die.transient("5p", "10.2n", ["v(outp)", "v(outn)", "v(inp)", "v(inn)", "v(xdut.trkp)"])
    time = waves["time"]
    out = waves["v(outp)"] - waves["v(outn)"]
    vin = waves["v(inp)"] - waves["v(inn)"]
    starts, ends = tester.sampling_edges(time, waves["v(xdut.trkp)"])
    picks = tester.nearest_holds(starts, HOLDS.values())
    held_values = dict(zip(HOLDS, tester.held_at(time, out, ends[picks])))
    sampled = dict(zip(HOLDS, tester.sampled_at(time, vin, starts[picks])))
    check_applied("the +200 mV level", sampled["plus"], tester.TEST_LEVEL)
    check_applied("the -200 mV level", sampled["minus"], -tester.TEST_LEVEL)
    gain = (held_values["plus"] - held_values["minus"]) / (sampled["plus"] - sampled["minus"])
    return held_values["zero"] / gain, gain, sampled


def trim(die):
    """The tester procedure at 27 C and 2.5 V; returns the frozen codes."""
    offset, gain = tester.search_codes(die)

    # The track-mode searches cannot see the held terms (the followers' offset,
    # the pedestal's gain), so the confirming transient corrects both codes
    # by what it measures and confirms again, at most twice.
    offset_step = mean_step(offset.probes)
    gain_step = mean_step(gain.probes)
    codes = (offset.code, gain.code)
    for attempt in range(CORRECTIONS + 1):
        held_offset, held_gain, _ = held(die)
        if attempt == CORRECTIONS:
            break
        offset_code = clamp(codes[0] + round(-held_offset * held_gain / offset_step), tester.OFFSET_BITS)
        gain_code = clamp(codes[1] + round((tester.NOMINAL_GAIN - held_gain) / gain_step), tester.GAIN_BITS)
        if (offset_code, gain_code) == codes:
            break
        codes = (offset_code, gain_code)
        die.set_codes(*codes)
    print(f"offset_search_probes = {len(offset.probes)}")
    print(f"gain_search_probes = {len(gain.probes)}")
    print(f"offset_correction_codes = {codes[0] - offset.code}")
    print(f"gain_correction_codes = {codes[1] - gain.code}")
    print(f"confirm_offset_mv = {1e3 * held_offset:.4f}")
    print(f"confirm_gain = {held_gain:.5f}")
    return codes


def mean_step(probes):
    """Mean change of the measured value per code over the probed span."""
    ordered = sorted(probes)
    if ordered[-1][0] == ordered[0][0]:
        raise MeasureError("the search probed a single code")
    return (ordered[-1][1] - ordered[0][1]) / (ordered[-1][0] - ordered[0][0])


def clamp(code, bits):
    return min(max(int(code), 0), 2 ** bits - 1)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    deck = tester.write_deck(folder, "trim bench deck", LEVELS)
    with open(os.path.join(folder, "ngspice.log"), "w") as log:
        die = tester.open_die(folder, deck, log)

        die.condition(vdd, temp)
        before, _, _ = held(die)

        offset_code, gain_code = trim(die)

        die.condition(vdd, temp)
        die.set_codes(offset_code, gain_code)
        after, gain, sampled = held(die)

    print(f"pin_plus_v = {sampled['plus']:.5f}")
    print(f"pin_minus_v = {sampled['minus']:.5f}")
    print(f"offset_code = {offset_code}")
    print(f"gain_code = {gain_code}")
    print(f"offset_before_mv = {1e3 * abs(before):.4f}")
    print(f"offset_after_mv = {1e3 * abs(after):.4f}")
    print(f"gain_held = {gain:.5f}")
    print(f"gain_error_pct = {100 * abs(gain / tester.NOMINAL_GAIN - 1):.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
