# ----------------------------------------------------------------------------
# settling_post.py : time constants of the DAC path and OTA on p2
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.settling import record_time_constants

PERIOD = 31.25e-9
FIRST  = 3
PHASES = 6

# p2 falls 0.3 ns before p2d and kicks both plates, so the fit stops 1 ns early
MARGIN = 1e-9

# p2 of clock n starts at (n + 1) periods
results = record_time_constants(Path(os.environ["SIGNOFF_DIR"]) / "settling.txt",
                                after=(FIRST + 0.75) * PERIOD, phases=PHASES, margin=MARGIN)

for start, dac, ota in results:
    print(f"p2d at {start * 1e9:7.2f} ns: bottom plates {dac * 1e9:.3f} ns, X1 {ota * 1e9:.3f} ns")
print(f"dac_tau_ns = {max(dac for _, dac, _ in results) * 1e9:.3f}")
print(f"ota_tau_ns = {max(ota for _, _, ota in results) * 1e9:.3f}")
