#!/usr/bin/env python3
# ==============================================================================
# plot_ota1.py  OTA1 open-loop response plot for the datasheet
# ==============================================================================

# Usage: plot_ota1.py [RUN_FOLDER]. Reruns the ota1 bench deck that
# `signoff run signoff/ota1.toml` left (extracted layout, typical, 27 C) with
# the response written out, and writes doc/ota1_open_loop.png.

import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from shevra import bench  # noqa: E402

RUN = ROOT / "build" / "signoff" / "ota1" / "spec" / "ota1" / "typical_temp_27"


def main():
    source = Path(sys.argv[1]) if len(sys.argv) > 1 else RUN
    if not (source / "run.sp").exists():
        sys.exit(f"plot_ota1: no {source / 'run.sp'}; run signoff run signoff/ota1.toml first")
    work = ROOT / "build" / "plots" / "ota1"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    shutil.copy(source / "cells.spice", work)
    deck = (source / "run.sp").read_text()
    if "extracted" not in (source / "cells.spice").read_text().splitlines()[1]:
        sys.exit("plot_ota1: the bench's cells are not the extracted layout")
    deck = deck.replace(".endc", "wrdata response.txt gain_mag margin\n.endc", 1)
    (work / "run.sp").write_text(deck)
    bench.spiceinit(work)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True)
    if result.returncode or not (work / "response.txt").exists():
        sys.exit(f"plot_ota1: ngspice failed\n{result.stdout[-2000:]}")

    # wrdata writes frequency and value pairs per vector
    data = np.loadtxt(work / "response.txt")
    frequency, gain, margin = data[:, 0], data[:, 1], data[:, 3]
    crossing = np.nonzero(gain < 0)[0][0]
    ugf = np.interp(0, gain[crossing::-1][:2], frequency[crossing::-1][:2])
    pm = np.interp(ugf, frequency, margin)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    top.semilogx(frequency, gain, color="tab:blue")
    top.axhline(0, color="grey", linewidth=0.8)
    top.set_ylabel("Gain (dB)")
    top.set_title(f"OTA1 open loop, extracted, typical 27 C: UGF {ugf / 1e6:.0f} MHz, PM {pm:.1f} deg",
                  fontsize=10)
    top.grid(True, which="both", alpha=0.3)
    bottom.semilogx(frequency, margin - 180, color="tab:red")
    bottom.set_ylabel("Phase (deg)")
    bottom.set_xlabel("Frequency (Hz)")
    bottom.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "ota1_open_loop.png")
    print(f"ugf_mhz = {ugf / 1e6:.1f}")
    print(f"pm_deg = {pm:.1f}")


if __name__ == "__main__":
    main()
