# ==============================================================================
# feedthrough_post.py  Output tone while the core holds
# ==============================================================================
import os
import sys

from cachet_measure.feedthrough import feedthrough_db, tone_amplitude
from cachet_measure.stimulus import check_applied
from cachet_measure.wrdata import read_wrdata, require

FREQUENCY = 980e6
START = 3e-9                  # after the hold edge has settled
CYCLES = 49
FULL_SCALE_OUT_PEAK = 0.4     # differential volts
FULL_SCALE_IN_PEAK = 0.2


def main():
    data = read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "feedthrough.txt"))
    time, inp, inn, outp, outn = require(data, ["time", "v(inp)", "v(inn)", "v(outp)", "v(outn)"])
    span = (time >= START) & (time <= START + CYCLES / FREQUENCY)
    pin_peak = tone_amplitude(time[span], (inp - inn)[span], FREQUENCY)
    check_applied("the tone", pin_peak, FULL_SCALE_IN_PEAK)
    print(f"pin_peak_v = {pin_peak:.5f}")
    amplitude = tone_amplitude(time[span], (outp - outn)[span], FREQUENCY)
    print(f"tone_out_mv = {1e3 * amplitude:.4f}")
    print(f"feedthrough_db = {feedthrough_db(amplitude, FULL_SCALE_OUT_PEAK):.2f}")


if __name__ == "__main__":
    sys.exit(main())
