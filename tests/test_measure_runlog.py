# ==============================================================================
# test_measure_runlog.py  Tests of the echoed-figure reader
# ==============================================================================

import pytest

from cachet_measure import MeasureError, echoed_value

LOG = """Circuit: * oa block bench
cin_track_ff = 10.883
supply_track_ma = 7.9911
final_rise_v = 0.3851
final_fall_v = -0.38518
"""


def test_known_values_of_both_signs():
    assert echoed_value(LOG, "final_rise_v") == pytest.approx(0.3851, rel=1e-12)
    assert echoed_value(LOG, "final_fall_v") == pytest.approx(-0.38518, rel=1e-12)


def test_name_is_matched_whole():
    assert echoed_value(LOG, "cin_track_ff") == pytest.approx(10.883)
    with pytest.raises(MeasureError, match="0 lines"):
        echoed_value(LOG, "cin_track")


def test_missing_figure_fails():
    with pytest.raises(MeasureError, match="0 lines"):
        echoed_value(LOG, "supply_hold_ma")


def test_repeated_figure_fails():
    with pytest.raises(MeasureError, match="2 lines"):
        echoed_value(LOG + "cin_track_ff = 11.0\n", "cin_track_ff")


def test_garbled_figures_fail():
    with pytest.raises(MeasureError, match="not a number"):
        echoed_value("gain_lf = 1.8o\n", "gain_lf")
    with pytest.raises(MeasureError, match="not finite"):
        echoed_value("gain_lf = nan\n", "gain_lf")


def test_name_with_regex_characters_is_literal():
    with pytest.raises(MeasureError):
        echoed_value("gainXlf = 2\n", "gain.lf")
