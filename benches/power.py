# ----------------------------------------------------------------------------
# power.py : supply and reference power of the converting modulator
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import ngspice, whole
from measure.codes import read_wrdata
from measure.power import average, pwl_points, source_power
from measure.record import FCLK, reset_release

CONVERT_CLOCKS = 48
GATE_CLOCKS = 32
PERIOD = 1.0 / FCLK
SOURCES = {"vvdda": "vdd", "vvddd": "vddd", "vrefp_src": "vrefp", "vrefn_src": "vrefn",
           "vvcm_src": "vcm"}
CODE = [f"v(xdut.t{bit})" for bit in range(15)]
SAVED = [f"i({name})" for name in SOURCES] + ["v(xdut.int_reset)"] + CODE


def corner_volts(name):
    return float(os.environ[f"SIGNOFF_{name.upper()}"])


def whole_circuit(folder):
    """Average power of every source over CONVERT_CLOCKS after int_reset."""
    lead = 14

    def edit(deck):
        for old, new in [("wrdata dout.txt", f"wrdata power.txt {' '.join(SAVED)}\nwrdata dout.txt"),
                         ("save v(dout3)", f"save {' '.join(SAVED)} v(dout3)")]:
            if deck.count(old) != 1:
                raise ValueError(f"whole.sp has no single '{old}'")
            deck = deck.replace(old, new)
        return deck

    whole.record(folder, "power_whole",
                 {"lead_clocks": lead, "stop_clocks": lead + CONVERT_CLOCKS + 1}, edit)

    time, columns = read_wrdata(folder / "power.txt", SAVED)
    start = np.ceil(reset_release(time, columns[len(SOURCES)], corner_volts("vddd")) / PERIOD) * PERIOD
    stop = start + CONVERT_CLOCKS * PERIOD
    powers = {name: source_power(corner_volts(param), average(time, current, start, stop))
              for (name, param), current in zip(SOURCES.items(), columns)}
    activity = (time, columns[len(SOURCES) + 1:], start)
    return powers, activity


def gate_deck(activity):
    """CONTROL's gate netlist replaying GATE_CLOCKS of recorded comparator codes."""
    time, codes, start = activity
    vddd = corner_volts("vddd")
    lines = [
        "* power : controller gate netlist with recorded activity",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {ROOT}/build/control/control_gates.spice",
        f"vvddd vddd 0 {vddd}",
        f"vclk clk_s 0 pulse(0 {vddd} {PERIOD / 2 - 50e-12:.4e} 100p 100p "
        f"{PERIOD / 2 - 100e-12:.4e} {PERIOD:.4e})",
        "rclk clk_s clk 50",
        f"vrst rst_s 0 pwl(0 0 {1.25 * PERIOD:.4e} 0 {1.25 * PERIOD + 100e-12:.4e} {vddd})",
        "rrst rst_s rst_n 50",
        f"vtrim trim_s 0 {vddd}",
        "rtrim3 trim_s trim3 50",
    ]
    for pin in ["test_en", "test_sel0", "test_sel1", "test_sel2", "test_sel3", "test_sel4",
                "trim0", "trim1", "trim2"]:
        lines.append(f"r{pin} {pin} 0 50")
    # the record is moved by whole clocks, so codes keep their phase to CLK
    shift = start - 2 * PERIOD
    window = (time >= start - PERIOD) & (time <= start + GATE_CLOCKS * PERIOD)
    for bit, code in enumerate(codes):
        t, v = pwl_points(time[window] - shift, np.asarray(code)[window], 0.05 * vddd)
        points = " ".join(f"{a:.5e} {b:.4f}" for a, b in zip([0.0, *t], [v[0], *v]))
        lines += [f"vt{bit} t{bit}_s 0 pwl({points})", f"rt{bit} t{bit}_s t{bit} 50"]
    ports = (["clk", "rst_n", "test_en"] + [f"test_sel{i}" for i in range(5)]
             + [f"trim{i}" for i in range(4)] + [f"t{i}" for i in range(15)]
             + [f"dout{i}" for i in range(4)] + ["loop_open", "int_reset"]
             + [f"trim_sel{i}" for i in range(16)] + [f"mux_sel{i}" for i in range(21)])
    lines.append("xctl " + " ".join(ports) + " vddd 0 control_gates")
    lines += [f"cdout{i} dout{i} 0 0.5p" for i in range(4)]
    stop = (GATE_CLOCKS + 2) * PERIOD
    lines += [
        f".tran 0.5n {stop:.5e}",
        ".control",
        "run",
        f"meas tran current avg i(vvddd) from={2 * PERIOD:.5e} to={stop:.5e}",
        "print current",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    powers, activity = whole_circuit(folder)
    log = ngspice.run(gate_deck(activity), folder, "power_gates")
    current = [line.split("=")[1] for line in log.splitlines() if line.startswith("current =")]
    if len(current) != 1:
        raise SystemExit("the gate-level run printed no supply current")
    powers["control_gates"] = source_power(corner_volts("vddd"), float(current[0]))
    for name, watts in powers.items():
        print(f"{name}_mw = {watts * 1e3:.4f}")
    print(f"total_mw = {sum(powers.values()) * 1e3:.4f}")


if __name__ == "__main__":
    main()
