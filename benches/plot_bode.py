# ----------------------------------------------------------------------------
# plot_bode.py : open-loop gain and phase of the OTA
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.dnl import read_table
from measure.settling import column

record, image, title = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
names, rows = read_table(record)
hertz = column(names, rows, "hertz")
gain = column(names, rows, "mag")
phase = column(names, rows, "phase")

figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
top.semilogx(hertz, gain, lw=1)
top.axhline(0, color="grey", lw=0.6)
top.set_ylabel("gain (dB)")
top.set_title(title, fontsize=9)
top.grid(True, which="both", lw=0.3)
bottom.semilogx(hertz, phase, lw=1)
bottom.axhline(-180, color="grey", lw=0.6)
bottom.set_ylabel("phase (deg)")
bottom.set_xlabel("frequency (Hz)")
bottom.grid(True, which="both", lw=0.3)
figure.tight_layout()
image.parent.mkdir(parents=True, exist_ok=True)
figure.savefig(image, dpi=100)
