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
