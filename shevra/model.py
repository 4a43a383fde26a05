# ==============================================================================
# model.py  Real-number model build, runs and SNDR
# ==============================================================================

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import decimation, fit

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("model/random.sv", "rtl/dwa.sv", "model/sampler.sv", "model/integrator.sv",
           "model/summer.sv", "model/quantizer.sv", "model/dac.sv", "model/shevra_model.sv")
CYCLES = 1 << 16
TONE_PERIODS = 331                  # prime, so the tone is coherent in 2^16 cycles


class ModelError(RuntimeError):
    pass


def tone(cycles=CYCLES):
    return TONE_PERIODS * decimation.FS / cycles


def build(folder, jobs=1):
    """Verilator binary of the model in folder."""
    folder = Path(folder)
    command = ["verilator", "--binary", "-j", str(jobs), "--timing", "--timescale", "1ns/1ps",
               "-Wall", "-Wno-DECLFILENAME", "-Wno-UNUSEDSIGNAL", "--top-module", "shevra_model",
               "-Mdir", str(folder)] + [str(ROOT / source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    binary = folder / "Vshevra_model"
    if result.returncode != 0 or not binary.exists():
        raise ModelError(f"verilator failed:\n{result.stderr[-3000:]}")
    return binary


def read_parameters(path):
    """Plusargs of a parameter file: one +name=value a line, # comments."""
    parameters = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        if not line.startswith("+") or "=" not in line:
            raise ModelError(f"{path}:{number}: not a +name=value line: {line}")
        name, value = line[1:].split("=", 1)
        try:
            float(value)
        except ValueError:
            raise ModelError(f"{path}:{number}: {name} is not a number: {value}") from None
        parameters[name] = value
    return parameters


def write_parameters(path, parameters, title):
    lines = [f"# {line}" for line in title] + [f"+{name}={value}" for name, value in parameters.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def run(binary, parameters, out, noise=True, seed=1, cycles=CYCLES):
    """Output codes of one run."""
    arguments = [f"+{name}={value}" for name, value in parameters.items()]
    arguments += [f"+noise={int(noise)}", f"+seed={seed}", f"+cycles={cycles}",
                  f"+frequency={tone(cycles)!r}", f"+out={out}"]
    result = subprocess.run([str(binary)] + arguments, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"model run failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    codes = np.loadtxt(out, dtype=int, ndmin=1)
    if len(codes) != cycles or codes.min() < 0 or codes.max() > 7:
        raise ModelError(f"{out}: expected {cycles} codes from 0 to 7")
    return codes


def sndr_db(codes, cycles=CYCLES):
    """In-band SNDR of the DAC level, Hann window over the whole record."""
    return fit.sndr_db(decimation.level(codes), tone(cycles))


def harmonic_coefficients(held, amplitude):
    """a2 (1/V) and a3 (1/V^2) of y = a1 x + a2 x^2 + a3 x^3, x = A cos(wt).

    held is one whole period of the output, first harmonic in bin 1. The
    harmonics are Y2 = a2 A^2 / 2 and Y3 = a3 A^3 / 4, in the phase of Y1^2
    and Y1^3, so both signs are kept.
    """
    held = np.asarray(held, dtype=float)
    if held.ndim != 1 or len(held) < 8 or not np.all(np.isfinite(held)):
        raise ModelError("need one period of at least 8 finite samples")
    spectrum = np.fft.rfft(held) * 2 / len(held)
    first, second, third = spectrum[1], spectrum[2], spectrum[3]
    if abs(first) == 0:
        raise ModelError("no fundamental")
    linear = abs(first) / amplitude
    hd2 = 2 * (second / first ** 2).real * linear
    hd3 = 4 * (third / first ** 3).real * linear ** 2
    distortion_db = 20 * np.log10(max(np.hypot(abs(second), abs(third)), 1e-300) / abs(first))
    return hd2, hd3, distortion_db


def closed_loop_variance(frequency, gain, noise_frequency, density, beta):
    """Output noise variance of an amplifier in feedback from its .noise run.

    The input-referred density (V/sqrt(Hz)) is taken through A / (1 + beta A)
    and integrated. ngspice steps the AC and noise sweeps slightly apart, so
    the gain is interpolated on the noise frequencies.
    """
    frequency = np.asarray(frequency, dtype=float)
    noise_frequency = np.asarray(noise_frequency, dtype=float)
    if len(frequency) < 10 or len(noise_frequency) < 10:
        raise ModelError("sweeps too short")
    if noise_frequency[0] < frequency[0] * 0.99 or noise_frequency[-1] > frequency[-1] * 1.01:
        raise ModelError("the noise sweep leaves the AC sweep")
    closed = np.abs(gain / (1 + beta * gain)) ** 2
    closed = np.interp(np.log(noise_frequency), np.log(frequency), closed)
    variance = np.trapezoid(np.asarray(density) ** 2 * closed, noise_frequency)
    if not np.isfinite(variance) or variance <= 0:
        raise ModelError(f"noise integral {variance}")
    return variance


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the real-number model and print sndr_db")
    parser.add_argument("--parameters", required=True)
    parser.add_argument("--folder", default="build/model")
    parser.add_argument("--binary")
    parser.add_argument("--noise", choices=("on", "off"), default="on")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)

    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = Path(args.binary) if args.binary else build(folder / "obj")
    codes = run(binary, read_parameters(args.parameters), folder / f"codes_{args.noise}.txt",
                noise=args.noise == "on", seed=args.seed)
    print(f"sndr_db = {sndr_db(codes):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, fit.FitError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
