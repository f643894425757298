# ----------------------------------------------------------------------------
# plot_model.py : SNDR against input level and DC transfer, model
# ----------------------------------------------------------------------------

import sys
import tempfile
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import model
from measure.sinc import dc_error_pct

LEVELS_DBFS = [-70, -60, -50, -40, -30, -20, -12, -9, -6, -4, -3, -2]

# The OTA's gain curve is simulated to +-0.40 V differential and held flat
# beyond, so points that drive X2 further are drawn open.
GAIN_CURVE_EDGE_V = 0.40
DC_INPUTS   = np.linspace(-0.9, 0.9, 37)
DC_AVERAGE  = 64

parameters, folder_out = Path(sys.argv[1]), Path(sys.argv[2])
values = model.read_parameters(parameters)
folder_out.mkdir(parents=True, exist_ok=True)

# ----------------------------------------------------------------------------
# SNDR against level
# ----------------------------------------------------------------------------

sndr, inside = [], []
with tempfile.TemporaryDirectory() as folder:
    for dbfs in LEVELS_DBFS:
        result = model.tone(folder, values, amplitude=10 ** (dbfs / 20))
        sndr.append(result["sndr_db"])
        inside.append(result["x2_peak"] <= GAIN_CURVE_EDGE_V)
        print(f"level {dbfs:4d} dBFS: SNDR {result['sndr_db']:.2f} dB, "
              f"X2 peak {result['x2_peak']:.3f} V")

levels, sndr, inside = np.array(LEVELS_DBFS), np.array(sndr), np.array(inside)
plt.figure(figsize=(6, 4))
plt.plot(levels, sndr, "-", lw=1, color="C0")
plt.plot(levels[inside], sndr[inside], "o", color="C0", label="X2 within the gain curve")
plt.plot(levels[~inside], sndr[~inside], "o", mfc="none", color="C0",
         label="X2 beyond +-0.40 V, gain held flat")
plt.legend(fontsize=8)
plt.axhline(60, color="grey", ls="--", lw=0.8)
plt.xlabel("input level (dBFS)")
plt.ylabel("SNDR in 1 MHz (dB)")
plt.title(f"SNDR against level, model with the blocks of {parameters.name}", fontsize=9)
plt.grid(True, lw=0.3)
plt.tight_layout()
plt.savefig(folder_out / "sndr_level.png", dpi=100)
plt.close()

# ----------------------------------------------------------------------------
# DC transfer
# ----------------------------------------------------------------------------

errors, inside = [], []
with tempfile.TemporaryDirectory() as folder:
    for index, value in enumerate(DC_INPUTS):
        stimulus = {"vin_dc": value, "vin_amp": 0, "vin_phase": 0, "vin_bin": 1,
                    "record_clocks": DC_AVERAGE, "clocks": DC_AVERAGE + model.SETTLE_CLOCKS + 12}
        reset, codes, _, x2 = model.run(folder, values, stimulus, f"dc{index}", seed=index + 1)
        codes = model.codes_after_release(reset, codes, DC_AVERAGE, model.SETTLE_CLOCKS)
        errors.append(dc_error_pct(codes, value))
        inside.append(abs(x2).max() <= GAIN_CURVE_EDGE_V)
        print(f"dc {value:+.3f} FS: error {errors[-1]:+.4f} % FS, X2 peak {abs(x2).max():.3f} V")

errors, inside = np.array(errors), np.array(inside)
plt.figure(figsize=(6, 4))
plt.plot(DC_INPUTS, errors, "-", lw=1, color="C0")
plt.plot(DC_INPUTS[inside], errors[inside], "o", ms=3, color="C0")
plt.plot(DC_INPUTS[~inside], errors[~inside], "o", ms=3, mfc="none", color="C0")
plt.axhline(0.5, color="grey", ls="--", lw=0.8)
plt.axhline(-0.5, color="grey", ls="--", lw=0.8)
plt.xlabel("DC input (FS)")
plt.ylabel("sinc-squared mean minus input (% FS)")
plt.title(f"DC transfer error, 64 clocks, model with the blocks of {parameters.name}", fontsize=9)
plt.grid(True, lw=0.3)
plt.tight_layout()
plt.savefig(folder_out / "dc_transfer.png", dpi=100)
plt.close()
