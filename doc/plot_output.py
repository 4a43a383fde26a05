#!/usr/bin/env python3
# ==============================================================================
# plot_output.py  Output spectrum plot for the datasheet
# ==============================================================================

# Usage: plot_output.py RUN_FOLDER TITLE. Reads codes.txt written by the
# modulator bench and writes doc/output_spectrum.png.

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from shevra import decimation  # noqa: E402


def main():
    folder, title = Path(sys.argv[1]), sys.argv[2]
    codes = np.loadtxt(folder / "codes.txt", dtype=int)
    if codes.ndim != 2 or codes.shape[0] < 512:
        sys.exit("plot_output: codes.txt needs two columns of at least 512 codes")
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for column in range(codes.shape[1]):
        x = decimation.level(codes[-512:, column])
        window = np.hanning(len(x))
        spectrum = np.abs(np.fft.rfft((x - x.mean()) * window)) / (window.sum() / 2)
        frequency = np.fft.rfftfreq(len(x), 1 / decimation.FS)
        dbfs = 20 * np.log10(np.maximum(spectrum, 1e-9) / decimation.FULL_SCALE)
        axis.semilogx(frequency[1:] / 1e6, dbfs[1:], linewidth=0.8, label=f"segment {column}")
    axis.axvline(decimation.FS / 2 / decimation.OSR / 1e6, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("Frequency (MHz)")
    axis.set_ylabel("dBFS (Hann, 512 cycles)")
    axis.set_title(title, fontsize=9)
    axis.set_ylim(-120, 5)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "output_spectrum.png")


if __name__ == "__main__":
    main()
