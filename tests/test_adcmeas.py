from pathlib import Path

import numpy as np
import pytest

from adcmeas import CodeFileError, fit_sine, read_codes
from adcmeas.__main__ import main

CASES = Path(__file__).parent / "cases"
FS = 1e6
FIN = 0.49e6


def orthogonal_residual(peak, count=16):
    """A residual pattern that the three fitted terms cannot absorb."""
    rng = np.random.default_rng(7)
    angle = 2 * np.pi * FIN / FS * np.arange(count)
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones(count)])
    raw = rng.standard_normal(count)
    raw -= basis @ np.linalg.lstsq(basis, raw, rcond=None)[0]
    return raw * peak / np.max(np.abs(raw))


def sine(amplitude, phase, offset, count=16):
    angle = 2 * np.pi * FIN / FS * np.arange(count)
    return offset + amplitude * np.cos(angle + phase)


def test_fit_recovers_known_sine():
    fit = fit_sine(sine(400.0, 0.3, 520.0), FS, FIN)
    assert fit.amplitude == pytest.approx(400.0, abs=1e-6)
    assert fit.phase == pytest.approx(0.3, abs=1e-9)
    assert fit.offset == pytest.approx(520.0, abs=1e-6)
    assert fit.worst_residual < 1e-6


def test_known_residual_keeps_size_and_sign():
    residual = orthogonal_residual(1.5)
    fit = fit_sine(sine(450.0, -1.1, 511.5) + residual, FS, FIN)
    assert fit.worst_residual == pytest.approx(1.5, abs=1e-6)
    np.testing.assert_allclose(fit.residual, residual, atol=1e-6)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_worst_residual_is_the_largest_magnitude(sign):
    residual = orthogonal_residual(1.0)
    peak = np.argmax(np.abs(residual))
    residual = residual * sign * np.sign(residual[peak])
    fit = fit_sine(sine(300.0, 0.0, 500.0) + residual, FS, FIN)
    assert fit.worst_residual == pytest.approx(1.0, abs=1e-6)
    assert fit.residual[peak] == pytest.approx(sign, abs=1e-6)


def test_fit_rejects_bad_frequency():
    with pytest.raises(ValueError):
        fit_sine(sine(300.0, 0.0, 500.0), FS, 0.6e6)


def test_code_file_reads_sixteen_codes():
    codes = read_codes(CASES / "sine16.txt", 16)
    assert codes.size == 16
    assert codes.min() >= 0 and codes.max() <= 1023
    fit = fit_sine(codes, FS, FIN)
    assert fit.amplitude == pytest.approx(480.0, abs=1.0)
    assert fit.worst_residual < 1.0


@pytest.mark.parametrize("name", ["sine16_truncated.txt", "sine16_cut.txt", "sine16_garbled.txt", "absent.txt"])
def test_bad_code_files_fail(name):
    with pytest.raises(CodeFileError):
        read_codes(CASES / name, 16)


def test_cut_file_parses_but_for_its_end(tmp_path):
    text = (CASES / "sine16_cut.txt").read_text()
    assert text.splitlines()[-1].split() == ["1.500000e+01", "1"]
    path = tmp_path / "codes.txt"
    path.write_text(text + "\n")
    assert read_codes(path, 16)[-1] == 1


def test_flat_record_fails():
    codes = read_codes(CASES / "flat16.txt", 16)
    with pytest.raises(ValueError, match="no sine"):
        fit_sine(codes, FS, FIN)


def test_command_fails_on_flat_record(capsys):
    status = main([str(CASES / "flat16.txt"), "--count", "16", "--fs", "1e6", "--fin", "0.49e6"])
    assert status == 1
    assert "worst_resid_lsb" not in capsys.readouterr().out


@pytest.mark.parametrize("amplitude, fails", [(0.5, True), (2.0, False)])
def test_sine_below_one_lsb_fails(amplitude, fails):
    codes = sine(amplitude, 0.2, 512.0)
    if fails:
        with pytest.raises(ValueError, match="no sine"):
            fit_sine(codes, FS, FIN)
    else:
        assert fit_sine(codes, FS, FIN).amplitude == pytest.approx(amplitude, abs=1e-9)


def test_code_out_of_range_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("0 12\n1 1024\n")
    with pytest.raises(CodeFileError):
        read_codes(path, 2)


def test_fractional_code_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("0 12\n1 13.5\n")
    with pytest.raises(CodeFileError):
        read_codes(path, 2)


def test_command_fails_on_garbled_file(capsys):
    status = main([str(CASES / "sine16_garbled.txt"), "--count", "16", "--fs", "1e6", "--fin", "0.49e6"])
    assert status == 1
    assert "worst_resid_lsb" not in capsys.readouterr().out


def test_command_prints_figures(capsys):
    status = main([str(CASES / "sine16.txt"), "--count", "16", "--fs", "1e6", "--fin", "0.49e6",
                   "--prefix", "sine."])
    assert status == 0
    assert "sine.worst_resid_lsb = " in capsys.readouterr().out
