# ----------------------------------------------------------------------------
# whole.py : whole-circuit runs with the thermal noise estimate
# ----------------------------------------------------------------------------

import re

from measure import ngspice

NOISE_DECK = ngspice.ROOT / "benches/noise.sp"
WHOLE_DECK = ngspice.ROOT / "benches/whole.sp"


def figure(log_text, name):
    """The one value printed as `name = number` in a log."""
    values = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", log_text, re.M)
    if len(values) != 1:
        raise ValueError(f"expected one printed {name}, found {len(values)}")
    return float(values[0])


def noise_rms(folder):
    """Input-referred differential noise per sample, in volts.

    The controller's Icarus simulation can't be run twice in one ngspice
    session, so the .noise run is a session of its own, ahead of the record.
    """
    log = ngspice.run(ngspice.command_deck(NOISE_DECK, {}, "noise of integrator 1"),
                      folder, "noise")
    value = figure(log, "noise_uv")
    if not 1.0 < value < 1e4:
        raise ValueError(f"noise estimate of {value} uV is not plausible")
    print("noise estimate from .noise of integrator 1, not a transient noise run")
    print(f"noise_uv = {value:.2f}")
    return value * 1e-6


def record(folder, name, values, edit=None):
    """Run the whole-circuit deck with the noise estimate; returns the log."""
    values = dict(values, noise_rms=f"{noise_rms(folder):.6e}")
    deck = ngspice.command_deck(WHOLE_DECK, values, f"{name} : whole modulator")
    if edit:
        deck = edit(deck)
    return ngspice.run(deck, folder, name)
