# ==============================================================================
# runlog.py  Values that a deck prints into its run log
# ==============================================================================
import re


def value(log, name):
    """Last 'name = number' line of an ngspice log, as a float."""
    matches = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE)
    if not matches:
        raise ValueError(f"{name} missing from the run log")
    return float(matches[-1])
