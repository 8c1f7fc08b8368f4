# ==============================================================================
# runlog.py  Figures a deck echoes into its run log
# ==============================================================================

import re

from .checks import MeasureError


def echoed_value(log, name):
    """The number of the one line 'name = value' in an ngspice run log."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", log, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"run.log holds {len(found)} lines for {name}, one expected")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"{name} is not a number: {found[0]!r}") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise MeasureError(f"{name} is not finite: {found[0]!r}")
    return value
