import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from model_bench import (PLATES, carry_error, carry_errors, coupling_name, lsbtop_capacitance,  # noqa: E402
                         read_params)

MODEL = ROOT / "build" / "model" / "albedo_model"
NOMINAL = ROOT / "tests" / "cases" / "nominal_model.params"


def convert(values, folder, level=0.5):
    """The trim code found and the code of one conversion."""
    params = folder / "model.params"
    params.write_text("".join(f"{name} {value!r}\n" for name, value in values.items()))
    pwl = folder / "level.pwl"
    pwl.write_text(f"0 {level}\n")
    codes = folder / "codes.txt"
    result = subprocess.run([str(MODEL), f"+params={params}", "+stimulus=dc", f"+pwl={pwl}", "+conversions=1",
                             f"+codes={codes}"], capture_output=True, text=True, check=True)
    lines = [line for line in result.stdout.splitlines() if line.startswith("trim_code =")]
    assert len(lines) == 1, result.stdout
    return int(lines[0].split("=")[1]), int(codes.read_text().split()[1])


def found_trim(values, folder):
    return convert(values, folder)[0]


# lsbtop parasitic away from the drawn estimate, across the trim range (about 257 fF a carry LSB),
# and trim plates that couple where t4 floats beside a closed t3, as drawn
@pytest.mark.parametrize("coupling_ff", [0, -40])
@pytest.mark.parametrize("extra_ff", [-700, -350, -100, 0, 150, 400, 800])
def test_search_rounds_to_the_nearest_code(extra_ff, coupling_ff, tmp_path):
    assert MODEL.is_file(), "build the model first (make model)"
    values = read_params(NOMINAL)
    values.update(noise_v=0.0, offset_v=0.0, offset_slot_v=0.0, q_top_reset=0.0, q_lsbtop_reset=0.0)
    values["c_lsbtop_total"] += extra_ff * 1e-15
    for trim in range(8, 16):
        for half_grounded in (False, True):
            values[coupling_name(trim, half_grounded)] = coupling_ff * 1e-15
    errors = [carry_error(values, trim) for trim in range(32)]
    assert errors[0] < -0.5 and errors[31] > 0.5, "parasitic outside the trim range"

    trim = found_trim(values, tmp_path)
    steps = [abs(a - b) for a, b in zip(errors, errors[1:])]
    assert abs(errors[trim]) <= 0.5 * max(steps) + 0.02
    assert abs(errors[trim]) <= min(abs(error) for error in errors) + 0.02


def test_carry_error_sign_and_size():
    values = read_params(NOMINAL)
    # a heavier lsbtop lowers the LSB weight, so the carry error rises at every code
    heavier = dict(values, c_lsbtop_total=values["c_lsbtop_total"] + 257e-15)
    shift = carry_error(heavier, 16) - carry_error(values, 16)
    assert 0.8 < shift < 1.2


def test_coupling_enters_at_its_own_code():
    values = read_params(NOMINAL)
    coupled = dict(values, **{coupling_name(15, True): -36e-15})
    assert lsbtop_capacitance(coupled, 15) - lsbtop_capacitance(values, 15) == pytest.approx(-36e-15)
    assert lsbtop_capacitance(coupled, 15, half_grounded=False) == lsbtop_capacitance(values, 15, half_grounded=False)
    assert carry_error(coupled, 14) == carry_error(values, 14)
    assert -0.16 < carry_error(coupled, 15) - carry_error(values, 15) < -0.12


def test_carry_errors_against_one_plate_step():
    values = read_params(NOMINAL)
    errors = carry_errors(values, 16)
    assert len(errors) == 31
    # equal units and code 16 balanced: no error at a carry of the lsb array alone
    assert max(abs(error) for error in errors) < 1e-3
    heavier = dict(values, c_lsbtop_total=values["c_lsbtop_total"] + 257e-15)
    shifts = [a - b for a, b in zip(carry_errors(heavier, 16), errors)]
    assert all(0.8 < shift < 1.2 for shift in shifts)


# top switch charge worth 10 LSB at top; storage ends before it, just after it, or long after it
@pytest.mark.parametrize("storage_after_s, stored", [(-16e-12, 0.0), (1.0e-9, 0.25), (1e-6, 1.0)])
def test_share_of_the_top_switch_charge_stored(storage_after_s, stored, tmp_path):
    assert MODEL.is_file(), "build the model first (make model)"
    values = read_params(NOMINAL)
    values.update(noise_v=0.0, offset_v=0.0, offset_slot_v=0.0, q_lsbtop_reset=0.0, tau_preamp_s=3.476e-9,
                  storage_after_reset_s=storage_after_s)
    lsb = values["vref"] / 1024
    level = 500.5 * lsb
    clean_trim, clean = convert(dict(values, q_top_reset=0.0), tmp_path, level)
    attenuation = sum(values[f"c_top_{plate}"] for plate in PLATES[:6]) / values["c_top_total"]
    charged_trim, charged = convert(dict(values, q_top_reset=-10 * lsb * attenuation * values["c_top_total"]),
                                    tmp_path, level)
    # the weighings store the charge whole, so the search is the same
    assert charged_trim == clean_trim
    assert abs(charged - clean - 10 * (1 - stored)) <= 1
