# ==============================================================================
# test_model.py  Tests of the real-number model and its characterisation
# ==============================================================================

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from shevra import model  # noqa: E402

# Ideal 8-level loop at -1 dBFS, 2^16 samples (independent delta-sigma toolbox,
# simulateDSM of PyDSM): 63.3 to 64.1 dB with both zeros at DC and 67.0 to
# 67.3 dB with the optimal zeros
IDEAL = {"gain1_db": "200", "gain2_db": "200", "noise1_uv": "0", "noise2_uv": "0"}


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed")
    return model.build(tmp_path_factory.mktemp("model"), jobs=2)


# ------------------------------------------------------------------------------
# Loop against the ideal figures
# ------------------------------------------------------------------------------
def test_ideal_loop_with_resonator(binary, tmp_path):
    codes = model.run(binary, IDEAL, tmp_path / "codes.txt", noise=False)
    assert 66.5 < model.sndr_db(codes) < 68.0


def test_ideal_loop_zeros_at_dc(binary, tmp_path):
    codes = model.run(binary, dict(IDEAL, cg="0"), tmp_path / "codes.txt", noise=False)
    assert 63.0 < model.sndr_db(codes) < 64.6


def test_resonator_sign_matters(binary, tmp_path):
    codes = model.run(binary, dict(IDEAL, cg="-10.24e-15"), tmp_path / "codes.txt", noise=False)
    assert model.sndr_db(codes) < 62.0


def test_noise_lowers_sndr_and_repeats(binary, tmp_path):
    noisy = dict(IDEAL, noise1_uv="1000")
    first = model.sndr_db(model.run(binary, noisy, tmp_path / "a.txt", seed=3))
    again = model.sndr_db(model.run(binary, noisy, tmp_path / "b.txt", seed=3))
    off = model.sndr_db(model.run(binary, noisy, tmp_path / "c.txt", noise=False))
    assert first == again
    # 1 mV rms a cycle is -66.9 dBc in band on its own
    assert off - first > 2.0


def test_missing_codes_fail(binary, tmp_path):
    with pytest.raises(model.ModelError):
        model.run(binary, dict(IDEAL, out="/nonexistent/codes.txt"), tmp_path / "codes.txt")


# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------
def test_parameter_file_reads(tmp_path):
    path = tmp_path / "p.args"
    path.write_text("# title\n+gain1_db=46.5\n\n+unit3=9.7e-14  # unit\n")
    assert model.read_parameters(path) == {"gain1_db": "46.5", "unit3": "9.7e-14"}


@pytest.mark.parametrize("line", ["gain1_db=46.5", "+gain1_db", "+gain1_db=fast"])
def test_garbled_parameter_fails(tmp_path, line):
    path = tmp_path / "p.args"
    path.write_text(line + "\n")
    with pytest.raises(model.ModelError):
        model.read_parameters(path)


# ------------------------------------------------------------------------------
# Characterisation arithmetic
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("second, third", [(0.02, -0.003), (-0.01, 0.004)])
def test_harmonic_coefficients_known_cubic(second, third):
    amplitude = 0.5
    phase = 2 * np.pi * np.arange(32) / 32 + 0.4
    x = amplitude * np.cos(phase)
    held = 3.0 * (x + second * x ** 2 + third * x ** 3) + 0.1
    hd2, hd3, _ = model.harmonic_coefficients(held, amplitude)
    # relative to the linear term, so the gain of 3 drops out
    assert hd2 == pytest.approx(second, rel=0.02)
    assert hd3 == pytest.approx(third, rel=0.02)


def test_harmonic_coefficients_refuse_short_record():
    with pytest.raises(model.ModelError):
        model.harmonic_coefficients(np.ones(4), 0.5)


def test_closed_loop_variance_flat_band():
    # Large flat gain: the output is the input noise times 1/beta up to 1 GHz
    frequency = np.logspace(3, 9, 200)
    gain = np.full(len(frequency), 1e6 + 0j)
    density = np.full(len(frequency), 10e-9)
    variance = model.closed_loop_variance(frequency, gain, frequency, density, 0.5)
    assert variance == pytest.approx((10e-9 / 0.5) ** 2 * (1e9 - 1e3), rel=1e-3)


def test_closed_loop_variance_refuses_other_sweep():
    frequency = np.logspace(3, 9, 50)
    with pytest.raises(model.ModelError):
        model.closed_loop_variance(frequency, np.ones(50) * 1e3, frequency * 10, np.ones(50), 0.5)
