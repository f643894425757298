# ----------------------------------------------------------------------------
# cpu.py : simulation cost per clock from an ngspice log
# ----------------------------------------------------------------------------

import re


def transient_cost(log_text, clocks):
    """Seconds of transient analysis and accepted timepoints per clock."""
    seconds = re.search(r"^Transient analysis time = ([0-9.eE+-]+)", log_text, re.M)
    points = re.search(r"^Transient timepoints = (\d+)", log_text, re.M)
    if not seconds or not points:
        raise ValueError("the log has no transient usage report")
    if clocks <= 0:
        raise ValueError("no clocks")
    return float(seconds.group(1)) / clocks, int(points.group(1)) / clocks
