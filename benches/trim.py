# ----------------------------------------------------------------------------
# trim.py : full-scale trim search read through the test mux
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.trim import (BASE_CHANNEL, CODES, MID_CODE, TOP_CHANNEL, best_code,
                          errors_by_code, parse_readings, spare_codes)

folder = Path(os.environ["SIGNOFF_DIR"])
vdda   = float(os.environ["SIGNOFF_VDD"])
vddd   = float(os.environ["SIGNOFF_VDDD"])
vrefp  = float(os.environ["SIGNOFF_VREFP"])
vrefn  = float(os.environ["SIGNOFF_VREFN"])
vcm    = float(os.environ["SIGNOFF_VCM"])

taps  = " ".join(f"tap{k}" for k in range(31))
trims = " ".join(f"trim_sel{k}" for k in range(16))
levels = " ".join(f"tap{2 * k}" for k in range(16))
sels  = " ".join(f"sel{k}" for k in range(21))
selbs = " ".join(f"selb{k}" for k in range(21))

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

lines = [
    "full-scale trim search through the test mux",
    f".include {os.environ['SIGNOFF_HEADER']}",
    f".include {os.environ['SIGNOFF_NETLIST']}",
    f"vvdda vdda 0 {vdda}",
    f"vrefp refp_src 0 {vrefp}",
    f"vrefn refn_src 0 {vrefn}",
    f"vvcm  vcm_src  0 {vcm}",
    "rrefp refp_src vrefp 1",
    "rrefn refn_src vrefn 1",
    "rvcm  vcm_src  vcm   1",
    *(f"rint{k} vcm {net} 50" for k, net in enumerate(["x1p", "x1n", "x2p", "x2n"])),
    *(f"vtrim{k} trim_src{k} 0 0" for k in range(16)),
    *(f"rtrim{k} trim_src{k} trim_sel{k} 50" for k in range(16)),
    *(f"vsel{k} sel_src{k} 0 0" for k in range(21)),
    *(f"rsel{k} sel_src{k} sel{k} 50" for k in range(21)),
    *(f"vselb{k} selb_src{k} 0 {vddd}" for k in range(21)),
    *(f"rselb{k} selb_src{k} selb{k} 50" for k in range(21)),
    "* tester probe on the pin",
    "cprobe atest 0 10p",
    f"xladder vrefp vrefn {taps} {trims} 0 ladder",
    f"xmux x1p x1n x2p x2n {levels} {sels} {selbs} atest vdda 0 testmux",
    ".control",
]
for code in range(CODES):
    if code:
        lines.append(f"alter vtrim{code - 1} dc=0")
    lines.append(f"alter vtrim{code} dc={vddd}")
    for channel in (TOP_CHANNEL, BASE_CHANNEL):
        lines += [f"alter vsel{channel} dc={vddd}", f"alter vselb{channel} dc=0", "op",
                  "let volts = v(atest)", f'echo "reading code={code} channel={channel} volts=$&volts"',
                  f"alter vsel{channel} dc=0", f"alter vselb{channel} dc={vddd}"]
lines += [".endc", ".end"]
deck = folder / "trim_search.sp"
deck.write_text("\n".join(lines) + "\n")

# ----------------------------------------------------------------------------
# Run and search
# ----------------------------------------------------------------------------

done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
(folder / "trim_search.log").write_text(done.stdout + done.stderr)
if done.returncode or "error" in done.stdout.lower():
    sys.exit(f"trim: ngspice failed, see {folder / 'trim_search.log'}")

errors = errors_by_code(parse_readings(done.stdout), vrefp, vrefn)
chosen = best_code(errors)
print("errors by code: " + " ".join(f"{value:.3f}" for value in errors))
print(f"trim_code = {chosen}")
print(f"fs_error_pct = {errors[chosen]:.4f}")
print(f"fs_error_untrimmed_pct = {errors[MID_CODE]:.4f}")
print(f"spare_codes = {spare_codes(chosen)}")
