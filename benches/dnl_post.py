# ----------------------------------------------------------------------------
# dnl_post.py : worst DNL from the quantizer code histogram
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.dnl import histogram, read_table, thermometer_codes, worst_dnl

PERIOD   = 31.25e-9
SETTLING = 16
RECORD   = 256

names, rows = read_table(Path(os.environ["SIGNOFF_DIR"]) / "dnl_codes.txt")

# the first conversion of the ramp is read at clock 17
codes = thermometer_codes(names, rows, after=(SETTLING + 0.5) * PERIOD)
if len(codes) != RECORD:
    sys.exit(f"dnl_post: {len(codes)} conversions, expected {RECORD}")

counts = histogram(codes)
print("histogram: " + " ".join(map(str, counts)))
print(f"dnl_lsb = {worst_dnl(counts):.4f}")
