#!/usr/bin/env python3
# ==============================================================================
# study.py  Time step accuracy study with replayed decisions
# ==============================================================================

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from shevra import bench, decimation, fit, rawfile  # noqa: E402
import modulator  # noqa: E402

RECORD = 256
SETTLE = modulator.SETTLE
FILL = modulator.FILL
CYCLES = SETTLE + FILL + RECORD
CONVERGENCE_CYCLES = 64
SHORTEST = 8                       # decimated samples for a spectrum and a fit

# Reference and its own check, then the candidates
REFERENCE = bench.Steps(reltol=1e-4, guard=True)
CONVERGENCE = bench.Steps(reltol=1e-5, guard=True)
CANDIDATES = {"trtol1_reltol3e-3": bench.Steps(),
              "xtrtol7_reltol3e-3_guard": bench.Steps(xtrtol=7, guard=True),
              "trap_trtol1_reltol3e-3_guard": bench.Steps(guard=True, method="trap"),
              "trap_xtrtol7_reltol3e-3_guard": bench.Steps(xtrtol=7, guard=True, method="trap"),
              "trap_trtol1_reltol5e-3_guard": bench.Steps(reltol=5e-3, guard=True, method="trap"),
              "trap_trtol1_reltol1e-2_guard": bench.Steps(reltol=1e-2, guard=True, method="trap"),
              "trap_trtol1_reltol3e-3": bench.Steps(method="trap"),
              "trap_trtol1_reltol1e-2": bench.Steps(reltol=1e-2, method="trap")}

# The recorded run only supplies the decisions, so it takes the fastest setting.
SOURCE = bench.Steps(xtrtol=7, guard=True)

# Bounds: 10 dB under the quantization line, 15 dB under the ripple row,
# last T change within 50 ps
INBAND_MAX_DBC = -66 - 10
RIPPLE_MAX_DBFS = -55 - 15
T_CHANGE_MAX_PS = 50
RIPPLE = 1.1e6
X1_PHASE = 10e-9                   # x1 read 10 ns into each cycle, in phase 1


def replay_library():
    library = ROOT / "build" / "study" / "replay_cosim.so"
    if not library.exists():
        raise bench.BenchError(f"missing {library}: run make study")
    return library


def stimulus(cycles):
    x1, x2 = modulator.STARTS[0]
    return bench.Stimulus(cycles=cycles, amplitude=modulator.AMPLITUDE,
                          frequency=modulator.TONE, start=modulator.start_state(x1, x2))


def thermometer_counts(data, vdd):
    """Ones in T just before each falling edge of phi2d."""
    t = data["time"]
    edges = decimation.crossings(t, data["v(phi2d)"], vdd / 2, rising=False)
    counts = np.zeros(len(edges), dtype=int)
    for name in bench.THERMOMETER:
        counts += (np.interp(edges - 50e-12, t, data[f"v({name})"]) > vdd / 2).astype(int)
    return counts


def x1_samples(data, cycles):
    t = data["time"]
    times = np.arange(cycles) * bench.PERIOD + X1_PHASE
    times = times[times < t[-1]]
    return np.interp(times, t, data["v(xdut.x1p)"] - data["v(xdut.x1n)"])


def last_t_changes(data, cycles, vdd):
    """Time of the last T change within each cycle, NaN where none."""
    t = data["time"]
    changes = [np.concatenate([decimation.crossings(t, data[f"v({name})"], vdd / 2, True),
                               decimation.crossings(t, data[f"v({name})"], vdd / 2, False)])
               for name in bench.THERMOMETER]
    changes = np.concatenate(changes)
    last = np.full(cycles, np.nan)
    for cycle in range(cycles):
        inside = changes[(changes >= cycle * bench.PERIOD) & (changes < (cycle + 1) * bench.PERIOD)]
        if len(inside):
            last[cycle] = inside.max()
    return last


def compare(candidate, reference, cycles, vdd):
    """x1 step difference referred to the input, and T timing difference."""
    count = min(cycles, len(x1_samples(candidate, cycles)), len(x1_samples(reference, cycles)))
    if count < SETTLE + FILL + 16:
        raise bench.BenchError(f"only {count} cycles to compare")
    difference = x1_samples(candidate, count) - x1_samples(reference, count)

    # c1 = 1, so x1's step per cycle is already in input volts
    error = np.diff(difference)[SETTLE - 1:]
    decimated = decimation.sinc3(error)
    if len(decimated) >= SHORTEST:
        spectrum = np.fft.rfft(decimated - np.mean(decimated))
        bins = np.fft.rfftfreq(len(decimated), 1 / (decimation.FS / decimation.OSR))
        spectrum = spectrum / decimation.sinc3_gain(bins)
        inband = np.sum(np.abs(spectrum[1:]) ** 2) * 2 / len(decimated) ** 2
        coefficients, _ = fit.least_squares(decimated, decimation.FS / decimation.OSR, [RIPPLE])
        ripple = np.hypot(coefficients[1], coefficients[2]) / decimation.sinc3_gain(RIPPLE)
        ripple_dbfs = 20 * np.log10(max(ripple, 1e-15) / decimation.FULL_SCALE)
    else:
        # Too few decimated samples for a spectrum: the error is taken as white,
        # so 1/OSR of its power falls in band, and 1.1 MHz is not measured.
        inband = np.mean((error - np.mean(error)) ** 2) / decimation.OSR
        ripple_dbfs = float("nan")
    inband_dbc = 10 * np.log10(max(inband, 1e-30) / (modulator.AMPLITUDE ** 2 / 2))

    # T timing over the same cycles as the x1 step, after the start from .ic
    last_candidate = last_t_changes(candidate, count, vdd)[SETTLE:]
    last_reference = last_t_changes(reference, count, vdd)[SETTLE:]
    both = np.isfinite(last_candidate) & np.isfinite(last_reference)
    one = np.isfinite(last_candidate) != np.isfinite(last_reference)
    shift = np.abs(last_candidate[both] - last_reference[both]) * 1e12
    return {"cycles": count, "inband_dbc": inband_dbc, "ripple_dbfs": ripple_dbfs,
            "x1_max_mv": float(np.max(np.abs(difference))) * 1e3,
            "t_change_max_ps": float(np.max(shift)) if len(shift) else float("nan"),
            "t_change_unmatched": int(np.sum(one))}


def cpu_text(run):
    if np.isnan(run.cpu_s):
        return "CPU not recorded (kept from an earlier run)"
    return f"cpu_s_per_cycle {run.cpu_s / run.cycles:.2f}"


def finished(folder, text, cycles, xtrtol):
    """An earlier run of the same deck text that ended, or None.

    A run that stopped on "timestep too small" is kept with its stop, because
    the same deck stops at the same time again.
    """
    deck, log, raw = folder / "run.sp", folder / "run.log", folder / "run.raw"
    if not (deck.exists() and log.exists() and raw.exists()) or deck.read_text() != text:
        return None
    lines = log.read_text(errors="replace")
    if "Total analysis time" not in lines or not bench.trtol_shown(lines, xtrtol):
        return None
    # ngspice's analysis time is wall time, so a kept run has no CPU figure
    run = bench.Run(folder, float("nan"), cycles, xtrtol)
    run.problems = bench.log_problems(folder, lines)
    stopped = all("timestep too small" in problem.lower() for problem in run.problems)
    if not stopped or (not run.problems and rawfile.read(raw)["time"][-1] < cycles * bench.PERIOD * 0.999):
        return None
    print(f"study: {folder} kept from an earlier run of the same deck")
    return run


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", required=True, choices=["slow_cold", "fast_hot", "typical"])
    args = parser.parse_args()
    env = bench.standalone(ROOT, args.corner)
    vdd = float(env["VDD"])
    delay, slew = bench.bridge_delays(ROOT, env["CORNER"])
    work = ROOT / "build" / "study" / args.corner
    work.mkdir(parents=True, exist_ok=True)
    library = replay_library()

    # recorded decisions: a closed-loop run, kept when its deck is unchanged
    text = bench.deck(env, ROOT, stimulus(CYCLES), delay, slew, steps=SOURCE)
    run = finished(work / "source", text, CYCLES, SOURCE.xtrtol)
    if run is None or run.problems:
        run, = bench.wait([bench.start(work / "source", text, CYCLES, SOURCE.xtrtol)])
    counts = thermometer_counts(rawfile.read(run.folder / "run.raw"), vdd)
    hexes = "\n".join(f"{c:x}" for c in counts) + "\n" + "0\n" * 16

    # replays: reference, its convergence run and the candidates
    plan = {"reference": (REFERENCE, CYCLES), "convergence": (CONVERGENCE, CONVERGENCE_CYCLES)}
    plan.update({name: (settings, CYCLES) for name, settings in CANDIDATES.items()})
    jobs = []
    runs = {}
    for name, (settings, cycles) in plan.items():
        folder = work / name
        text = bench.deck(env, ROOT, stimulus(cycles), delay, slew, cosim=library, steps=settings)
        kept = None
        if (folder / "replay.hex").exists() and (folder / "replay.hex").read_text() == hexes:
            kept = finished(folder, text, cycles, settings.xtrtol)
        if kept:
            runs[name] = kept
            continue
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "replay.hex").write_text(hexes)
        jobs.append(bench.start(folder, text, cycles, settings.xtrtol))

    # a candidate that stops fails on its own; the reference runs on
    runs.update({run.folder.name: run for run in bench.wait(jobs, keep_going=True)})
    for name in ("reference", "convergence"):
        if runs[name].problems:
            raise bench.BenchError("; ".join(runs[name].problems))
    data = {name: rawfile.read(work / name / "run.raw") for name in plan if not runs[name].problems}

    # the replay must follow the recorded run
    live = thermometer_counts(data["reference"], vdd)
    agree = np.mean(live[SETTLE:len(counts)] == counts[SETTLE:len(live)])

    lines = [f"corner {args.corner}, netlist {env['NETLIST']}",
             f"recorded run {cpu_text(run)}",
             f"reference decisions equal to the recorded ones: {100 * agree:.1f}%"]
    ok = True
    results = {"convergence": compare(data["convergence"], data["reference"],
                                      CONVERGENCE_CYCLES, vdd)}
    for name in CANDIDATES:
        if runs[name].problems:
            ok = False
            lines.append(f"{name}: FAIL, the run did not finish: {'; '.join(runs[name].problems)}")
            continue
        results[name] = compare(data[name], data["reference"], CYCLES, vdd)
    for name, result in results.items():
        short = np.isnan(result["ripple_dbfs"])
        passed = (result["inband_dbc"] <= INBAND_MAX_DBC
                  and (short or result["ripple_dbfs"] <= RIPPLE_MAX_DBFS)
                  and result["t_change_max_ps"] <= T_CHANGE_MAX_PS)
        ok &= passed
        band = "in band, white estimate" if short else "in band"
        ripple = "not measured" if short else f"{result['ripple_dbfs']:.1f} dBFS"
        lines.append(f"{name}: {result['cycles']} cycles, {band} {result['inband_dbc']:.1f} dBc "
                     f"(max {INBAND_MAX_DBC}), 1.1 MHz {ripple} "
                     f"(max {RIPPLE_MAX_DBFS}), last T change {result['t_change_max_ps']:.1f} ps "
                     f"(max {T_CHANGE_MAX_PS}), unmatched T cycles {result['t_change_unmatched']}, "
                     f"x1 apart at most {result['x1_max_mv']:.3f} mV, {cpu_text(runs[name])}, "
                     f"{'pass' if passed else 'FAIL'}")
    lines.append(f"reference {cpu_text(runs['reference'])}")
    (work / "summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if not ok:
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, rawfile.RawError, subprocess.SubprocessError, OSError, ValueError) as error:
        print(f"study: {error}", file=sys.stderr)
        sys.exit(1)
