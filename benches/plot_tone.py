# ----------------------------------------------------------------------------
# plot_tone.py : output spectrum of the transistor tone record
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.codes import level
from measure.plots import spectrum_plot
from measure.record import FCLK, deck_params, record_codes
from measure.spectrum import sndr_db
from measure.whole import WHOLE_DECK

record, image = Path(sys.argv[1]), Path(sys.argv[2])
params = deck_params(WHOLE_DECK)
count = int(params["record_clocks"])
vddd = float(sys.argv[3]) if len(sys.argv) > 3 else 1.2
levels = level(record_codes(record, count, int(params["settle_clocks"]), vddd))
sndr = sndr_db(levels, int(params["vin_bin"]), round(1e6 * count / FCLK))

spectrum_plot(levels, f"-6 dBFS tone, {count} clocks, tt, OTA and CMFB extracted: SNDR {sndr:.1f} dB in 1 MHz",
              image)
print(f"sndr_db = {sndr:.2f}")
