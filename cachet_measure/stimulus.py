# ==============================================================================
# stimulus.py  Applied pin stimulus against the intended one
# ==============================================================================

from .checks import MeasureError, as_scalar

TOLERANCE_PCT = 1.0


def applied_error_pct(applied, intended):
    """Deviation of the applied stimulus from the intended one, in percent.

    Both are signed, so a drive of the wrong sign shows as an error above 100 %.
    """
    applied = as_scalar("applied", applied)
    intended = as_scalar("intended", intended)
    if intended == 0:
        raise MeasureError("the intended stimulus is zero, so no relative error exists")
    return 100.0 * abs(applied - intended) / abs(intended)


def check_applied(name, applied, intended, tolerance_pct=TOLERANCE_PCT):
    """Error in percent; raises MeasureError when the pins are off by more than the tolerance."""
    tolerance_pct = as_scalar("tolerance_pct", tolerance_pct)
    if tolerance_pct <= 0:
        raise MeasureError(f"tolerance_pct must be positive, got {tolerance_pct}")
    error = applied_error_pct(applied, intended)
    if error > tolerance_pct:
        raise MeasureError(
            f"{name} at the pins is {applied:.6g} V against the intended {intended:.6g} V "
            f"({error:.3g} % off, {tolerance_pct:g} % allowed)"
        )
    return error
