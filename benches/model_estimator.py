# ----------------------------------------------------------------------------
# model_estimator.py : spread of the SNDR estimate over tone bins and phases
# ----------------------------------------------------------------------------

import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import model

RECORDS = 20
SEED    = 1

# odd bins keep the tone coherent with the 8192-clock record and away from
# the band's lowest and highest bins
rng = np.random.default_rng(SEED)
bins = rng.choice(np.arange(21, 250, 2), RECORDS, replace=False)
phases = rng.uniform(0.0, 360.0, RECORDS)

values = model.read_parameters(Path(sys.argv[1]))
# an optional second argument scales the first integrator's noise, to weigh a
# larger Cs1 (kT/C: noise scale 1/sqrt(Cs1 ratio))
if len(sys.argv) > 2:
    scale = float(sys.argv[2])
    if not 0.0 < scale <= 10.0:
        sys.exit(f"model_estimator: noise scale {scale} outside (0, 10]")
    values["noise1_uv"] *= scale
    print(f"noise1_uv scaled by {scale:.4f} to {values['noise1_uv']:.3f}")
readings = []
with tempfile.TemporaryDirectory() as folder:
    for index, (tone_bin, phase) in enumerate(zip(bins, phases)):
        result = model.tone(folder, values, f"tone{index}", seed=index + 1,
                            vin_bin=int(tone_bin), phase=float(phase))
        readings.append(result["sndr_db"])
        print(f"bin {tone_bin:3d} phase {phase:5.1f} deg noise seed {index + 1:2d}: "
              f"{result['sndr_db']:.2f} dB")

print(f"sndr_mean_db = {np.mean(readings):.2f}")
print(f"sndr_sigma_db = {np.std(readings, ddof=1):.2f}")
print(f"sndr_min_db = {min(readings):.2f}")
print(f"sndr_max_db = {max(readings):.2f}")
