# ----------------------------------------------------------------------------
# trim.py : full-scale error and trim code search
# ----------------------------------------------------------------------------

import re

CODES       = 16
MID_CODE    = 8
TOP_CHANNEL = 20
BASE_CHANNEL = 5

READING = re.compile(r"^reading code=(\d+) channel=(\d+) volts=(\S+)\s*$", re.M)


def full_scale(vrefp, vrefn):
    return 30 / 31 * (vrefp - vrefn)


def fs_error_pct(top, bottom, vrefp, vrefn):
    """V(tap 30) - V(tap 0) against the nominal full scale, in percent."""
    return ((top - bottom) / full_scale(vrefp, vrefn) - 1) * 100


def parse_readings(text):
    """ATEST voltages by (code, channel) from the deck's echo lines."""
    readings = {}
    for code, channel, volts in READING.findall(text):
        try:
            readings[int(code), int(channel)] = float(volts)
        except ValueError:
            raise ValueError(f"garbled reading for code {code} channel {channel}: {volts!r}") from None
    missing = [(code, channel) for code in range(CODES) for channel in (TOP_CHANNEL, BASE_CHANNEL)
               if (code, channel) not in readings]
    if missing:
        raise ValueError(f"{len(missing)} readings missing, first code {missing[0][0]} channel {missing[0][1]}")
    return readings


def errors_by_code(readings, vrefp, vrefn):
    return [fs_error_pct(readings[code, TOP_CHANNEL], readings[code, BASE_CHANNEL], vrefp, vrefn)
            for code in range(CODES)]


def best_code(errors):
    """The code of least |error|; a tie goes to the code nearer mid code."""
    return min(range(len(errors)), key=lambda code: (abs(errors[code]), abs(code - MID_CODE)))


def spare_codes(code, codes=CODES):
    return min(code, codes - 1 - code)
