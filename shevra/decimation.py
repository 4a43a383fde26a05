# ==============================================================================
# decimation.py  Output capture and sinc3 decimation
# ==============================================================================

import numpy as np

FS = 40e6
OSR = 16
VR = 0.667
FULL_SCALE = 0.5            # peak differential volts of a 0 dBFS sine


class CaptureError(ValueError):
    pass


def crossings(t, v, level, rising):
    above = v > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def capture(t, clk, bits, vdd, guard=2e-9):
    """Codes on each falling edge of CLK; bits are the DOUT waveforms, MSB first.

    The output register changes after phi2d falls, near the rising edge of CLK.
    A code edge within guard of a capture edge means the wrong clock edge or
    phase was given, and the capture is refused.
    """
    if len(t) < 4 or len(bits) == 0:
        raise CaptureError("empty waveform")
    edges = crossings(t, clk, vdd / 2, rising=False)
    if len(edges) < 2:
        raise CaptureError("no falling edges of CLK")

    for bit in bits:
        changes = np.concatenate([crossings(t, bit, vdd / 2, True),
                                  crossings(t, bit, vdd / 2, False)])
        if len(changes):
            nearest = np.min(np.abs(changes[:, None] - edges[None, :]), axis=0)
            if np.any(nearest < guard):
                raise CaptureError("DOUT changes at the capture edge: swapped clock phase")

    codes = np.zeros(len(edges), dtype=int)
    for bit in bits:
        level = np.interp(edges, t, bit) > vdd / 2
        codes = 2 * codes + level.astype(int)
    return edges, codes


def level(codes):
    """DAC level in differential volts, (2k - 7) VR / 8."""
    return (2 * np.asarray(codes, dtype=float) - 7) * VR / 8


def sinc3(x, ratio=OSR):
    """Decimated sinc3 output; the first two outputs, whose window reaches before x, are dropped."""
    x = np.asarray(x, dtype=float)
    box = np.ones(ratio) / ratio
    taps = np.convolve(np.convolve(box, box), box)
    full = np.convolve(x, taps)
    last = len(taps) - 1
    # output n covers inputs n*ratio + ratio - 1 back over len(taps)
    ends = np.arange(last, len(x), ratio)
    return full[ends]


def sinc3_gain(f, fs=FS, ratio=OSR):
    f = np.asarray(f, dtype=float)
    x = np.pi * f / fs
    with np.errstate(invalid="ignore", divide="ignore"):
        gain = np.where(x == 0, 1.0, np.sin(ratio * x) / (ratio * np.sin(x)))
    return np.abs(gain) ** 3
