# ==============================================================================
# sfdr.py  SFDR of 64 held samples on a trimmed die
# ==============================================================================
"""Command bench: codes from the tester's track-mode search, then the spectrum."""

import os
import sys

import numpy as np

import tester
from cachet_measure.checks import MeasureError
from cachet_measure.feedthrough import tone_amplitude
from cachet_measure.spectrum import coherent_spectrum, sfdr_db, tone_bin
from cachet_measure.stimulus import check_applied

SAMPLES = 64
F_SAMPLE = 1e9
PEAK = 0.17825                # -1 dBFS, differential volts at the pins
FULL_SCALE_OUT_PEAK = 0.4
FIRST_SAMPLE = 30e-9          # after the bias and clock rails settle, about 20 ns
STOP = "95.6n"


def main():
    if len(sys.argv) != 2:
        raise MeasureError("usage: sfdr.py FREQUENCY")
    frequency = float(sys.argv[1])
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    source = f"Vlevel level 0 DC 0 SIN(0 {PEAK} {frequency})"
    deck = tester.write_deck(folder, "sfdr bench deck", source)
    with open(os.path.join(folder, "ngspice.log"), "w") as log:
        die = tester.open_die(folder, deck, log)
        offset, gain = tester.search_codes(die)
        die.condition(vdd, temp)
        die.set_codes(offset.code, gain.code)
        waves = die.transient("5p", STOP, ["v(outp)", "v(outn)", "v(inp)", "v(inn)", "v(xdut.trkp)"])

    time = waves["time"]
    starts, ends = tester.sampling_edges(time, waves["v(xdut.trkp)"])
    ends = ends[starts > FIRST_SAMPLE][:SAMPLES]
    if ends.size != SAMPLES:
        raise MeasureError(f"the waveform holds {ends.size} holds after {FIRST_SAMPLE} s, {SAMPLES} needed")

    # applied tone at the pins over the record
    span = (time >= FIRST_SAMPLE) & (time <= ends[-1])
    pin_peak = tone_amplitude(time[span], (waves["v(inp)"] - waves["v(inn)"])[span], frequency)
    check_applied("the tone", pin_peak, PEAK)

    samples = tester.held_at(time, waves["v(outp)"] - waves["v(outn)"], ends)
    signal_bin = tone_bin(frequency, F_SAMPLE, SAMPLES)
    amplitude = coherent_spectrum(samples)[signal_bin]
    print(f"offset_code = {offset.code}")
    print(f"gain_code = {gain.code}")
    print(f"pin_peak_v = {pin_peak:.5f}")
    print(f"signal_dbfs = {20 * np.log10(amplitude / FULL_SCALE_OUT_PEAK):.2f}")
    print(f"sfdr_db = {sfdr_db(samples, signal_bin):.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"sfdr bench failed: {error}", file=sys.stderr)
        sys.exit(1)
