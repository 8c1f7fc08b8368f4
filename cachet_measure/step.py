# ==============================================================================
# step.py  Settling error of a held step
# ==============================================================================

from .checks import MeasureError, as_scalar

MIN_STEP = 1e-3


def settling_error_pct(held_after, held_final, held_before):
    """Error of the first held value after a step, in percent of the step."""
    held_after = as_scalar("held_after", held_after)
    held_final = as_scalar("held_final", held_final)
    held_before = as_scalar("held_before", held_before)

    step = held_final - held_before
    if abs(step) < MIN_STEP:
        raise MeasureError(f"step of {step * 1e3:.4g} mV is below the 1 mV needed")
    return 100.0 * abs(held_after - held_final) / abs(step)
