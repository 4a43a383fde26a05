#!/usr/bin/env python3
# ==============================================================================
# model.py  Block characterisation and real-number model run
# ==============================================================================

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from shevra import bench, model, rawfile                           # noqa: E402
import switch_thd                                                  # noqa: E402

BOLTZMANN = 1.380649e-23
FREQUENCY = 1e6                     # capacitance measurement, one AC point
RECORD_SEED = 1                     # noise seed of the model run, per sample below

# Feedback factors of the integrating phase, from the loads of the OTA decks
# (Ci, Cs, Cg, wiring and input-pair gate as cap_cmim areas in um2)
BETA_AREAS = {
    "ota1": (8 * 64, 8 * 64 + 2.5 ** 2 + 4.4 ** 2 + 6 ** 2),
    "ota2": (2 * 64, 2 * 64 + 4.4 ** 2 + 3.3 ** 2),
}


class CharacterisationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
OPERATING_POINT_STEPS = ("gmin stepping failed", "source stepping failed")


def simulate(folder, name, title, body, env, transient_start=False):
    """One single-threaded ngspice run; returns its log."""
    path = Path(folder) / name
    path.mkdir(parents=True, exist_ok=True)
    bench.spiceinit(path, None)
    text = "\n".join([title, f".include {env['HEADER']}", f".include {env['NETLIST']}", body, ""])
    (path / "run.sp").write_text(text.replace(".include cells/", f".include {ROOT}/cells/"))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=path, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (path / "run.log").write_text(log)
    problems = bench.log_problems(name, log) + [f"{name}: {line.strip()}" for line in log.splitlines()
                                                if "failed" in line.lower()]
    if transient_start and "Transient op finished successfully" in log:
        problems = [line for line in problems if not any(step in line for step in OPERATING_POINT_STEPS)]
    if result.returncode != 0 or problems:
        raise CharacterisationError(f"{name}: ngspice exit {result.returncode}: {problems[:5]}")
    return log


def figure(log, name, source):
    """The last 'name = number' of a log; a missing or garbled one fails."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE)
    if not found:
        raise CharacterisationError(f"{source}: no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise CharacterisationError(f"{source}: {name} is {found[-1]}") from None
    if not math.isfinite(value):
        raise CharacterisationError(f"{source}: {name} is {value}")
    return value


def deck_body(path):
    """A block deck without its title, analyses and end."""
    lines = Path(path).read_text().splitlines()[1:]
    return "\n".join(lines[:lines.index(".control")])


# ------------------------------------------------------------------------------
# OTAs: DC gain and the phase-2 noise estimate
# ------------------------------------------------------------------------------
OTA_CONTROL = """
.options sparse
.control
op
ac dec 20 1k 20g
let gain = (v(outp) - v(outn))/(v(inp) - v(inn))
let gain_mag = db(gain)
let freq_mhz = real(frequency)/1e6
meas ac gain_db find gain_mag at=1k
meas ac ugf_mhz find freq_mhz when gain_mag=0
let gain_re = real(gain)
let gain_im = imag(gain)
wrdata gain.txt gain_re gain_im
echo gain_db = $&gain_db
echo ugf_mhz = $&ugf_mhz
noise v(outp,outn) vac dec 20 1k 20g
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
"""


def columns(path, count):
    """Frequency and count data columns of a wrdata file."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count or len(data) < 10:
        raise CharacterisationError(f"{path}: {data.shape} columns")
    return data[:, 0], [data[:, 2 * i + 1] for i in range(count)]


def ota(folder, name, env):
    """DC gain, and the OTA noise sampled on the integrator output in phase 2.

    The closed-loop output noise is the input-referred density from .noise
    through A / (1 + beta A) with the open-loop gain of the same deck,
    integrated over frequency. This is an estimate: ngspice has no periodic
    noise analysis.
    """
    log = simulate(folder, name, f"{name} gain and noise for the model",
                   deck_body(ROOT / "benches" / f"{name}.sp") + OTA_CONTROL, env)
    gain_db = figure(log, "gain_db", name)
    frequency, (real, imaginary) = columns(Path(folder) / name / "gain.txt", 2)
    noise_frequency, (density,) = columns(Path(folder) / name / "noise.txt", 1)
    feedback, total = BETA_AREAS[name]
    variance = model.closed_loop_variance(frequency, real + 1j * imaginary, noise_frequency,
                                          density, feedback / total)
    return gain_db, variance


# ------------------------------------------------------------------------------
# Sampling phase noise of both arrays
# ------------------------------------------------------------------------------
SAMPLING = """
vdda  vdda 0 {vdd}
vddd  vddd 0 {vddd}
vssa  vssa 0 0
vssd  vssd 0 0
vrp   vrefps 0 0.933
rrp   vrefps vrefp 20
crp   vrefp 0 50p
vrn   vrefns 0 0.267
rrn   vrefns vrefn 20
crn   vrefn 0 50p
vcm   vcms 0 0.6
rcm   vcms vcm 20
ccm   vcm 0 50p

* input through 100 ohm a side, gates at the bootstrapped level
vvinp vinps 0 dc 0.6 ac 1
rvinp vinps vinp 100
vvinn vinns 0 0.6
rvinn vinns vinn 100
vgate gate 0 {0.6 + vdd}

* phase 1 held: top plates to VCMI, bottom plates on their inputs
vphi1  phi1  0 {vdd}
vphi1d phi1d 0 {vdd}
vphi1db phi1db 0 0
vphi2  phi2  0 0
vphi2b phi2b 0 {vdd}
vphi2v phi2v 0 0
vphi2vb phi2vb 0 {vdd}
vunits units 0 0

* OTA nodes held at their settled levels; they carry no phase-1 charge
va1p a1p 0 0.24
va1n a1n 0 0.24
vo1p o1p 0 0.6
vo1n o1n 0 0.6
va2p a2p 0 0.24
va2n a2n 0 0.24
vo2p o2p 0 0.6
vo2n o2n 0 0.6

xa vinp vinn gate gate a1p a1n o1p o1n o2p o2n vrefp vrefn vrefn vcm
+ units units units units units units units units units units units units units units units units
+ phi1 phi1d phi1db phi2 phi2v phi2vb vdda vssa vddd vssd integrator1_array
xb o1p o1n a2p a2n o2p o2n vrefn vcm phi1 phi1d phi1db phi2 phi2b vdda vssa integrator2_array

* Charge held on the top plates when phi1 falls, as volts across one side's
* capacitors: the mean over the units for the DAC array
bq1 q1 0 v = (v(xa.xu0.bp) + v(xa.xu1.bp) + v(xa.xu2.bp) + v(xa.xu3.bp)
+ + v(xa.xu4.bp) + v(xa.xu5.bp) + v(xa.xu6.bp) + v(xa.xu7.bp)
+ - v(xa.xu0.bn) - v(xa.xu1.bn) - v(xa.xu2.bn) - v(xa.xu3.bn)
+ - v(xa.xu4.bn) - v(xa.xu5.bn) - v(xa.xu6.bn) - v(xa.xu7.bn))/8
+ - v(xa.topp) + v(xa.topn)
bq2 q2 0 v = v(xb.bp) - v(xb.bn) - v(xb.topp) + v(xb.topn)

.options sparse
.control
op
noise v(q1) vvinp dec 10 1k 1t
setplot noise2
let n1 = onoise_total
noise v(q2) vvinp dec 10 1k 1t
setplot noise4
let n2 = onoise_total
echo sampled1_v = $&noise2.n1
echo sampled2_v = $&noise4.n2
.endc
.end
"""


def sampling(folder, env):
    log = simulate(folder, "sampling", "Sampling-phase noise of both integrators", SAMPLING, env)
    return figure(log, "sampled1_v", "sampling") ** 2, figure(log, "sampled2_v", "sampling") ** 2


# ------------------------------------------------------------------------------
# Capacitors of the sample
# ------------------------------------------------------------------------------
# Loop capacitors, by subcircuit and device, as the sample's netlist draws
# them. The deck places one device for each, so each takes its own mismatch
# draw; the eight DAC units are eight copies of the one unit cell.
LOOP_CAPACITORS = {
    "integrator1_unit": ["xcp", "xcn"],
    "integrator1_array": [f"xci{side}{i}" for side in "pn" for i in range(8)] + ["xcgp", "xcgn"],
    "integrator2_array": [f"xc{kind}{side}{i}" for kind in "si" for side in "pn" for i in range(2)],
    "summer": [f"xc{i}{side}" for i in range(3) for side in "pn"],
}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def length_um(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)", text.strip().lower())
    if not match:
        raise CharacterisationError(f"netlist: cannot read the size {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0) * 1e6


def netlist_capacitors(path):
    """Width and length (um) of every loop capacitor in the netlist."""
    found = {}
    cell = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            cell = words[1]
        elif words[0].lower() == ".ends":
            cell = None
        elif cell in LOOP_CAPACITORS and words[0] in LOOP_CAPACITORS[cell]:
            if "cap_cmim" not in words:
                raise CharacterisationError(f"netlist: {cell} {words[0]} is not a cap_cmim")
            sizes = dict(word.split("=", 1) for word in words if "=" in word)
            if "w" not in sizes or "l" not in sizes or any(key in sizes for key in ("m", "mult")):
                raise CharacterisationError(f"netlist: {cell} {words[0]} has no plain w and l")
            found[(cell, words[0])] = (length_um(sizes["w"]), length_um(sizes["l"]))
    missing = [(cell, name) for cell, names in LOOP_CAPACITORS.items()
               for name in names if (cell, name) not in found]
    if missing:
        raise CharacterisationError(f"netlist: missing loop capacitors {missing}")
    return found


def capacitor_list(path):
    sizes = netlist_capacitors(path)
    unit = {side: sizes[("integrator1_unit", f"xc{side}")] for side in "pn"}
    array = lambda device: sizes[("integrator1_array", device)]           # noqa: E731
    second = lambda device: sizes[("integrator2_array", device)]          # noqa: E731
    summer = lambda device: sizes[("summer", device)]                     # noqa: E731
    return ([(f"unit{i}{side}", *unit[side]) for i in range(8) for side in "pn"]
            + [(f"ci1_{i}{side}", *array(f"xci{side}{i}")) for i in range(8) for side in "pn"]
            + [(f"cs2_{i}{side}", *second(f"xcs{side}{i}")) for i in range(2) for side in "pn"]
            + [(f"ci2_{i}{side}", *second(f"xci{side}{i}")) for i in range(2) for side in "pn"]
            + [(f"cg{side}", *array(f"xcg{side}")) for side in "pn"]
            + [(f"cff{i}{side}", *summer(f"xc{i}{side}")) for i in range(3) for side in "pn"])


def capacitors(folder, env):
    listed = capacitor_list(env["NETLIST"])
    lines = []
    for name, width, length in listed:
        lines += [f"v{name} n{name} 0 dc 0 ac 1", f"x{name} n{name} 0 cap_cmim w={width}u l={length}u"]
    lines += [".control", f"ac lin 1 {FREQUENCY} {FREQUENCY}"]
    for name, _, _ in listed:
        lines += [f"let c_{name} = mag(i(v{name}))/(2*pi*{FREQUENCY})",
                  f"echo c_{name} = $&c_{name}"]
    lines += [".endc", ".end"]
    log = simulate(folder, "capacitors", "Loop capacitors of the sample", "\n".join(lines), env)
    return {name: figure(log, f"c_{name}", "capacitors") for name, _, _ in listed}


def pair(values, stem, count=None):
    """Differential capacitance of a P/N pair: the mean of the two sides."""
    if count is None:
        return (values[f"{stem}p"] + values[f"{stem}n"]) / 2
    return sum(pair(values, f"{stem}_{i}") for i in range(count))


# ------------------------------------------------------------------------------
# Thresholds and summer gain
# ------------------------------------------------------------------------------
def thresholds(folder, env):
    text = (ROOT / "benches" / "thresholds.sp").read_text().splitlines()
    log = simulate(folder, "thresholds", text[0], "\n".join(text[1:]), env)
    if figure(log, "unbracketed", "thresholds") != 0:
        raise CharacterisationError("thresholds: a bisection did not bracket its threshold")
    values = [figure(log, f"threshold{i}_mv", "thresholds") for i in range(7)]
    return values, figure(log, "summer_gain", "thresholds")


# ------------------------------------------------------------------------------
# Input sampling distortion
# ------------------------------------------------------------------------------
# The switch deck, shortened to 4 warm-up cycles and one period of a full-scale
# tone at 1.25 MHz, the top of the band, where the tracking error is largest.
# The phases come from pulse sources through 100 ohm in place of the clock
# generator, which would cost most of the run.
SWITCH_CYCLES = 32
SWITCH_WARMUP = 4
SWITCH_CHANGES = {
    ".param fin    = 0.9375e6": f".param fin    = {40e6 / SWITCH_CYCLES:g}",
    ".param ncycle = 138": f".param ncycle = {SWITCH_WARMUP + SWITCH_CYCLES + 1}",
    "from=200.5n to=3400.5n": "from=100n to=900n",
    "$inputdir/switch_samples.txt": "switch_samples.txt",
}
CLOCK_FROM = "* CLK from a VDDD buffer"
CLOCK_TO = "* Differential input, 100 ohm per side"
PHASES = """* Phases of one 25 ns cycle through 100 ohm, edges 100 ps
* ------------------------------------------------------------------------------
.param tcyc = 25n
.param tedge = 100p
vphi1   phi1s   0 pulse(0 {vdd} {1.0n - tedge/2} {tedge} {tedge} {11.6n - tedge} {tcyc})
vphi1d  phi1ds  0 pulse(0 {vdd} {1.0n - tedge/2} {tedge} {tedge} {11.9n - tedge} {tcyc})
vphi1db phi1dbs 0 pulse({vdd} 0 {1.0n - tedge/2} {tedge} {tedge} {11.9n - tedge} {tcyc})
vphi2   phi2s   0 pulse(0 {vdd} {13.3n - tedge/2} {tedge} {tedge} {11.7n - tedge} {tcyc})
vphi2r  phi2rs  0 pulse(0 {vdd} {14.4n - tedge/2} {tedge} {tedge} {10.6n - tedge} {tcyc})
vphi2rb phi2rbs 0 pulse({vdd} 0 {14.4n - tedge/2} {tedge} {tedge} {10.6n - tedge} {tcyc})
vphi2v  phi2vs  0 pulse(0 {vdd} {16.7n - tedge/2} {tedge} {tedge} {8.3n - tedge} {tcyc})
vphi2vb phi2vbs 0 pulse({vdd} 0 {16.7n - tedge/2} {tedge} {tedge} {8.3n - tedge} {tcyc})
rphi1   phi1s   phi1   100
rphi1d  phi1ds  phi1d  100
rphi1db phi1dbs phi1db 100
rphi2   phi2s   phi2   100
rphi2r  phi2rs  phi2r  100
rphi2rb phi2rbs phi2rb 100
rphi2v  phi2vs  phi2v  100
rphi2vb phi2vbs phi2vb 100

* ------------------------------------------------------------------------------
"""


def switch_deck():
    text = (ROOT / "benches" / "switch.sp").read_text()
    for old, new in SWITCH_CHANGES.items():
        if old not in text:
            raise CharacterisationError(f"switch deck: no '{old}' to shorten")
        text = text.replace(old, new)
    if CLOCK_FROM not in text or CLOCK_TO not in text:
        raise CharacterisationError("switch deck: clock sections not found")
    head, rest = text.split(CLOCK_FROM, 1)
    _, tail = rest.split(CLOCK_TO, 1)
    return head + PHASES + CLOCK_TO + tail


def distortion(folder, env):
    """Second- and third-order coefficients of the held input, 1/V and 1/V^2."""
    # The operating point of this deck failed in one fast_hot mismatch sample,
    # and ngspice then started from a transient op. The warm-up cycles absorb
    # that start: two and four of them gave distortion figures 0.4 dB apart.
    lines = switch_deck().splitlines()
    simulate(folder, "switch", lines[0], "\n".join(lines[1:]), env, transient_start=True)
    time, phi1, charge_p, charge_n = rawfile.read_wrdata(Path(folder) / "switch" / "switch_samples.txt", 3)
    samples = switch_thd.read_times(time, phi1)
    if len(samples) < SWITCH_WARMUP + SWITCH_CYCLES:
        raise CharacterisationError(f"switch: {len(samples)} phi1 edges")
    samples = samples[SWITCH_WARMUP:SWITCH_WARMUP + SWITCH_CYCLES]
    held = np.interp(samples, time, charge_p) - np.interp(samples, time, charge_n)

    return model.harmonic_coefficients(held, 2 * 0.25)


# ------------------------------------------------------------------------------
# Parameters and the model run
# ------------------------------------------------------------------------------
def characterise(folder, env):
    temperature = float(env["TEMP"]) + 273.15
    gain1_db, ota1_variance = ota(folder, "ota1", env)
    gain2_db, ota2_variance = ota(folder, "ota2", env)
    sampled1, sampled2 = sampling(folder, env)
    caps = capacitors(folder, env)
    levels, summer_gain = thresholds(folder, env)
    hd2, hd3, distortion_db = distortion(folder, env)

    units = [pair(caps, f"unit{i}") for i in range(8)]
    ci1 = pair(caps, "ci1", 8)
    cs2 = pair(caps, "cs2", 2)
    ci2 = pair(caps, "ci2", 2)
    cs1 = sum(units)

    # Phase 2: the OTA noise on the output, referred to the input by Cs/Ci,
    # and the reference and top-plate switches taken as kT/C of each side,
    # the same as in phase 1 (no .noise of a switch into a virtual ground).
    phase2_switches1 = 2 * BOLTZMANN * temperature / cs1
    phase2_switches2 = 2 * BOLTZMANN * temperature / cs2
    noise1 = sampled1 + phase2_switches1 + ota1_variance * (ci1 / cs1) ** 2
    noise2 = sampled2 + phase2_switches2 + ota2_variance * (ci2 / cs2) ** 2

    parameters = {f"unit{i}": f"{units[i]:.6e}" for i in range(8)}
    parameters.update({
        "gain1_db": f"{gain1_db:.3f}", "gain2_db": f"{gain2_db:.3f}",
        "ci1": f"{ci1:.6e}", "cs2": f"{cs2:.6e}", "ci2": f"{ci2:.6e}",
        "cg": f"{pair(caps, 'cg'):.6e}",
        "cff0": f"{pair(caps, 'cff0'):.6e}", "cff1": f"{pair(caps, 'cff1'):.6e}",
        "cff2": f"{pair(caps, 'cff2'):.6e}", "unit": f"{pair(caps, 'cff1') / 2:.6e}",
        "summer_gain": f"{summer_gain:.5f}", "hd2": f"{hd2:.4e}", "hd3": f"{hd3:.4e}",
        "noise1_uv": f"{math.sqrt(noise1) * 1e6:.2f}", "noise2_uv": f"{math.sqrt(noise2) * 1e6:.2f}",
    })
    parameters.update({f"threshold{i}_mv": f"{levels[i]:.4f}" for i in range(7)})
    figures = {
        "gain1_db": gain1_db, "gain2_db": gain2_db,
        "noise1_uv": math.sqrt(noise1) * 1e6, "noise2_uv": math.sqrt(noise2) * 1e6,
        "summer_gain": summer_gain, "sampling_distortion_db": distortion_db,
        "dac_spread_pct": (max(units) - min(units)) / np.mean(units) * 100,
    }
    figures.update({f"threshold{i}_mv": levels[i] for i in range(7)})
    return parameters, figures


def main():
    parser = argparse.ArgumentParser(description="Characterise the blocks and run the model")
    parser.add_argument("--corner", help="run outside signoff at this corner, nominal devices")
    parser.add_argument("--write", help="also write the parameters to this file")
    args = parser.parse_args()

    env = bench.standalone(ROOT, args.corner) if args.corner else bench.environment()
    folder = Path(env["DIR"]) / "model"
    folder.mkdir(parents=True, exist_ok=True)
    seed = int(os.environ.get("SIGNOFF_SEED", "0") or 0)

    parameters, figures = characterise(folder, env)
    model.write_parameters(folder / "parameters.args", parameters,
                           [f"Model parameters at {env['CORNER']}, seed {seed}, from benches/model.py"])
    if args.write:
        model.write_parameters(args.write, parameters, [
            f"Generated by benches/model.py --corner {args.corner}: nominal devices, schematic.",
            "Noise figures are estimates from .noise."])

    binary = model.build(folder / "obj")
    codes = model.run(binary, parameters, folder / "codes.txt", noise=True, seed=RECORD_SEED + seed)
    sndr = model.sndr_db(codes)
    quiet = model.sndr_db(model.run(binary, parameters, folder / "codes_quiet.txt", noise=False))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"sndr_noise_off_db = {quiet:.2f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"sndr_db = {sndr:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (CharacterisationError, model.ModelError, bench.BenchError, rawfile.RawError,
            OSError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
