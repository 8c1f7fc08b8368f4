# ==============================================================================
# trim.py  Tester trim of offset and gain, then held check
# ==============================================================================
"""Command bench: the production trim at 27 C and 2.5 V, checked at the corner.

One ngspice instance holds the die, so every probe sees the same mismatch draw.
"""

import os
import sys

import numpy as np

from cachet_measure.checks import MeasureError
from cachet_measure.held import held_samples, hold_windows
from cachet_measure.ngshared import Ngspice
from cachet_measure.trim import search_gain_code, search_offset_code

TRIM_VDD = 2.5
TRIM_TEMP = 27.0
FULL_SCALE_IN = 0.2           # differential volts at the pins, the +-200 mV test levels
NOMINAL_GAIN = 2.0
OFFSET_BITS, GAIN_BITS = 6, 5
MID_OFFSET, MID_GAIN = 32, 16
CORRECTIONS = 2
GATE_LEVEL = 0.55             # mid swing of the core's switch gates
OUTPUT_GUARD = 10e-12
INPUT_GUARD = 50e-12
# The core samples 0.27 to 0.40 ns after the clock pins; the holds read for
# each input level of the transient start near these times.
HOLDS = {"zero": 3.33e-9, "plus": 6.33e-9, "minus": 9.33e-9}

DECK = """trim bench deck
.include {header}
.include {netlist}
.include {root}/netlist/cachet_track.spice
.include {root}/benches/fixture.sp

.param ofs5=1 ofs4=0 ofs3=0 ofs2=0 ofs1=0 ofs0=0
.param gain4=1 gain3=0 gain2=0 gain1=0 gain0=0

* DC level for the searches, and 0, +200 mV, -200 mV for the transient; the
* clock starts in track, so an operating point is the track-mode one
Vlevel level 0 DC 0 PWL(0 0 3.6n 0 3.62n 0.2 6.6n 0.2 6.62n -0.2)
.end
"""


class Die:
    """The macro on one sample, at a settable supply and temperature."""

    def __init__(self, ngspice, deck):
        self.ng = ngspice
        self.ng.command(f"source {deck}")
        self.vdd = None
        self.temp = None
        self.codes = (MID_OFFSET, MID_GAIN)

    def condition(self, vdd, temp):
        self.ng.command(f"alterparam vdd={vdd}")
        self.ng.command("alterparam drive=1")
        self.reset(temp)

        # the rsil termination moves with temperature, so the drive is scaled
        # to make the pin difference equal the level
        self.ng.command("alter vcal dc=0.05")
        self.ng.command("op")
        pins = self.ng.value("v(inp)") - self.ng.value("v(inn)")
        self.ng.command(f"alterparam drive={0.05 / pins}")
        self.ng.command("alter vcal dc=0")
        self.reset(temp)
        self.vdd = vdd
        self.temp = temp
        self.set_codes(*self.codes)

    def retry_state(self):
        """A fresh reset with the same codes, supply and temperature.

        After a long run of alters at ss_hot the operating point sometimes
        fails to converge (2 of 20 runs); one retry from a reset recovers it.
        A second failure stops the bench.
        """
        self.reset(self.temp)
        self.set_codes(*self.codes)

    def reset(self, temp):
        self.ng.command("reset")
        # after reset, because reset restores the deck's own temperature
        self.ng.command(f"option temp={temp}")

    def set_codes(self, offset, gain):
        for bit in range(OFFSET_BITS):
            self.ng.command(f"alter vofs{bit} dc={self.vdd * ((offset >> bit) & 1)}")
        for bit in range(GAIN_BITS):
            self.ng.command(f"alter vgain{bit} dc={self.vdd * ((gain >> bit) & 1)}")
        self.codes = (offset, gain)

    def track(self, level):
        """Track-mode output and input, differential, at a DC level."""
        self.ng.command(f"alter vlevel dc={level}")
        try:
            self.ng.command("op")
        except MeasureError:
            self.retry_state()
            self.ng.command(f"alter vlevel dc={level}")
            self.ng.command("op")
        out = self.ng.value("v(outp)") - self.ng.value("v(outn)")
        vin = self.ng.value("v(inp)") - self.ng.value("v(inn)")
        return out, vin

    def held(self):
        """Held offset (input-referred, V) and gain from the short transient."""
        self.ng.command("alter vlevel dc=0")
        try:
            self.ng.command("tran 5p 10.2n")
        except MeasureError:
            self.retry_state()
            self.ng.command("alter vlevel dc=0")
            self.ng.command("tran 5p 10.2n")
        time = self.ng.vector("time")
        out = self.ng.vector("v(outp)") - self.ng.vector("v(outn)")
        vin = self.ng.vector("v(inp)") - self.ng.vector("v(inn)")
        starts, ends = hold_windows(time, self.ng.vector("v(xdut.trkp)"), GATE_LEVEL)
        picks = [int(np.argmin(np.abs(starts - t))) for t in HOLDS.values()]
        if max(abs(starts[i] - t) for i, t in zip(picks, HOLDS.values())) > 0.2e-9:
            raise MeasureError("no core sampling edge near the expected sampling times")
        held = dict(zip(HOLDS, held_samples(time, out, ends[picks], OUTPUT_GUARD)))
        sampled = dict(zip(HOLDS, held_samples(time, vin, starts[picks], INPUT_GUARD)))
        gain = (held["plus"] - held["minus"]) / (sampled["plus"] - sampled["minus"])
        return held["zero"] / gain, gain


def trim(die):
    """The tester procedure at 27 C and 2.5 V; returns the frozen codes."""
    die.condition(TRIM_VDD, TRIM_TEMP)

    def offset_probe(code):
        die.set_codes(code, MID_GAIN)
        return die.track(0.0)[0]

    offset = search_offset_code(offset_probe, bits=OFFSET_BITS)

    def gain_probe(code):
        die.set_codes(offset.code, code)
        plus, vin_plus = die.track(FULL_SCALE_IN)
        minus, vin_minus = die.track(-FULL_SCALE_IN)
        return (plus - minus) / (vin_plus - vin_minus)

    gain = search_gain_code(gain_probe, target=NOMINAL_GAIN, bits=GAIN_BITS)
    die.set_codes(offset.code, gain.code)

    # The track-mode searches cannot see the held terms (the followers' offset,
    # the pedestal's gain), so the confirming transient corrects both codes
    # by what it measures and confirms again, at most twice.
    offset_step = mean_step(offset.probes)
    gain_step = mean_step(gain.probes)
    codes = (offset.code, gain.code)
    for attempt in range(CORRECTIONS + 1):
        held_offset, held_gain = die.held()
        if attempt == CORRECTIONS:
            break
        offset_code = clamp(codes[0] + round(-held_offset * held_gain / offset_step), OFFSET_BITS)
        gain_code = clamp(codes[1] + round((NOMINAL_GAIN - held_gain) / gain_step), GAIN_BITS)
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
    deck = os.path.join(folder, "trim.sp")
    with open(deck, "w") as handle:
        handle.write(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                                 root=os.getcwd()))
    with open(os.path.join(folder, "ngspice.log"), "w") as log:
        init_file = os.path.join(os.environ["SPICE_USERINIT_DIR"], ".spiceinit")
        die = Die(Ngspice(log=log, init_file=init_file), deck)

        die.condition(vdd, temp)
        before, _ = die.held()

        offset_code, gain_code = trim(die)

        die.condition(vdd, temp)
        die.set_codes(offset_code, gain_code)
        after, gain = die.held()

    print(f"offset_code = {offset_code}")
    print(f"gain_code = {gain_code}")
    print(f"offset_before_mv = {1e3 * abs(before):.4f}")
    print(f"offset_after_mv = {1e3 * abs(after):.4f}")
    print(f"gain_held = {gain:.5f}")
    print(f"gain_error_pct = {100 * abs(gain / NOMINAL_GAIN - 1):.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
