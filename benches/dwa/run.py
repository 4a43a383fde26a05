#!/usr/bin/env python3
# ==============================================================================
# run.py  DWA logic bench and reset test
# ==============================================================================

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "dwa"
RTL = "rtl/dwa.sv"
BENCH = "benches/dwa/dwa_tb.sv"
RESET_BENCH = "benches/dwa/dwa_reset_tb.sv"


class BenchError(Exception):
    pass


def run(command, log):
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log.relative_to(ROOT)}")
    return result.stdout


def figure(text, name):
    found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"no single '{name} = N' line in the output")
    return int(found[0])


def echo(text, prefixes):
    for line in text.splitlines():
        if line.startswith(prefixes):
            print(line)


# ------------------------------------------------------------------------------
# Self-checking bench, Verilator
# ------------------------------------------------------------------------------
def logic_bench():
    # Build afresh every time. A planted fault runs in a copy of the project
    # that also holds the clean tree's build folder.
    work = BUILD / "verilator"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    run(["verilator", "--binary", "-j", "2", "--top-module", "dwa_tb",
         "-Mdir", str(work.relative_to(ROOT)), BENCH, RTL], BUILD / "verilator.log")
    binary = work / "Vdwa_tb"
    if not binary.is_file():
        raise BenchError("Verilator built no Vdwa_tb")

    text = run([str(binary)], BUILD / "dwa_tb.log")
    echo(text, ("fail at", "cycles driven"))
    return figure(text, "failures")


# ------------------------------------------------------------------------------
# Reset test, Icarus
# ------------------------------------------------------------------------------
def reset_test():
    work = BUILD / "icarus"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    image = work / "dwa_reset.vvp"
    run(["iverilog", "-g2012", "-o", str(image.relative_to(ROOT)), RESET_BENCH, RTL],
        BUILD / "iverilog.log")

    text = run(["vvp", "-n", str(image.relative_to(ROOT))], BUILD / "dwa_reset.log")
    echo(text, ("unknown bits seeded",))
    seeded = re.findall(r"^unknown bits seeded before reset (\d+),", text, re.MULTILINE)
    if len(seeded) != 1 or int(seeded[0]) == 0:
        raise BenchError("the outputs were not unknown before reset, so the test proves nothing")
    return figure(text, "reset_unknowns")


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    failed = False
    for name, step in (("failures", logic_bench), ("reset_unknowns", reset_test)):
        try:
            value = step()
        except (BenchError, OSError) as error:
            print(f"{name} not measured: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"{name} = {value}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
