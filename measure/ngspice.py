# ----------------------------------------------------------------------------
# ngspice.py : batch ngspice runs of whole-circuit decks
# ----------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

# hand-written levels above the leaf cells, in the order they are included
LEVELS = ["integrator1", "integrator2", "quantizer", "modulator_core", "control_cosim", "modulator"]


def spiceinit(folder):
    """Write the .spiceinit that loads the kit's compiled device models."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted((KIT / "libs.tech/ngspice/osdi").glob("*.osdi"))]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def level_includes():
    return "\n".join(f".include {ROOT}/spice/{name}.spice" for name in LEVELS)


def run(deck_text, folder, name):
    """Run one deck in batch mode in `folder`; raise on any simulator error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    failed = [line for line in text.splitlines()
              if line.lower().startswith(("error", "fatal")) or "timestep too small" in line
              or "simulation(s) aborted" in line]
    if result.returncode != 0 or failed:
        raise RuntimeError(f"{deck}: ngspice failed (exit {result.returncode}): "
                           + "; ".join(failed[:3]))
    return text


def inline_project_includes(text):
    """Replace each `.include $ROOT/...` line by the file, $ROOT expanded."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/"):
            path = ROOT / words[1][len("$ROOT/"):]
            lines.append(inline_project_includes(path.read_text()))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines) + "\n"


def command_deck(template, values, title):
    """A signoff deck turned into one for a command bench.

    The kit header and cell netlist of the run are included at the top, the
    project's own includes are read in with $ROOT expanded (ngspice does not
    expand it, and the controller's d_cosim model names its .vvp through it),
    and each named plain .param line takes its new value.
    """
    text = inline_project_includes(Path(template).read_text())
    for name, value in values.items():
        text, count = re.subn(rf"^\.param {name}\s*=.*$", f".param {name} = {value}",
                              text, flags=re.M)
        if count != 1:
            raise ValueError(f"{template} has no single .param {name}")
    body = text.split("\n", 1)[1]
    includes = (f".include {os.environ['SIGNOFF_HEADER']}\n"
                f".include {os.environ['SIGNOFF_NETLIST']}\n")
    return f"* {title}\n" + includes + body
