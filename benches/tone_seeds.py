# ----------------------------------------------------------------------------
# tone_seeds.py : the transistor tone record at tt over 8 noise seeds, outside CI
# ----------------------------------------------------------------------------

# make tone-seeds. Each seed is one run of the tone bench at tt
# (`signoff sim ... tone --corner tt`, TONE_SEED set), all in parallel; each
# takes about 40 minutes of a core. The model then replays each record's own
# unit noise sequence, with the block parameters committed for tt
# (model/parameters_tt.txt), the deck's noise estimate for integrator 1 and no
# noise of its own for integrator 2, as the transistor record injects none
# there. Prints one row a seed and the mean and spread of each column.
# `python3 benches/tone_seeds.py --analyse` reads the records of the last run.

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import model
from measure.codes import level, read_wrdata
from measure.record import FCLK, deck_params, per_clock
from measure.spectrum import sndr_db
from measure.whole import WHOLE_DECK, figure

SEEDS = range(1, 9)
OUT = ROOT / "build" / "tone_seeds"
CONFIG = "signoff/modulator.toml"
BAND_HZ = 1e6


def run_seeds():
    OUT.mkdir(parents=True, exist_ok=True)
    jobs = {}
    for seed in SEEDS:
        log = open(OUT / f"seed{seed}.log", "w")
        jobs[seed] = (subprocess.Popen(
            ["signoff", "sim", CONFIG, "tone", "--corner", "tt", "-j", "1",
             "--out", str(OUT / f"seed{seed}")],
            cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
            env=dict(os.environ, TONE_SEED=str(seed))), log)
    for seed, (job, log) in jobs.items():
        job.wait()
        log.close()
    return {seed: job.returncode for seed, (job, _) in jobs.items()}


def replay(seed, folder, log, params, values):
    """SNDR of the model fed the record's own unit noise sequence; `log` is
    the record's command log, which holds its noise estimate."""
    clocks = int(params["lead_clocks"] + params["settle_clocks"] + params["record_clocks"])
    time, (unit,) = read_wrdata(folder / "noise_unit.txt", ["v(noise_u)"])
    # The model also reads the draw of the edge that ends the record, which
    # the transistor record stops at; it reaches no code of the record.
    noise = list(per_clock(time, unit, clocks)) + [0.0]
    values = dict(values, noise1_uv=figure(log, "noise_uv"), noise2_uv=0.0)
    stimulus = {"vin_dc": 0.0, "vin_amp": params["vin_amp"], "vin_phase": params["vin_phase"],
                "vin_bin": int(params["vin_bin"]), "record_clocks": int(params["record_clocks"]),
                "clocks": clocks}
    reset, codes, _, _ = model.run(OUT / f"model{seed}", values, stimulus, "tone", noise=noise,
                                   seed=seed)
    codes = model.codes_after_release(reset, codes, int(params["record_clocks"]),
                                      int(params["settle_clocks"]))
    count = int(params["record_clocks"])
    return sndr_db(level(codes), int(params["vin_bin"]), round(BAND_HZ * count / FCLK))


def main():
    # --analyse reads the records of an earlier run in place of running them
    codes = {seed: None for seed in SEEDS} if "--analyse" in sys.argv[1:] else run_seeds()
    params = deck_params(WHOLE_DECK)
    values = model.read_parameters(ROOT / "model" / "parameters_tt.txt")
    rows, failed = [], []
    for seed in SEEDS:
        folder = OUT / f"seed{seed}" / "spec" / "tone" / "tt"
        try:
            # signoff sim also exits with 1 when the record misses the tone
            # row, so only a record without its figure is a failure
            log = (folder / "command.log").read_text()
            transistor = figure(log, "sndr_db")
            cost = figure(log, "cpu_s_per_clock")
            replayed = replay(seed, folder, log, params, values)
        except (OSError, ValueError, RuntimeError) as error:
            failed.append(seed)
            print(f"seed {seed}: failed: {error}")
            continue
        rows.append((seed, transistor, replayed, transistor - replayed, cost))
        if codes[seed]:
            print(f"seed {seed}: signoff sim exited with {codes[seed]} (the row's verdict)")
        print(f"seed {seed}: transistors {transistor:.2f} dB, model with the same noise "
              f"{replayed:.2f} dB, gap {transistor - replayed:+.2f} dB, {cost:.2f} s CPU a clock")
    if len(rows) >= 2:
        table = np.array([row[1:4] for row in rows])
        mean, spread = table.mean(axis=0), table.std(axis=0, ddof=1)
        print(f"transistors: mean {mean[0]:.2f} dB, standard deviation {spread[0]:.2f} dB, "
              f"{len(rows)} seeds")
        print(f"model with the same noise: mean {mean[1]:.2f} dB, standard deviation {spread[1]:.2f} dB")
        print(f"gap: mean {mean[2]:+.2f} dB, standard deviation {spread[2]:.2f} dB")
    if failed:
        sys.exit(f"tone seeds failed: {failed}")


if __name__ == "__main__":
    main()
