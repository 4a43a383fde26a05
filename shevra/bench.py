# ==============================================================================
# bench.py  Whole-modulator decks and their runs
# ==============================================================================

import os
import resource
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import decimation, rawfile

PERIOD = 25e-9
EDGE = 100e-12

@dataclass(frozen=True)
class Steps:
    """Time step settings of a whole-modulator run."""
    xtrtol: object = None
    reltol: float = 3e-3
    guard: bool = False
    method: str = "gear"


# Sign-off settings, from the accuracy study (make study). ngspice forces
# trtol to 1 in a deck with XSPICE devices and the log must say so. The step
# guard keeps the step short ahead of the edges where Newton failed.
SIGNOFF = Steps(guard=True, method="trap")

# The start-up ramp keeps gear without the guard, because the trapezoidal
# method stopped during the ramp (design notes, section 1.5).
RAMP = Steps()
SOLVER = "klu"
PARENTS = ("integrator1", "integrator2", "quantizer", "shevra")
BITS = ("dout2", "dout1", "dout0")
THERMOMETER = tuple(f"t{i}" for i in range(7))
UNITS = tuple(f"pos{i}" for i in range(8)) + tuple(f"neg{i}" for i in range(8))

# Ladder taps of each comparator, t0 first: (refp, refn) of the quantizer
TAPS = (("r3n", "r3p"), ("r2n", "r2p"), ("r1n", "r1p"), ("r0", "r0"),
        ("r1p", "r1n"), ("r2p", "r2n"), ("r3p", "r3n"))
SETTLE_WINDOW = 1e-9              # integrator movement over the end of phase 2

# Step guard. ngspice's OSDI load retries a failed Newton step from the failed
# iterate, so one failure at a fast edge ends the run (design notes 1.7).
# Pulse sources on nodes of their own put breakpoints every 150 ps from the
# CLK fall through the latch, phi2 and phi2r edges, and every 300 ps before
# the CLK rise, which keeps the step short wherever a stop was seen. Pulses,
# unlike a repeated PWL, put no corner on the CLK edge itself.
GUARD_AFTER_FALL = (0.1e-9, 4.15e-9, 0.15e-9)     # first, last corner, spacing
GUARD_BEFORE_RISE = (1.2e-9, 0.3e-9)               # first corner, spacing


# Switched-capacitor nodes have no DC path, so the operating point is solved
# with these nodes held at their settled values and rshunt on the rest.
OPERATING_POINT = {
    "xdut.xint1.ainp": 0.24, "xdut.xint1.ainn": 0.24,
    "xdut.xint2.ainp": 0.24, "xdut.xint2.ainn": 0.24,
    "xdut.x1p": 0.6, "xdut.x1n": 0.6, "xdut.x2p": 0.6, "xdut.x2n": 0.6,
    "xdut.xint1.xota.vcmfb": 0.41, "xdut.xint2.xota.vcmfb": 0.41,
    "xdut.sump": 0.6, "xdut.sumn": 0.6,
}


class BenchError(RuntimeError):
    pass


@dataclass
class Stimulus:
    cycles: int                       # simulated clock cycles
    amplitude: float                  # peak differential volts
    frequency: float
    phase: float = 0.0
    ripple_vpp: float = 0.0
    ripple_frequency: float = 1.1e6
    start: dict = field(default_factory=dict)   # .ic node voltages
    ramp: float = 0.0                 # supply ramp time from zero, seconds
    saves: tuple = ()                 # extra nodes to keep
    duty: float = 0.5                 # CLK high time over the period


CORNERS = {
    "typical":   ("tt", 1.2, 27, "typ"),
    "slow_cold": ("ss", 1.08, -20, "wcs"),
    "fast_hot":  ("ff", 1.32, 85, "bcs"),
}
LEAVES = ("clockgen", "bootstrap", "integrator1_array", "ota1", "integrator2_array",
          "ota2", "summer", "ladder", "comparator")


def environment():
    """Corner settings from signoff."""
    names = ("DIR", "HEADER", "NETLIST", "CORNER", "VDD", "VDDD", "TEMP")
    found = {name: os.environ.get("SIGNOFF_" + name) for name in names}
    missing = [name for name, value in found.items() if not value]
    if missing:
        raise BenchError(f"missing SIGNOFF_{', SIGNOFF_'.join(missing)}")
    return found


def standalone(root, corner, vdd=None, temp=None):
    """The same settings for a run from make, outside signoff."""
    if corner in CORNERS:
        process, nominal, nominal_temp, passive = CORNERS[corner]
    elif corner in ("tt", "ss", "ff"):
        process = corner
        name = {"tt": "typical", "ss": "slow_cold", "ff": "fast_hot"}[corner]
        _, nominal, nominal_temp, passive = CORNERS[name]
        corner = name
    else:
        raise BenchError(f"unknown corner {corner}")
    vdd = nominal if vdd is None else vdd
    temp = nominal_temp if temp is None else temp
    folder = Path(root) / "build" / "tran" / f"{corner}_{vdd}V_{temp}C"
    folder.mkdir(parents=True, exist_ok=True)
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    mos = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}[process]
    header = [f"* {corner} at {vdd} V, {temp} C",
              f".lib {models / 'cornerMOSlv.lib'} {mos}",
              f".lib {models / 'cornerRES.lib'} res_{passive}",
              f".lib {models / 'cornerCAP.lib'} cap_{passive}",
              f".temp {temp}", f".param vdd={vdd}", f".param vddd={vdd}"]
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    cells = [(Path(root) / "cells" / f"{leaf}.sp").read_text() for leaf in LEAVES]
    (folder / "cells.spice").write_text("\n".join(cells))
    return {"DIR": str(folder), "HEADER": str(folder / "header.spice"),
            "NETLIST": str(folder / "cells.spice"), "CORNER": corner,
            "VDD": str(vdd), "VDDD": str(vdd), "TEMP": str(temp)}


def bridge_delays(root, corner):
    path = Path(root) / "build" / "cosim" / f"delay_{corner}.txt"
    words = path.read_text().split()
    if len(words) != 2:
        raise BenchError(f"{path}: expected delay and slew")
    return float(words[0]) * 1e-9, float(words[1]) * 1e-9


def spiceinit(folder, xtrtol=SIGNOFF.xtrtol):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    if xtrtol is not None:
        lines.append(f"set xtrtol={xtrtol}")
    for model in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        if not (kit / model).exists():
            raise BenchError(f"missing {kit / model}")
        lines.append(f"osdi {kit / model}")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def step_guard(duty):
    """Breakpoint-only pulse sources, four corners each."""
    first, last, spacing = GUARD_AFTER_FALL
    count = int(round((last - first - 3 * spacing) / (4 * spacing))) + 1
    starts = [(PERIOD * duty + first + 4 * spacing * i, spacing) for i in range(count)]
    lead, spacing = GUARD_BEFORE_RISE
    starts.append((PERIOD - lead, spacing))
    return "\n".join(f"vguard{i} guard{i} 0 pulse(0 1 {start:.4e} {step:.4e} {step:.4e} {step:.4e} {PERIOD:.4e})\n"
                     f"rguard{i} guard{i} 0 1k" for i, (start, step) in enumerate(starts))


def deck(env, root, stimulus, delay, slew, cosim=None, steps=SIGNOFF):
    vdd = float(env["VDD"])
    vddd = float(env["VDDD"])
    stop = stimulus.cycles * PERIOD
    half = stimulus.amplitude / 2
    degrees = np.degrees(stimulus.phase)
    cosim = Path(cosim or Path(root) / "build" / "cosim" / "dwa_cosim.so")
    if not cosim.exists():
        raise BenchError(f"missing {cosim}: run make cosim")
    parents = "\n".join(f".include {Path(root) / 'cells' / (p + '.sp')}" for p in PARENTS)
    supply_a = f"dc {vdd}"
    if stimulus.ripple_vpp:
        supply_a = f"dc {vdd} sin({vdd} {stimulus.ripple_vpp / 2} {stimulus.ripple_frequency})"
    supply_d = f"dc {vddd}"
    reset = PERIOD
    if stimulus.ramp:
        supply_a = f"pwl(0 0 {stimulus.ramp} {vdd})"
        supply_d = f"pwl(0 0 {stimulus.ramp} {vddd})"
        reset = stimulus.ramp + PERIOD
    nodes = dict(OPERATING_POINT)
    nodes.update(stimulus.start)
    start = " ".join(f"v({node})={value}" for node, value in nodes.items())
    ics = f".ic {start}" if start else ""
    guard = f"\n* step guard, breakpoints only\n{step_guard(stimulus.duty)}\n" if steps.guard else ""
    saves = " ".join(
        ["v(clk)", "v(phi2d)", "v(xdut.phi2r)", "v(xdut.phi2)", "v(xdut.phi2v)", "v(xdut.latch)",
         "v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)",
         "v(xdut.sump)", "v(xdut.sumn)", "i(vvdda)", "i(vvddd)", "i(vrefp)", "i(vrefn)", "i(vvcm)"]
        + [f"v(xdut.xquant.{tap})" for tap in ("r3p", "r2p", "r1p", "r0", "r1n", "r2n", "r3n")]
        + [f"v({b})" for b in BITS] + [f"v({t})" for t in THERMOMETER]
        + [f"v({u})" for u in UNITS]
        + [f"v({node})" for node in stimulus.saves])
    return f"""* shevra modulator run
.include {env['HEADER']}
.include {env['NETLIST']}
{parents}

* supplies
vvdda vdda_pin 0 {supply_a}
rvdda vdda_pin vdda 0.2
vvddd vddd_pin 0 {supply_d}
rvddd vddd_pin vddd 0.2
vvssa vssa 0 0
vvssd vssd 0 0

* references, 20 ohm and 50 pF at each pin
vrefp refp_src 0 0.933
rrefp refp_src vrefp 20
crefp vrefp 0 50p
vrefn refn_src 0 0.267
rrefn refn_src vrefn 20
crefn vrefn 0 50p
vvcm vcm_src 0 0.6
rvcm vcm_src vcm 20
cvcm vcm 0 50p

* bias, 10 uA with 1 Mohm source resistance
ibias 0 ibias 10u
rbias ibias 0 1meg

* input, 100 ohm per side
vinp inp_src 0 sin(0.6 {half} {stimulus.frequency} 0 0 {degrees})
rinp inp_src vinp 100
vinn inn_src 0 sin(0.6 {-half} {stimulus.frequency} 0 0 {degrees})
rinn inn_src vinn 100

* clock and reset at VDDD levels
vclk clk 0 pulse(0 {vddd} 0 {EDGE} {EDGE} {PERIOD * stimulus.duty - EDGE} {PERIOD})
vrst rst_n 0 pwl(0 0 {reset} 0 {reset + EDGE} {vddd})
{guard}
xdut vinp vinn vrefp vrefn vcm ibias clk phi2d
+ t6 t5 t4 t3 t2 t1 t0
+ pos7 pos6 pos5 pos4 pos3 pos2 pos1 pos0 neg7 neg6 neg5 neg4 neg3 neg2 neg1 neg0
+ vdda vssa vddd vssd shevra

* DWA logic, delays from the standard-cell Liberty of this corner
ain [rst_n phi2d t6 t5 t4 t3 t2 t1 t0] [d_rst d_clk d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] input_bridge
.model input_bridge adc_bridge in_low={0.4 * vddd} in_high={0.6 * vddd} rise_delay=1e-12 fall_delay=1e-12
adwa [d_rst d_clk d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0]
+ [d_o2 d_o1 d_o0 d_n7 d_n6 d_n5 d_n4 d_n3 d_n2 d_n1 d_n0 d_p7 d_p6 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0] dwa_logic
.model dwa_logic d_cosim simulation="{cosim}" delay={delay}
aout [d_o2 d_o1 d_o0 d_n7 d_n6 d_n5 d_n4 d_n3 d_n2 d_n1 d_n0 d_p7 d_p6 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0]
+ [dout2 dout1 dout0 neg7 neg6 neg5 neg4 neg3 neg2 neg1 neg0 pos7 pos6 pos5 pos4 pos3 pos2 pos1 pos0] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vddd} t_rise={slew} t_fall={slew}

{ics}
.options {SOLVER} method={steps.method} reltol={steps.reltol} abstol=1e-10 vntol=1e-4 rshunt=1e12 gmin=1e-10
.tran 10p {stop} 0 {PERIOD / 5}
.save {saves}
.end
"""


@dataclass
class Run:
    folder: Path
    cpu_s: float
    cycles: int
    xtrtol: object = SIGNOFF.xtrtol
    problems: list = field(default_factory=list)


def start(folder, text, cycles, xtrtol=SIGNOFF.xtrtol, niceness=0):
    """Start one ngspice run in its folder; niceness lowers its CPU priority."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder, xtrtol)
    (folder / "run.sp").write_text(text)
    log = open(folder / "run.log", "w")
    process = subprocess.Popen(["ngspice", "-b", "-r", "run.raw", "run.sp"],
                               cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                               preexec_fn=(lambda: os.nice(niceness)) if niceness else None)
    return process, Run(folder, 0.0, cycles, xtrtol)


def trtol_shown(log, xtrtol):
    """The log must name the trtol that the run was set up for."""
    if xtrtol is None:
        return "Reducing trtol to 1 for xspice" in log
    return f"Override trtol to {xtrtol:g} for xspice" in log


def log_problems(folder, log):
    """Error and "timestep too small" lines of an ngspice log."""
    return [f"{folder}: {line.strip()}" for line in log.splitlines()
            if line.lower().startswith("error") or "timestep too small" in line.lower()]


def run_problems(run, returncode):
    """What voids a finished run: log errors and stops, an exit code, a missing trtol."""
    log = (run.folder / "run.log").read_text(errors="replace")
    problems = log_problems(run.folder, log)
    if returncode != 0 and not problems:
        problems = [f"{run.folder}: ngspice exit {returncode}"]
    if not problems and not trtol_shown(log, run.xtrtol):
        problems = [f"{run.folder}: log does not show trtol {run.xtrtol or 1}"]
    return problems


def wait(jobs, keep_going=False):
    """Wait for every process; the first failure stops the others.

    With keep_going the others run on, and each run's failures are left in
    its problems list instead of raised. CPU time is taken from each child's
    rusage.
    """
    waiting = {process.pid: (process, run) for process, run in jobs}
    runs = []
    failed = []
    while waiting:
        pid, status, usage = os.wait4(-1, 0)
        if pid not in waiting:
            continue
        process, run = waiting.pop(pid)
        process.returncode = os.waitstatus_to_exitcode(status)
        run.cpu_s = usage.ru_utime + usage.ru_stime
        runs.append(run)
        if process.returncode < 0 and failed:
            continue
        problems = run_problems(run, process.returncode)
        if problems and keep_going:
            run.problems = problems
        elif problems:
            failed += problems
            # a failed segment voids the record, so the others stop now
            for other, _ in waiting.values():
                other.kill()
    if failed:
        raise BenchError("; ".join(failed))
    runs.sort(key=lambda run: str(run.folder))
    return runs


@dataclass
class Record:
    codes: np.ndarray                 # one code a cycle, captured on falling CLK
    vdda_mw: float
    vddd_mw: float
    reference_ua: dict                # mean current delivered by each reference pin
    late_decisions: int
    late_units: int
    x1_peak_v: float
    x2_peak_v: float
    x1_settle_mv: float
    x2_settle_mv: float
    summer_disagreements: int


def analyse(run, vdd, settle_cycles):
    data = rawfile.read(run.folder / "run.raw")
    t = data["time"]
    vddd = float(np.max(data["v(clk)"]))
    if vddd < 0.5:
        raise BenchError("clock never rose")
    _, codes = decimation.capture(t, data["v(clk)"], [data[f"v({b})"] for b in BITS], vddd)
    settle = settle_cycles * PERIOD

    # power and reference currents over the converting part only
    keep = t >= settle

    def delivered(source):
        current = -data[f"i({source})"][keep]
        return np.trapezoid(current, t[keep]) / (t[keep][-1] - t[keep][0])

    vdda_mw = delivered("vvdda") * vdd * 1e3
    vddd_mw = delivered("vvddd") * vddd * 1e3
    references = {name: delivered(source) * 1e6
                  for name, source in (("vrefp", "vrefp"), ("vrefn", "vrefn"), ("vcm", "vvcm"))}

    # T bits must hold from phi2r rising, POS/NEG from phi2v rising, to the
    # end of phase 2
    late = changes_after(data, "v(xdut.phi2r)", THERMOMETER, vdd, settle)
    late_units = changes_after(data, "v(xdut.phi2v)", UNITS, vdd, settle)

    x1 = data["v(xdut.x1p)"] - data["v(xdut.x1n)"]
    x2 = data["v(xdut.x2p)"] - data["v(xdut.x2n)"]

    # integrator movement over the last ns of each phase 2
    ends = decimation.crossings(t, data["v(xdut.phi2)"], vdd / 2, rising=False)
    ends = ends[(ends > settle) & (ends - SETTLE_WINDOW > t[0])]
    if not len(ends):
        raise BenchError("no phase 2 ends after settling")
    movement = [1e3 * np.max(np.abs(np.interp(ends, t, x) - np.interp(ends - SETTLE_WINDOW, t, x)))
                for x in (x1, x2)]

    return Record(codes[settle_cycles:], vdda_mw, vddd_mw, references, late, late_units,
                  float(np.max(np.abs(x1[keep]))), float(np.max(np.abs(x2[keep]))),
                  movement[0], movement[1], disagreements(data, vdd, settle))


def changes_after(data, phase, names, vdd, settle):
    """Signals among names that change while phase is high, counted per cycle."""
    t = data["time"]
    rises = decimation.crossings(t, data[phase], vdd / 2, rising=True)
    falls = decimation.crossings(t, data[phase], vdd / 2, rising=False)
    count = 0
    for rise in rises[rises > settle]:
        after = falls[falls > rise]
        if not len(after):
            break
        stop = after[0] - 20e-12
        window = (t >= rise) & (t <= stop)
        for name in names:
            signal = data[f"v({name})"]
            levels = np.concatenate([[np.interp(rise, t, signal)], signal[window],
                                     [np.interp(stop, t, signal)]]) > vdd / 2
            if np.any(levels != levels[0]):
                count += 1
    return count


def disagreements(data, vdd, settle):
    """Decisions against the summing node at the latch edge, by over a fifth of a step.

    The thresholds are the ladder taps of each comparator at that edge, and a
    decision is read at the rise of phi2r, after the slowest comparator.
    """
    t = data["time"]
    latches = decimation.crossings(t, data["v(xdut.latch)"], vdd / 2, rising=True)
    latches = latches[latches > settle]
    reads = decimation.crossings(t, data["v(xdut.phi2r)"], vdd / 2, rising=True)
    count = 0
    for edge in latches:
        after = reads[reads > edge]
        if not len(after):
            break
        summer = np.interp(edge, t, data["v(xdut.sump)"]) - np.interp(edge, t, data["v(xdut.sumn)"])
        thresholds = [np.interp(edge, t, data[f"v(xdut.xquant.{p})"])
                      - np.interp(edge, t, data[f"v(xdut.xquant.{n})"]) for p, n in TAPS]
        step = (thresholds[-1] - thresholds[0]) / 6
        for name, threshold in zip(THERMOMETER, thresholds):
            decided = np.interp(after[0], t, data[f"v({name})"]) > vdd / 2
            if decided != (summer > threshold) and abs(summer - threshold) > step / 5:
                count += 1
    return count
