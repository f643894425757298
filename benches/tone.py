# ----------------------------------------------------------------------------
# tone.py : SNDR of the whole modulator converting a -6 dBFS tone
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import whole
from measure.codes import level
from measure.cpu import transient_cost
from measure.record import FCLK, deck_params, record_codes
from measure.spectrum import sndr_db

BAND_HZ = 1e6

folder = Path(os.environ["SIGNOFF_DIR"])
params = deck_params(whole.WHOLE_DECK)
log = whole.record(folder, "tone", {})

count = int(params["record_clocks"])
codes = record_codes(folder / "dout.txt", count, int(params["settle_clocks"]),
                     float(os.environ["SIGNOFF_VDDD"]))
band_bins = round(BAND_HZ * count / FCLK)
print(f"sndr_db = {sndr_db(level(codes), int(params['vin_bin']), band_bins):.2f}")
print(f"mean_code = {codes.mean():.3f}")

clocks = params["lead_clocks"] + params["settle_clocks"] + params["record_clocks"]
seconds, points = transient_cost(log, clocks)
print(f"cpu_s_per_clock = {seconds:.2f}")
print(f"timepoints_per_clock = {points:.0f}")
