import math
from pathlib import Path

import numpy as np
import pytest

from adcmeas import spectrum
from adcmeas.__main__ import main
from adcmeas.spectrum import folded_bin

CASES = Path(__file__).parent / "cases"
COUNT = 4096
CYCLES = 2007  # 0.49 MHz at 1 MS/s
AMPLITUDE = 500.0  # LSB
OFFSET = 511.5
SEED = 20240


def seeded_noise(rms, count=COUNT):
    return np.random.default_rng(SEED).normal(0.0, rms, count)


def quantised_sine(cycles=CYCLES, noise_rms=0.0, harmonics=None, count=COUNT, amplitude=AMPLITUDE):
    """A 10-bit quantiser's codes for a sine with seeded noise and harmonics (order: dBc) added before it."""
    angle = 2 * np.pi * cycles / count * np.arange(count) + 0.3
    level = OFFSET + amplitude * np.cos(angle) + seeded_noise(noise_rms, count)
    for order, dbc in (harmonics or {}).items():
        level += amplitude * 10 ** (dbc / 20) * np.cos(order * angle + 1.1)
    return np.clip(np.round(level), 0, 1023)


def realised_rms(rms, count=COUNT):
    return math.sqrt(np.mean(seeded_noise(rms, count) ** 2))


def expected_sndr(noise_rms, amplitude=AMPLITUDE):
    return 10 * math.log10((amplitude**2 / 2) / (1 / 12 + noise_rms**2))


def figures(text):
    values = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def test_ideal_quantiser_reads_ten_bits():
    result = spectrum(quantised_sine(), CYCLES)
    assert result.sndr_db == pytest.approx(expected_sndr(0.0), abs=0.2)
    assert result.enob == pytest.approx((expected_sndr(0.0) - 1.76) / 6.02, abs=0.035)
    assert result.amplitude == pytest.approx(AMPLITUDE, abs=0.1)


@pytest.mark.parametrize("noise_rms", [0.5, 1.0])
def test_known_noise_sets_sndr(noise_rms):
    result = spectrum(quantised_sine(noise_rms=noise_rms), CYCLES)
    assert result.sndr_db == pytest.approx(expected_sndr(realised_rms(noise_rms)), abs=0.2)
    assert result.enob == pytest.approx((result.sndr_db - 1.76) / 6.02, abs=1e-12)


def test_sndr_check_rejects_doubled_noise_power():
    result = spectrum(quantised_sine(noise_rms=0.5), CYCLES)
    assert result.sndr_db != pytest.approx(expected_sndr(realised_rms(0.5) * math.sqrt(2)), abs=0.2)
    assert result.sndr_db != pytest.approx(2 * expected_sndr(realised_rms(0.5)), abs=0.2)


def test_planted_harmonic_sets_sfdr():
    result = spectrum(quantised_sine(noise_rms=0.3, harmonics={3: -50.0}), CYCLES)
    assert result.spur_bin == folded_bin(3 * CYCLES, COUNT)
    assert result.sfdr_db == pytest.approx(50.0, abs=0.2)
    assert result.thd_db == pytest.approx(-50.0, abs=0.2)


@pytest.mark.parametrize("second, third", [(-50.0, -56.0), (-56.0, -50.0)])
def test_sfdr_takes_the_larger_spur(second, third):
    result = spectrum(quantised_sine(noise_rms=0.3, harmonics={2: second, 3: third}), CYCLES)
    order = 2 if second > third else 3
    assert result.spur_bin == folded_bin(order * CYCLES, COUNT)
    assert result.sfdr_db == pytest.approx(50.0, abs=0.2)
    assert result.thd_db == pytest.approx(10 * math.log10(10**-5 + 10**-5.6), abs=0.2)


def test_thd_counts_the_chosen_harmonics_only():
    codes = quantised_sine(noise_rms=0.3, harmonics={2: -50.0, 4: -50.0})
    assert spectrum(codes, CYCLES, harmonics=3).thd_db == pytest.approx(-50.0, abs=0.2)
    assert spectrum(codes, CYCLES, harmonics=4).thd_db == pytest.approx(-50.0 + 10 * math.log10(2), abs=0.2)


def test_harmonics_fold_into_the_first_zone():
    assert spectrum(quantised_sine(), CYCLES).harmonic_bins == (82, 1925, 164, 1843)


def test_noisy_short_record_is_not_taken_for_leakage():
    result = spectrum(quantised_sine(cycles=13, count=64, amplitude=20.0, noise_rms=3.0), 13)
    assert result.sndr_db == pytest.approx(expected_sndr(3.0, amplitude=20.0), abs=3.0)


@pytest.mark.parametrize("cycles, factor", [(2008, 8), (2006, 2)])
def test_shared_factor_is_not_coherent(cycles, factor):
    with pytest.raises(ValueError, match=f"not coherent: both share the factor {factor}"):
        spectrum(quantised_sine(cycles=cycles), cycles)


@pytest.mark.parametrize("offset", [0.2, 0.02])
def test_sine_off_its_bin_fails(offset):
    with pytest.raises(ValueError, match="leaks"):
        spectrum(quantised_sine(cycles=CYCLES + offset), CYCLES)


def test_sine_at_other_cycles_fails():
    with pytest.raises(ValueError, match="largest bin is 2011"):
        spectrum(quantised_sine(cycles=2011), CYCLES)


@pytest.mark.parametrize("noise_rms", [0.0, 0.3])
def test_record_without_sine_fails(noise_rms):
    codes = np.round(OFFSET + seeded_noise(noise_rms))
    with pytest.raises(ValueError, match="no sine"):
        spectrum(codes, CYCLES)


@pytest.mark.parametrize("cycles", [0, 2048, 3000, 2007.5])
def test_cycles_out_of_range_fail(cycles):
    with pytest.raises(ValueError, match="cycles must be"):
        spectrum(quantised_sine(), cycles)


def test_command_prints_figures(capsys):
    status = main(["spectrum", str(CASES / "coherent64.txt"), "--count", "64", "--cycles", "13",
                   "--prefix", "spectrum."])
    assert status == 0
    values = figures(capsys.readouterr().out)
    assert values["spectrum.sndr_db"] == pytest.approx(expected_sndr(0.0, amplitude=480.0), abs=1.5)
    assert values["spectrum.enob"] == pytest.approx((values["spectrum.sndr_db"] - 1.76) / 6.02, abs=1e-3)
    assert values["spectrum.sfdr_db"] > values["spectrum.sndr_db"]
    assert values["spectrum.thd_db"] < 0
    assert values["spectrum.sine_amplitude_lsb"] == pytest.approx(480.0, abs=0.5)


@pytest.mark.parametrize("name", ["coherent64_truncated.txt", "coherent64_cut.txt", "coherent64_garbled.txt",
                                  "absent.txt"])
def test_command_fails_on_bad_file(name, capsys):
    assert main(["spectrum", str(CASES / name), "--count", "64", "--cycles", "13"]) == 1
    assert "sndr_db" not in capsys.readouterr().out


def test_command_fails_on_shared_factor(capsys):
    assert main(["spectrum", str(CASES / "coherent64.txt"), "--count", "64", "--cycles", "12"]) == 1
    captured = capsys.readouterr()
    assert "sndr_db" not in captured.out
    assert "not coherent" in captured.err
