#!/usr/bin/env python3
# ==============================================================================
# modulator.py  Whole modulator on transistors, two segments in parallel
# ==============================================================================

import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from shevra import bench, decimation, fit, netlist  # noqa: E402

# Record: 2 x 512 converting cycles. Each segment first settles, then fills
# the sinc3 window, so 32 whole decimated samples remain per segment.
RECORD = 512
SETTLE = 8
FILL = 46 - 16
CYCLES = SETTLE + FILL + RECORD
TONE = 2 / RECORD * decimation.FS            # 2 cycles in 512, 0.156 MHz
AMPLITUDE = decimation.FULL_SCALE * 10 ** (-1 / 20)

# Set start states of the two segments: x1 and x2 (differential volts)
STARTS = ((0.0, 0.0), (0.08, -0.05))

# The sign-off command runs eight benches at once and queues the rest, so
# the six segments share the cores with the ripple and start-up runs. At
# niceness 5 the segments take about four fifths of a core each while the
# ripple runs hold full cores, and every bench ends close to the total CPU
# over eight cores (benches/schedule.py, design notes 1.8). Priority moves
# wall time only; the CPU time of each run is measured.
NICENESS = 5


def start_state(x1, x2):
    return {"xdut.x1p": 0.6 + x1 / 2, "xdut.x1n": 0.6 - x1 / 2,
            "xdut.x2p": 0.6 + x2 / 2, "xdut.x2n": 0.6 - x2 / 2}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--duty", type=float, default=0.5, help="CLK duty, 0.45 to 0.55")
    args = parser.parse_args()
    if not 0.45 <= args.duty <= 0.55:
        parser.error("--duty must lie within 0.45 to 0.55")
    if args.cycles < CYCLES:
        # A shorter record leaves too few decimated samples for the fit.
        parser.error(f"--cycles must be at least {CYCLES}")

    if args.corner:
        env = bench.standalone(ROOT, args.corner, args.vdd, args.temp)
    else:
        env = bench.environment()
    delay, slew = bench.bridge_delays(ROOT, env["CORNER"])
    work = Path(env["DIR"])

    jobs = []
    for index, (x1, x2) in enumerate(STARTS):
        stimulus = bench.Stimulus(cycles=args.cycles, amplitude=AMPLITUDE,
                                  frequency=TONE, start=start_state(x1, x2), duty=args.duty)
        text = bench.deck(env, ROOT, stimulus, delay, slew)
        jobs.append(bench.start(work / f"segment{index}", text, args.cycles, niceness=NICENESS))
    wall = time.time()
    runs = bench.wait(jobs)
    wall = time.time() - wall

    vdd = float(env["VDD"])
    records = [bench.analyse(run, vdd, SETTLE) for run in runs]
    segments = [decimation.sinc3(decimation.level(r.codes))[:RECORD // 16] for r in records]
    for samples in segments:
        if len(samples) < RECORD // 16:
            raise bench.BenchError(f"only {len(samples)} decimated samples")

    residuals = [fit.residual_dbc(s, TONE) for s in segments]
    offsets = [fit.least_squares(s, decimation.FS / decimation.OSR, [TONE])[0][0] for s in segments]
    pooled = 10 * np.log10(np.mean([10 ** (r / 10) for r in residuals]))

    paths = [env["NETLIST"]] + [ROOT / "cells" / f"{p}.sp" for p in bench.PARENTS]
    devices = netlist.count(paths, "shevra")

    print(f"residual_dbc = {pooled:.2f}")
    for index, value in enumerate(residuals):
        print(f"segment{index}_residual_dbc = {value:.2f}")
    print(f"vdda_mw = {np.mean([r.vdda_mw for r in records]):.4f}")
    print(f"vddd_mw = {np.mean([r.vddd_mw for r in records]):.4f}")
    for name in records[0].reference_ua:
        print(f"{name}_ua = {np.mean([r.reference_ua[name] for r in records]):.2f}")
    print(f"offset_mv = {1e3 * np.mean(offsets):.3f}")
    print(f"devices = {devices}")
    print(f"cpu_s_per_cycle = {sum(r.cpu_s for r in runs) / sum(r.cycles for r in runs):.3f}")
    print(f"wall_s = {wall:.0f}")
    print(f"late_decisions = {sum(r.late_decisions for r in records)}")
    print(f"late_unit_changes = {sum(r.late_units for r in records)}")
    print(f"x1_peak_v = {fit.worst([r.x1_peak_v for r in records], 'max'):.4f}")
    print(f"x2_peak_v = {fit.worst([r.x2_peak_v for r in records], 'max'):.4f}")
    print(f"x1_settle_mv = {fit.worst([r.x1_settle_mv for r in records], 'max'):.3f}")
    print(f"x2_settle_mv = {fit.worst([r.x2_settle_mv for r in records], 'max'):.3f}")
    print(f"summer_disagreements = {sum(r.summer_disagreements for r in records)}")
    np.savetxt(work / "codes.txt", np.column_stack([r.codes[:CYCLES - SETTLE] for r in records]), fmt="%d")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # every failure must end the run with an error
        print(f"modulator: {error}", file=sys.stderr)
        sys.exit(1)
