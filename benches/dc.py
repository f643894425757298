# ----------------------------------------------------------------------------
# dc.py : mean-code error of the whole modulator at a DC input
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import whole
from measure.record import record_codes
from measure.sinc import dc_error_pct

INPUTS = {"neg": -0.5, "zero": 0.0, "pos": 0.5}
SETTLE_CLOCKS = 16
AVERAGE_CLOCKS = 64


def main():
    name = sys.argv[1]
    folder = Path(os.environ["SIGNOFF_DIR"])
    values = {"vin_dc": INPUTS[name], "vin_amp": 0, "record_clocks": AVERAGE_CLOCKS,
              "settle_clocks": SETTLE_CLOCKS}
    whole.record(folder, f"dc_{name}", values)
    codes = record_codes(folder / "dout.txt", AVERAGE_CLOCKS, SETTLE_CLOCKS,
                         float(os.environ["SIGNOFF_VDDD"]))
    print(f"mean_code = {codes.mean():.4f}")
    print(f"error_pct = {dc_error_pct(codes, INPUTS[name]):.4f}")


if __name__ == "__main__":
    main()
