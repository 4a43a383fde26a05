#!/usr/bin/env python3
# ==============================================================================
# ripple.py  Analog-supply ripple spur of the whole modulator
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from shevra import bench, decimation, fit  # noqa: E402

# 256 converting cycles after settling and the sinc3 fill. The tone sits on
# 2 whole cycles of the record, away from the ripple bin.
RECORD = 256
SETTLE = 8
FILL = 46 - 16
CYCLES = SETTLE + FILL + RECORD
TONE = 2 / RECORD * decimation.FS            # 0.3125 MHz
AMPLITUDE = decimation.FULL_SCALE * 10 ** (-20 / 20)
RIPPLE_VPP = 10e-3
RIPPLE = 1.1e6


def main():
    env = bench.environment()
    delay, slew = bench.bridge_delays(ROOT, env["CORNER"])
    work = Path(env["DIR"])
    stimulus = bench.Stimulus(cycles=CYCLES, amplitude=AMPLITUDE, frequency=TONE,
                              ripple_vpp=RIPPLE_VPP, ripple_frequency=RIPPLE)
    job = bench.start(work / "ripple", bench.deck(env, ROOT, stimulus, delay, slew), CYCLES)
    run, = bench.wait([job])
    record = bench.analyse(run, float(env["VDD"]), SETTLE)
    samples = decimation.sinc3(decimation.level(record.codes))[:RECORD // 16]
    if len(samples) < RECORD // 16:
        raise bench.BenchError(f"only {len(samples)} decimated samples")
    print(f"spur_dbfs = {fit.ripple_dbfs(samples, TONE, RIPPLE):.2f}")
    print(f"cpu_s_per_cycle = {run.cpu_s / run.cycles:.3f}")
    np.savetxt(work / "codes.txt", record.codes, fmt="%d")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # every failure must end the run with an error
        print(f"ripple: {error}", file=sys.stderr)
        sys.exit(1)
