# ==============================================================================
# power_post.py  Applied tone of the power bench
# ==============================================================================
import os
import sys

from cachet_measure.feedthrough import tone_amplitude
from cachet_measure.stimulus import check_applied
from cachet_measure.wrdata import read_wrdata, require

FREQUENCY = 484.375e6
FULL_SCALE_IN_PEAK = 0.2      # differential volts at the pins
# the deck averages from 2 ns, which holds under four cycles of the tone
START, STOP = 1.5e-9, 10e-9


def main():
    data = read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "power_pins.txt"))
    time, inp, inn = require(data, ["time", "v(inp)", "v(inn)"])
    span = (time >= START) & (time <= STOP)
    pin_peak = tone_amplitude(time[span], (inp - inn)[span], FREQUENCY)
    check_applied("the tone", pin_peak, FULL_SCALE_IN_PEAK)
    print(f"pin_peak_v = {pin_peak:.5f}")


if __name__ == "__main__":
    sys.exit(main())
