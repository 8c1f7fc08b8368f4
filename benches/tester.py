# ==============================================================================
# tester.py  One die in shared ngspice and the tester's trim search
# ==============================================================================
"""One ngspice instance holds the die, so every probe sees the same mismatch draw."""

import os

import numpy as np

from cachet_measure.checks import MeasureError
from cachet_measure.held import held_samples, hold_windows
from cachet_measure.ngshared import Ngspice
from cachet_measure.stimulus import check_applied
from cachet_measure.trim import search_gain_code, search_offset_code

TRIM_VDD = 2.5
TRIM_TEMP = 27.0
TEST_LEVEL = 0.2              # differential volts at the pins, the +-200 mV test levels
NOMINAL_GAIN = 2.0
OFFSET_BITS, GAIN_BITS = 6, 5
MID_OFFSET, MID_GAIN = 32, 16
CALIBRATION_STEP = 0.05
GATE_LEVEL = 0.55             # mid swing of the core's switch gates
OUTPUT_GUARD = 10e-12         # output read just before the core's track edge
INPUT_GUARD = 50e-12          # input read just before the core's sampling edge

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

DECK = """{title}
.include {header}
.include {netlist}
.include {root}/netlist/cachet_track.spice
.include {root}/benches/fixture.sp

.param ofs5=1 ofs4=0 ofs3=0 ofs2=0 ofs1=0 ofs0=0
.param gain4=1 gain3=0 gain2=0 gain1=0 gain0=0

* The clock starts in track, so an operating point is the track-mode one, and
* the DC value of the level is the searches' input.
{source}
.end
"""


def write_deck(folder, title, source):
    """The bench deck around the signoff header and cell netlist, in folder."""
    path = os.path.join(folder, "tester.sp")
    with open(path, "w") as handle:
        handle.write(DECK.format(title=title, header=os.environ["SIGNOFF_HEADER"],
                                 netlist=os.environ["SIGNOFF_NETLIST"], root=os.getcwd(), source=source))
    return path


def open_die(folder, deck, log):
    init_file = os.path.join(os.environ["SPICE_USERINIT_DIR"], ".spiceinit")
    return Die(Ngspice(log=log, init_file=init_file), deck)


# ------------------------------------------------------------------------------
# Die
# ------------------------------------------------------------------------------

class Die:
    """The macro on one sample, at a settable supply and temperature."""

    def __init__(self, ngspice, deck):
        self.ng = ngspice
        self.ng.command(f"source {deck}")
        self.vdd = None
        self.temp = None
        self.codes = (MID_OFFSET, MID_GAIN)
        self.level = 0.0
        self.calibration = 0.0

    def condition(self, vdd, temp):
        """Supply, temperature and a drive calibrated at the pins."""
        self.ng.command(f"alterparam vdd={vdd}")
        self.ng.command("alterparam drive=1")
        self.reset(temp)
        self.vdd = vdd
        self.temp = temp
        self.set_codes(*self.codes)

        # The rsil termination moves with temperature, so the drive is scaled
        # from the pin change that vcal makes, whatever the level's value.
        self.set_calibration(0.0)
        self.op()
        zero = self.ng.value("v(inp)") - self.ng.value("v(inn)")
        self.set_calibration(CALIBRATION_STEP)
        self.op()
        step = self.ng.value("v(inp)") - self.ng.value("v(inn)") - zero
        self.ng.command(f"alterparam drive={CALIBRATION_STEP / step}")
        self.reset(temp)
        self.set_calibration(0.0)
        self.set_codes(*self.codes)

    def reset(self, temp):
        self.ng.command("reset")
        # after reset, because reset restores the deck's own temperature
        self.ng.command(f"option temp={temp}")

    def retry_state(self):
        """A fresh reset with the same codes, level, supply and temperature.

        Sources and codes are set again, because a reset restores the values
        that the deck gave them.
        """
        self.reset(self.temp)
        self.set_codes(*self.codes)
        self.set_level(self.level)
        self.set_calibration(self.calibration)

    def set_level(self, level):
        self.ng.command(f"alter vlevel dc={level}")
        self.level = level

    def set_calibration(self, volts):
        self.ng.command(f"alter vcal dc={volts}")
        self.calibration = volts

    def set_codes(self, offset, gain):
        for bit in range(OFFSET_BITS):
            self.ng.command(f"alter vofs{bit} dc={self.vdd * ((offset >> bit) & 1)}")
        for bit in range(GAIN_BITS):
            self.ng.command(f"alter vgain{bit} dc={self.vdd * ((gain >> bit) & 1)}")
        self.codes = (offset, gain)

    def op(self):
        """Operating point, retried once from a fresh reset."""
        try:
            self.ng.command("op")
        except MeasureError:
            self.retry_state()
            self.ng.command("op")

    def track(self, level):
        """Track-mode output and input, differential, at a DC level."""
        self.set_level(level)
        self.op()
        out = self.ng.value("v(outp)") - self.ng.value("v(outn)")
        vin = self.ng.value("v(inp)") - self.ng.value("v(inn)")
        return out, vin

    def transient(self, step, stop, vectors):
        """A transient from the level at zero; returns the named vectors and time."""
        self.set_level(0.0)
        self.ng.command("save " + " ".join(vectors))
        try:
            self.ng.command(f"tran {step} {stop}")
        except MeasureError:
            self.retry_state()
            self.ng.command(f"tran {step} {stop}")
        return {name: self.ng.vector(name) for name in ["time"] + list(vectors)}


# ------------------------------------------------------------------------------
# Track-mode search
# ------------------------------------------------------------------------------

def search_codes(die):
    """The tester's track-mode search at 27 C and 2.5 V; returns both results."""
    die.condition(TRIM_VDD, TRIM_TEMP)

    def offset_probe(code):
        die.set_codes(code, MID_GAIN)
        return die.track(0.0)[0]

    offset = search_offset_code(offset_probe, bits=OFFSET_BITS)

    def gain_probe(code):
        die.set_codes(offset.code, code)
        plus, vin_plus = die.track(TEST_LEVEL)
        minus, vin_minus = die.track(-TEST_LEVEL)
        check_applied("the +200 mV test level", vin_plus, TEST_LEVEL)
        check_applied("the -200 mV test level", vin_minus, -TEST_LEVEL)
        return (plus - minus) / (vin_plus - vin_minus)

    gain = search_gain_code(gain_probe, target=NOMINAL_GAIN, bits=GAIN_BITS)
    die.set_codes(offset.code, gain.code)
    return offset, gain


def sampling_edges(time, gate):
    """Hold starts and ends of the core, from its switch-gate waveform."""
    return hold_windows(time, gate, GATE_LEVEL)


def held_at(time, value, ends):
    return held_samples(time, value, ends, OUTPUT_GUARD)


def sampled_at(time, value, starts):
    return held_samples(time, value, starts, INPUT_GUARD)


def nearest_holds(starts, nominal):
    """Index of the hold that starts nearest each nominal time."""
    picks = [int(np.argmin(np.abs(starts - t))) for t in nominal]
    if max(abs(starts[i] - t) for i, t in zip(picks, nominal)) > 0.2e-9:
        raise MeasureError("no core sampling edge near the expected sampling times")
    return picks
