import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SUITES = ["tests/test_density.py", "tests/test_spectrum.py"]

# each planted bug and a test that must catch it
FAULTS = {
    "dnl_sign_swapped": "tests/test_density.py::test_planted_dnl_of_both_signs",
    "inl_conventions_swapped": "tests/test_density.py::test_bow_in_both_conventions",
    "worst_signed_maximum": "tests/test_density.py::test_worst_dnl_is_the_larger_magnitude",
    "sndr_amplitude_decibels": "tests/test_spectrum.py::test_known_noise_sets_sndr",
}


def copy_project(destination):
    shutil.copytree(ROOT / "adcmeas", destination / "adcmeas", ignore=shutil.ignore_patterns("__pycache__"))
    (destination / "tests").mkdir()
    shutil.copytree(ROOT / "tests" / "cases", destination / "tests" / "cases")
    for suite in SUITES:
        shutil.copy(ROOT / suite, destination / suite)


def run_suites(directory):
    # the copy goes first on the path, so that its own adcmeas is the one imported
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-rf", "-p", "no:cacheprovider", *SUITES],
                          cwd=directory, env={**os.environ, "PYTHONPATH": str(directory)},
                          capture_output=True, text=True, timeout=300)


def test_clean_copy_passes(tmp_path):
    copy_project(tmp_path)
    run = run_suites(tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_planted_fault_is_caught(tmp_path, fault):
    copy_project(tmp_path)
    patch = ROOT / "tests" / "faults" / f"{fault}.patch"
    applied = subprocess.run(["git", "apply", str(patch)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    # exit status 1 means that tests ran and failed; a crash or a collection error is another status
    run = run_suites(tmp_path)
    assert run.returncode == 1, run.stdout + run.stderr
    assert f"FAILED {FAULTS[fault]}" in run.stdout
