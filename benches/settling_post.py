# ----------------------------------------------------------------------------
# settling_post.py : time constants of the DAC path and OTA on p2
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.settling import p2_time_constants

results = p2_time_constants(Path(os.environ["SIGNOFF_DIR"]) / "settling.txt")

for start, dac, ota in results:
    print(f"p2d at {start * 1e9:7.2f} ns: bottom plates {dac * 1e9:.3f} ns, X1 {ota * 1e9:.3f} ns")
print(f"dac_tau_ns = {max(dac for _, dac, _ in results) * 1e9:.3f}")
print(f"ota_tau_ns = {max(ota for _, _, ota in results) * 1e9:.3f}")
