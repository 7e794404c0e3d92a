import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from model_bench import carry_error, read_params  # noqa: E402

MODEL = ROOT / "build" / "model" / "albedo_model"
NOMINAL = ROOT / "tests" / "cases" / "nominal_model.params"


def found_trim(values, folder):
    params = folder / "model.params"
    params.write_text("".join(f"{name} {value!r}\n" for name, value in values.items()))
    pwl = folder / "level.pwl"
    pwl.write_text("0 0.5\n")
    result = subprocess.run([str(MODEL), f"+params={params}", "+stimulus=dc", f"+pwl={pwl}", "+conversions=1",
                             f"+codes={folder / 'codes.txt'}"], capture_output=True, text=True, check=True)
    lines = [line for line in result.stdout.splitlines() if line.startswith("trim_code =")]
    assert len(lines) == 1, result.stdout
    return int(lines[0].split("=")[1])


# lsbtop parasitic away from the drawn estimate, across the trim range (about 257 fF a carry LSB)
@pytest.mark.parametrize("extra_ff", [-700, -350, -100, 0, 150, 400, 800])
def test_search_rounds_to_the_nearest_code(extra_ff, tmp_path):
    assert MODEL.is_file(), "build the model first (make model)"
    values = read_params(NOMINAL)
    values.update(noise_v=0.0, offset_v=0.0, q_top_reset=0.0, q_lsbtop_reset=0.0)
    values["c_lsbtop_total"] += extra_ff * 1e-15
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
