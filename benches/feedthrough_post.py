# ==============================================================================
# feedthrough_post.py  Output tone while the core holds
# ==============================================================================
import os
import sys

from cachet_measure.feedthrough import feedthrough_db, tone_amplitude
from cachet_measure.wrdata import read_wrdata, require

FREQUENCY = 980e6
START = 3e-9                  # after the hold edge has settled
CYCLES = 49
FULL_SCALE_OUT_PEAK = 0.4     # differential volts


def main():
    data = read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "feedthrough.txt"))
    time, outp, outn = require(data, ["time", "v(outp)", "v(outn)"])
    span = (time >= START) & (time <= START + CYCLES / FREQUENCY)
    amplitude = tone_amplitude(time[span], (outp - outn)[span], FREQUENCY)
    print(f"tone_out_mv = {1e3 * amplitude:.4f}")
    print(f"feedthrough_db = {feedthrough_db(amplitude, FULL_SCALE_OUT_PEAK):.2f}")


if __name__ == "__main__":
    sys.exit(main())
