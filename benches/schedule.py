#!/usr/bin/env python3
# ==============================================================================
# schedule.py  Wall time of the sign-off run's long benches
# ==============================================================================
#
# A fluid model: eight cores shared by CPU weight among the running ngspice
# processes (Linux CFS, no process above one core), and eight bench slots
# filled in the order of signoff/shevra.toml. It predicts wall time from the
# CPU per cycle and the niceness of each bench; it measures nothing.

import argparse

CORES = 8
SLOTS = 8
STEP_S = 5.0

# CFS weight of each niceness
WEIGHT = {0: 1024, 1: 820, 2: 655, 3: 526, 4: 423, 5: 335, 6: 272, 7: 215,
          8: 172, 9: 137, 10: 110, 15: 36, 19: 15}

# Jobs of the shevra configuration: (bench, runs a job, cycles a run, cost scale)
BENCHES = (("modulator", 3, 2, 550, 1.0),
           ("ripple", 6, 1, 294, 1.0),
           ("startup", 3, 1, 128, 1.17))          # gear during the supply ramp


def shares(weights):
    """CPU share of each process, none above one core."""
    result = [0.0] * len(weights)
    left = list(range(len(weights)))
    cores = float(CORES)
    while left:
        total = sum(weights[i] for i in left)
        full = [i for i in left if cores * weights[i] / total >= 1]
        if not full:
            for i in left:
                result[i] = cores * weights[i] / total
            break
        for i in full:
            result[i] = 1.0
            cores -= 1
            left.remove(i)
    return result


def simulate(cpu_s_per_cycle, niceness):
    queue = []
    for name, count, runs, cycles, scale in BENCHES:
        for _ in range(count):
            queue.append([name, [cycles * cpu_s_per_cycle * scale] * runs])
    active = []
    ends = {}
    time = 0.0
    while queue or active:
        while queue and len(active) < SLOTS:
            active.append(queue.pop(0))
        processes = [(job, i) for job in active for i, left in enumerate(job[1]) if left > 0]
        weights = [WEIGHT[niceness[job[0]]] for job, _ in processes]
        for (job, i), share in zip(processes, shares(weights)):
            job[1][i] -= share * STEP_S
        time += STEP_S
        for job in [job for job in active if all(left <= 0 for left in job[1])]:
            active.remove(job)
            ends[job[0]] = time / 60
    return ends


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cpu", type=float, nargs="+", default=[7.0, 7.7, 9.0],
                        help="CPU seconds per cycle of the trapezoidal runs")
    parser.add_argument("--modulator", type=int, default=5)
    parser.add_argument("--ripple", type=int, default=0)
    parser.add_argument("--startup", type=int, default=10)
    args = parser.parse_args()
    niceness = {"modulator": args.modulator, "ripple": args.ripple, "startup": args.startup}
    print(f"{'cpu_s':>6} {'modulator':>10} {'ripple':>8} {'startup':>8}  minutes from the start")
    for cost in args.cpu:
        ends = simulate(cost, niceness)
        print(f"{cost:6.2f} {ends['modulator']:10.1f} {ends['ripple']:8.1f} {ends['startup']:8.1f}")


if __name__ == "__main__":
    main()
