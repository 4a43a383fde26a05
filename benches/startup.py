#!/usr/bin/env python3
# ==============================================================================
# startup.py  Start-up of the whole modulator from a supply ramp
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from shevra import bench, decimation, rawfile  # noqa: E402

RAMP = 1e-6
CYCLES = 128                                 # 3.2 us
BAND_V = 0.01                                # settled within 10 mV of the final value
TAIL = 10                                    # final value: mean of the last cycles

# Queued behind the ripple runs, and the last to need a core
NICENESS = 10


def settle_time(t, value, band, tail_start):
    final = np.mean(value[t >= tail_start])
    outside = np.nonzero(np.abs(value - final) > band)[0]
    if not len(outside):
        return t[0]
    if outside[-1] == len(t) - 1:
        raise bench.BenchError("never settled")
    return t[outside[-1] + 1]


def main():
    env = bench.environment()
    delay, slew = bench.bridge_delays(ROOT, env["CORNER"])
    work = Path(env["DIR"])
    vdd = float(env["VDD"])
    stimulus = bench.Stimulus(cycles=CYCLES, amplitude=0.0, frequency=1e5, ramp=RAMP,
                              saves=("xdut.gatep", "vinp", "xdut.phi1d"))
    text = bench.deck(env, ROOT, stimulus, delay, slew, steps=bench.RAMP)
    job = bench.start(work / "startup", text, CYCLES, bench.RAMP.xtrtol, niceness=NICENESS)
    run, = bench.wait([job])
    data = rawfile.read(run.folder / "run.raw")
    t = data["time"]
    tail_start = t[-1] - TAIL * bench.PERIOD
    supplied = 0.9 * RAMP

    # common modes of both integrators, sampled at the end of each phase 1
    phi1d = data["v(xdut.phi1d)"]
    ends = decimation.crossings(t, phi1d, vdd / 2, rising=False) - 0.2e-9
    ends = ends[ends > 0]
    names = {"x1": ("v(xdut.x1p)", "v(xdut.x1n)"), "x2": ("v(xdut.x2p)", "v(xdut.x2n)")}
    times = {}
    for label, (p, n) in names.items():
        cm = (np.interp(ends, t, data[p]) + np.interp(ends, t, data[n])) / 2
        times[label] = settle_time(ends, cm, BAND_V, tail_start)

    # bootstrap: gate above the input in the middle of each phi1d
    rises = decimation.crossings(t, phi1d, vdd / 2, rising=True)
    middles = rises + 5e-9
    middles = middles[middles < t[-1]]
    boost = np.interp(middles, t, data["v(xdut.gatep)"]) - np.interp(middles, t, data["v(vinp)"])
    times["bootstrap"] = settle_time(middles, boost, BAND_V, tail_start)

    # settled before the supplies reach 90% counts as zero
    for label, value in times.items():
        print(f"{label}_settle_us = {max(value - supplied, 0) * 1e6:.3f}")
    print(f"settle_us = {max(max(times.values()) - supplied, 0) * 1e6:.3f}")
    print(f"cpu_s_per_cycle = {run.cpu_s / run.cycles:.3f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # every failure must end the run with an error
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
