# ----------------------------------------------------------------------------
# logic.py : controller bench and reset test in Icarus
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import logic
from measure.model import ideal_parameters, write_parameters

SOURCES = [ROOT / "model" / name for name in
           ("integrator.sv", "quantizer.sv", "dac.sv", "modulator_model.sv")]
SOURCES.append(ROOT / "rtl" / "control.sv")

BENCHES = [("logic_bench", logic.failures, "failures"),
           ("logic_reset", logic.unknown_outputs, "unknown_outputs")]


def run(folder, top, parameters, seed):
    binary = folder / f"{top}.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-s", top,
                            "-o", str(binary)] + [str(path) for path in SOURCES]
                           + [str(ROOT / "benches" / f"{top}.sv")],
                           capture_output=True, text=True)
    (folder / f"{top}_build.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        sys.exit(f"logic: {top} did not compile, see {folder / f'{top}_build.log'}")

    done = subprocess.run(["vvp", "-n", str(binary), f"+params={parameters}", f"+seed={seed}"],
                          cwd=folder, capture_output=True, text=True)
    log = folder / f"{top}.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        sys.exit(f"logic: {top} stopped with code {done.returncode}, see {log}")
    return done.stdout


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    values = ideal_parameters(float(os.environ["SIGNOFF_VREFP"]), float(os.environ["SIGNOFF_VREFN"]),
                              float(os.environ["SIGNOFF_VCM"]))
    parameters = folder / "logic_params.txt"
    write_parameters(parameters, values, "logic : ideal model parameters")
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    figures = []
    for top, parse, name in BENCHES:
        output = run(folder, top, parameters, seed)
        try:
            figures.append((name, parse(output)))
        except ValueError as error:
            sys.exit(f"logic: {top}: {error}, see {folder / f'{top}.log'}")
    for name, value in figures:
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
