from pathlib import Path

import numpy as np
import pytest

from adcmeas import code_density
from adcmeas.__main__ import main

CASES = Path(__file__).parent / "cases"
TOLERANCE = 0.05  # LSB
MIDDLE = 512


def ramp_codes(width, hits_per_lsb=64):
    """Codes of a slow ideal ramp through the transitions that the widths of codes 1 to 1022 set."""
    transition = 0.5 + np.concatenate([[0.0], np.cumsum(width)])
    level = np.arange(-2.0, transition[-1] + 2.0, 1 / hits_per_lsb)
    return np.searchsorted(transition, level, side="right")


def widths(planted=None):
    """Widths of codes 1 to 1022 in LSB, with DNL errors planted by code."""
    width = np.ones(1022)
    for code, error in (planted or {}).items():
        width[code - 1] += error
    return width


def bowed_widths(bow):
    """Widths whose transitions bow by `bow` LSB at the middle and meet the end-point line at both ends."""
    step = np.arange(1, 1024)
    share = (step - 1) / 1022
    transition = step + bow * 4 * share * (1 - share)
    return np.diff(transition)


def dnl_read_back(density, planted):
    return all(abs(density.dnl[code] - error) <= TOLERANCE for code, error in planted.items())


def write_record(path, codes):
    path.write_text("".join(f" {index:.6e}\t{code:.6e}\n" for index, code in enumerate(codes)))


def figures(text):
    values = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def test_ideal_ramp_reads_flat():
    density = code_density(ramp_codes(widths()))
    assert np.nanmax(np.abs(density.dnl)) < 0.02
    assert np.nanmax(np.abs(density.inl_endpoint)) < 0.02
    assert np.nanmax(np.abs(density.inl_bestfit)) < 0.02
    assert density.missing_codes.size == 0
    assert np.isnan(density.dnl[0]) and np.isnan(density.dnl[1023])


def test_planted_dnl_of_both_signs():
    planted = {100: 0.4, 600: -0.3}
    density = code_density(ramp_codes(widths(planted)))
    assert dnl_read_back(density, planted)
    others = np.delete(density.dnl[1:-1], [100 - 1, 600 - 1])
    assert np.max(np.abs(others)) < 0.02
    assert density.dnl_worst.code == 100
    assert density.dnl_worst.value == pytest.approx(0.4, abs=TOLERANCE)

    # the end-point INL steps up after code 100 and down after code 600, and the end-point line
    # spreads the 0.1 LSB that the two errors add over the range
    assert density.inl_endpoint[100] == pytest.approx(0.0, abs=0.02)
    assert density.inl_endpoint[101] == pytest.approx(0.4 - 0.1 * 100 / 1022, abs=0.02)
    assert density.inl_endpoint[601] == pytest.approx(0.1 - 0.1 * 600 / 1022, abs=0.02)


@pytest.mark.parametrize("wrong", [{100: 0.8, 600: -0.6}, {100: -0.4, 600: 0.3}, {100: 0.4, 600: 0.3}])
def test_read_back_check_rejects_scaled_and_negated_errors(wrong):
    density = code_density(ramp_codes(widths({100: 0.4, 600: -0.3})))
    assert not dnl_read_back(density, wrong)


@pytest.mark.parametrize("first, second", [(0.5, -0.3), (-0.3, 0.5), (-0.5, 0.3), (0.3, -0.5)])
def test_worst_dnl_is_the_larger_magnitude(first, second):
    density = code_density(ramp_codes(widths({200: first, 700: second})))
    code, value = (200, first) if abs(first) > abs(second) else (700, second)
    assert density.dnl_worst.code == code
    assert density.dnl_worst.value == pytest.approx(value, abs=TOLERANCE)
    assert density.dnl_worst.magnitude == pytest.approx(0.5, abs=TOLERANCE)


@pytest.mark.parametrize("first, second", [(0.6, -0.4), (-0.4, 0.6), (-0.6, 0.4), (0.4, -0.6)])
def test_worst_inl_is_the_larger_magnitude(first, second):
    # a DNL error and its opposite on the next code move one transition alone
    density = code_density(ramp_codes(widths({299: first, 300: -first, 799: second, 800: -second})))
    code, value = (300, first) if abs(first) > abs(second) else (800, second)
    for worst in (density.inl_worst, density.inl_bestfit_worst):
        assert worst.code == code
        assert worst.value == pytest.approx(value, abs=TOLERANCE)


@pytest.mark.parametrize("bow", [1.5, -1.5])
def test_bow_in_both_conventions(bow):
    density = code_density(ramp_codes(bowed_widths(bow)))

    # end-point: zero at the first and last transitions, the whole bow in the middle
    assert density.inl_endpoint[1] == pytest.approx(0.0, abs=1e-9)
    assert density.inl_endpoint[1023] == pytest.approx(0.0, abs=1e-9)
    assert abs(density.inl_worst.code - MIDDLE) < 100
    assert density.inl_worst.value == pytest.approx(bow, abs=TOLERANCE)

    # best fit: the line sits at two thirds of the bow, so a third is left in the middle and two at the ends
    assert density.inl_bestfit[MIDDLE] == pytest.approx(bow / 3, abs=TOLERANCE)
    assert density.inl_bestfit_worst.code <= 5 or density.inl_bestfit_worst.code >= 1019
    assert density.inl_bestfit_worst.value == pytest.approx(-2 * bow / 3, abs=TOLERANCE)

    # a bow leaves every code's DNL small
    assert density.dnl_worst.magnitude < 0.05


def test_missing_code_reads_minus_one():
    density = code_density(ramp_codes(widths({300: -1.0, 301: 0.5, 302: 0.5})))
    assert density.missing_codes.tolist() == [300]
    assert density.dnl[300] == -1.0
    assert density.dnl_worst == (300, -1.0)


@pytest.mark.parametrize("hits, fails", [(7, True), (8, False)])
def test_short_record_fails(hits, fails):
    codes = ramp_codes(widths(), hits_per_lsb=hits)
    if fails:
        with pytest.raises(ValueError, match="too short"):
            code_density(codes)
    else:
        assert code_density(codes).dnl_worst.magnitude < 0.2


@pytest.mark.parametrize("end", [0, 1023])
def test_ramp_short_of_an_end_fails(end):
    codes = ramp_codes(widths())
    codes = codes[codes != end]
    with pytest.raises(ValueError, match=f"does not reach code {end}"):
        code_density(codes)


@pytest.mark.parametrize("codes", [[0, 1.5, 1023], [0, -1, 1023], [0, 1024, 1023], [0, np.nan, 1023]])
def test_record_that_is_not_codes_fails(codes):
    with pytest.raises(ValueError):
        code_density(np.array(codes * 10000))


def test_command_prints_magnitude_code_and_sign(tmp_path, capsys):
    codes = ramp_codes(widths({200: 0.3, 700: -0.45}))
    path = tmp_path / "ramp.txt"
    write_record(path, codes)
    status = main(["density", str(path), "--count", str(codes.size), "--prefix", "linearity."])
    assert status == 0
    values = figures(capsys.readouterr().out)
    assert values["linearity.dnl_worst_lsb"] == pytest.approx(0.45, abs=TOLERANCE)
    assert values["linearity.dnl_worst_signed_lsb"] == pytest.approx(-0.45, abs=TOLERANCE)
    assert values["linearity.dnl_worst_code"] == 700
    assert values["linearity.missing_codes"] == 0

    density = code_density(codes)
    for name, worst in (("inl_worst", density.inl_worst), ("inl_bestfit_worst", density.inl_bestfit_worst)):
        assert values[f"linearity.{name}_lsb"] == pytest.approx(abs(worst.value), abs=1e-4)
        assert values[f"linearity.{name}_signed_lsb"] == pytest.approx(worst.value, abs=1e-4)
        assert values[f"linearity.{name}_code"] == worst.code


def test_command_counts_missing_codes(tmp_path, capsys):
    codes = ramp_codes(widths({300: -1.0, 301: 0.5, 302: 0.5, 900: -1.0, 901: 0.5, 902: 0.5}))
    path = tmp_path / "ramp.txt"
    write_record(path, codes)
    assert main(["density", str(path), "--count", str(codes.size)]) == 0
    values = figures(capsys.readouterr().out)
    assert values["missing_codes"] == 2
    assert values["dnl_worst_lsb"] == 1.0


@pytest.mark.parametrize("name", ["coherent64_truncated.txt", "coherent64_cut.txt", "coherent64_garbled.txt",
                                  "absent.txt"])
def test_command_fails_on_bad_file(name, capsys):
    assert main(["density", str(CASES / name), "--count", "64"]) == 1
    assert "dnl_worst" not in capsys.readouterr().out


def test_command_fails_on_a_sine_too_short_for_density(capsys):
    assert main(["density", str(CASES / "coherent64.txt"), "--count", "64"]) == 1
    captured = capsys.readouterr()
    assert "dnl_worst" not in captured.out
    assert "does not reach code 0" in captured.err
