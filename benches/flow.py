# ----------------------------------------------------------------------------
# flow.py : controller through the stock ORFS flow, corner slack
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.flow import corner_slacks, route_figure

CONFIG  = ROOT / "flow/orfs/config.mk"
SDC     = ROOT / "flow/orfs/constraint.sdc"
TIMING  = ROOT / "benches/flow_timing.tcl"
THREADS = 2

PLATFORM = "ihp-sg13g2"
DESIGN   = "control"
VARIANT  = "base"

CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


def fail(message):
    sys.exit(f"flow: {message}")


def setting(name):
    value = os.environ.get(name, "")
    if not value:
        fail(f"{name} is not set")
    return value


def run(argv, log, cwd, env):
    with open(log, "w") as stream:
        try:
            done = subprocess.run([str(part) for part in argv], cwd=cwd, env=env, stdin=subprocess.DEVNULL,
                                  stdout=stream, stderr=subprocess.STDOUT)
        except OSError as error:
            fail(f"{argv[0]} can't start: {error}")
    if done.returncode:
        fail(f"{Path(argv[0]).name} exited with {done.returncode}, see {log}")


def read(path):
    try:
        return path.read_text(errors="replace")
    except OSError:
        fail(f"{path} can't be read")


folder    = Path(setting("SIGNOFF_DIR")).resolve()
flow_home = Path(setting("FLOW_HOME"))
liberty   = Path(setting("PDK_ROOT")) / PLATFORM / "libs.ref/sg13g2_stdcell/lib"

# ----------------------------------------------------------------------------
# Stock flow
# ----------------------------------------------------------------------------

# A left-over work folder would let make skip steps, so every run starts empty.
work = folder / "orfs"
shutil.rmtree(work, ignore_errors=True)
(work / "home").mkdir(parents=True)

# Yosys keeps a history file in HOME, which is moved into the work folder.
flow_env = os.environ | {"HOME": str(work / "home")}
run(["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"FLOW_VARIANT={VARIANT}",
     f"NUM_CORES={THREADS}", "finish"], folder / "orfs.log", folder, flow_env)

step    = Path(PLATFORM, DESIGN, VARIANT)
results = work / "results" / step
logs    = work / "logs" / step
reports = work / "reports" / step

# ----------------------------------------------------------------------------
# Detailed route
# ----------------------------------------------------------------------------

try:
    violations = route_figure(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))
except ValueError as error:
    fail(f"route report: {error}")
print(f"route_violations = {violations}", flush=True)

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

for corner, name in CORNERS.items():
    session = folder / f"timing_{corner}"
    session.mkdir(exist_ok=True)
    for stale in ("setup.rpt", "hold.rpt"):
        (session / stale).unlink(missing_ok=True)

    timing_env = os.environ | {
        "FLOW_LIB":     str(liberty / name),
        "FLOW_ODB":     str(results / "6_final.odb"),
        "FLOW_SPEF":    str(results / "6_final.spef"),
        "FLOW_SDC":     str(SDC),
        "FLOW_REPORTS": str(session),
    }
    run(["openroad", "-no_init", "-no_splash", "-threads", THREADS, "-exit", TIMING],
        session / "openroad.log", session, timing_env)

    try:
        setup, hold = corner_slacks(read(session / "openroad.log"), read(session / "setup.rpt"),
                                    read(session / "hold.rpt"))
    except ValueError as error:
        fail(f"{corner} corner: {error}")
    print(f"setup_slack_{corner}_ns = {setup:.4f}", flush=True)
    print(f"hold_slack_{corner}_ns = {hold:.4f}", flush=True)
