# ----------------------------------------------------------------------------
# plot_dnl.py : quantizer DNL of the model's mismatch samples
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import model
from measure.dnl import threshold_dnl


def thresholds(values):
    """Differential trip points of the 15 comparators, V."""
    return np.array([values[f"tap{2 * j + 1}"] - values[f"tap{29 - 2 * j}"] + values[f"shift{j}"]
                     for j in range(15)])


def dnl(values):
    """DNL of codes 1 to 14 in LSB, against the mean step of the end points."""
    return np.array(threshold_dnl(thresholds(values)))


folder, image = Path(sys.argv[1]), Path(sys.argv[2])
files = sorted(folder.glob("*_sample_*/parameters.txt"))
if not files:
    sys.exit(f"no mismatch samples under {folder}")

plt.figure(figsize=(6, 4))
worst = []
for path in files:
    values = dnl(model.read_parameters(path))
    worst.append(abs(values).max())
    plt.plot(range(1, 15), values, "o-", lw=0.6, ms=2)
    print(f"{path.parent.name}: largest |DNL| {worst[-1]:.3f} LSB")
print(f"dnl_lsb = {max(worst):.3f}")

plt.axhline(0.5, color="grey", ls="--", lw=0.8)
plt.axhline(-0.5, color="grey", ls="--", lw=0.8)
plt.xlabel("code")
plt.ylabel("DNL (LSB)")
corner = files[0].parent.name.split("_sample_")[0]
plt.title(f"Quantizer DNL, model on block runs, {len(files)} mismatch samples at {corner}", fontsize=9)
plt.grid(True, lw=0.3)
plt.tight_layout()
image.parent.mkdir(parents=True, exist_ok=True)
plt.savefig(image, dpi=100)
