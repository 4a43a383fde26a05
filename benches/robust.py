#!/usr/bin/env python3
# ==============================================================================
# robust.py  Robustness run of whole-modulator segments
# ==============================================================================

import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from shevra import bench, decimation, fit  # noqa: E402
import modulator  # noqa: E402

# Four start states a corner: the two of the sign-off record, whose first
# deck stopped at fast_hot segment 0 (600 ns) and slow_cold segment 1
# (1.525 us), and two more.
STARTS = modulator.STARTS + ((-0.12, 0.06), (0.03, 0.15))
CORNERS = ("typical", "slow_cold", "fast_hot")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--xtrtol", type=int, default=bench.SIGNOFF.xtrtol,
                        help="run a candidate setting of the accuracy study")
    parser.add_argument("--guard", action=argparse.BooleanOptionalAction, default=bench.SIGNOFF.guard)
    parser.add_argument("--method", choices=["gear", "trap"], default=bench.SIGNOFF.method)
    parser.add_argument("--corner", action="append", choices=CORNERS,
                        help="run only this corner (repeatable); default all three")
    parser.add_argument("--start", action="append", type=int, choices=range(len(STARTS)),
                        help="run only this start state (repeatable); default all four")
    args = parser.parse_args()
    steps = bench.Steps(xtrtol=args.xtrtol, guard=args.guard, method=args.method)
    work = ROOT / "build" / "robust"
    plan = []
    for corner in args.corner or CORNERS:
        env = bench.standalone(ROOT, corner)
        delay, slew = bench.bridge_delays(ROOT, corner)
        for index, (x1, x2) in enumerate(STARTS):
            if args.start and index not in args.start:
                continue
            stimulus = bench.Stimulus(cycles=modulator.CYCLES, amplitude=modulator.AMPLITUDE,
                                      frequency=modulator.TONE,
                                      start=modulator.start_state(x1, x2))
            plan.append((corner, index, env, bench.deck(env, ROOT, stimulus, delay, slew, steps=steps)))

    # a bounded number of segments at once, each its own folder
    results = []
    waiting = list(plan)
    running = {}
    wall = time.time()
    while waiting or running:
        while waiting and len(running) < args.jobs:
            corner, index, env, text = waiting.pop(0)
            process, run = bench.start(work / f"{corner}_segment{index}", text, modulator.CYCLES,
                                       steps.xtrtol)
            running[process.pid] = (process, run, corner, index, env)
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        process, run, corner, index, env = running.pop(pid)
        run.cpu_s = usage.ru_utime + usage.ru_stime
        process.returncode = os.waitstatus_to_exitcode(status)
        problems = bench.run_problems(run, process.returncode)
        line = f"{corner} segment{index}: "
        if problems:
            line += "STOPPED " + problems[0]
            results.append((False, run.cpu_s, run.cycles, line))
        else:
            record = bench.analyse(run, float(env["VDD"]), modulator.SETTLE)
            samples = decimation.sinc3(decimation.level(record.codes))[:modulator.RECORD // 16]
            residual = fit.residual_dbc(samples, modulator.TONE)
            line += (f"finished, residual {residual:.2f} dBc, late decisions {record.late_decisions}, "
                     f"late unit changes {record.late_units}, cpu_s_per_cycle {run.cpu_s / run.cycles:.2f}")
            results.append((True, run.cpu_s, run.cycles, line))
        print(line, flush=True)

    stops = sum(1 for ok, *_ in results if not ok)
    cpu = sum(r[1] for r in results) / sum(r[2] for r in results)
    summary = [f"segments {len(results)} of {modulator.CYCLES} cycles, stops {stops}",
               f"cpu_s_per_cycle {cpu:.2f}, wall {(time.time() - wall) / 60:.0f} min, {args.jobs} at once",
               f"{steps}"]
    lines = sorted(r[3] for r in results) + summary
    (work / "summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(summary))
    if stops:
        sys.exit(1)


if __name__ == "__main__":
    main()
