import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from model_bench import (FINGERS, FORCED_TRIMS, SWITCH_DRAIN, BenchError, cdac_capacitors,  # noqa: E402
                         forced_carry_errors, lsbtop_network, trim_coupling)

FF = 1e-15
# area and perimeter terms and widening of the typical MIM, for the device line below
MIM = (2e-15, 0.19e-15, -0.025)

# lsbtop to each trim plate, and each plate to ground, in fF
PLATE = {"t4": 1000, "t3": 500, "t2": 250, "t1": 125, "t0": 62.5, "th": 31.25}
TO_GROUND = {"t4": 50, "t3": 25, "t2": 12, "t1": 6, "t0": 3, "th": 1.5}


def netlist(folder, couplings=(), extra=""):
    lines = [".subckt albedo_cdac top lsbtop b9 b8 b7 b6 b5 bd l4 l3 l2 l1 l0 lt t4 t3 t2 t1 t0 th vss",
             "X0 lsbtop l4 sky130_fd_pr__cap_mim_m3_1 l=10 w=10",
             "Cw0 lsbtop top 250e-15",
             "Cw1 lsbtop vss 150e-15"]
    for number, plate in enumerate(PLATE):
        lines.append(f"Cp{number} lsbtop {plate} {PLATE[plate] * FF}")
        lines.append(f"Cg{number} {plate} untied_substrate {TO_GROUND[plate] * FF}")
    for number, (a, b, farads) in enumerate(couplings):
        lines.append(f"Ck{number} {a} {b} {farads}")
    lines += [extra, "Rsubstrate untied_substrate 0 1m", ".ends albedo_cdac"]
    path = folder / "albedo_cdac.spice"
    path.write_text("* extracted\n" + "\n".join(line for line in lines if line) + "\n")
    return path


def coupling_of(path):
    return trim_coupling(lsbtop_network(cdac_capacitors(path, MIM)))


def test_uncoupled_plates_add_their_single_steps(tmp_path):
    coupling = coupling_of(netlist(tmp_path))
    assert len(coupling) == 64
    assert max(abs(value) for value in coupling.values()) < 1e-6 * FF


def test_coupled_pair_against_the_hand_solution(tmp_path):
    k = 20 * FF
    coupling = coupling_of(netlist(tmp_path, [("t4", "t3", k)]))

    # t4 and t3 alone carry the coupling. Each single step grounds the coupling
    # through the closed plate, so the sum of the two counts it about twice.
    a, b = PLATE["t4"] * FF, PLATE["t3"] * FF
    ga = TO_GROUND["t4"] * FF + FINGERS["t4"] * SWITCH_DRAIN
    gb = TO_GROUND["t3"] * FF + FINGERS["t3"] * SWITCH_DRAIN
    det = (a + ga + k) * (b + gb + k) - k * k
    both_floating = (a * a * (b + gb + k) + 2 * a * b * k + b * b * (a + ga + k)) / det
    expected = a * a / (a + ga + k) + b * b / (b + gb + k) - both_floating

    assert coupling[24, False] == pytest.approx(expected, rel=1e-9)
    assert coupling[24, True] == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(-34.86 * FF, abs=0.01 * FF)
    for trim in (0, 16, 8, 7):
        assert abs(coupling[trim, False]) < 1e-6 * FF


def test_mim_device_from_its_size(tmp_path):
    capacitors = cdac_capacitors(netlist(tmp_path), MIM)
    side = 10 - 0.025
    assert capacitors["l4", "lsbtop"] == pytest.approx(2e-15 * side * side + 0.19e-15 * 4 * side)
    assert ("0", "t4") in capacitors


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="No such file"):
        cdac_capacitors(tmp_path / "none.spice", MIM)


def test_netlist_without_the_dac_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt albedo_drv a b\nC1 a b 1e-15\n.ends\n")
    with pytest.raises(BenchError, match="no subcircuit albedo_cdac"):
        cdac_capacitors(path, MIM)


@pytest.mark.parametrize("line", ["Cw9 lsbtop t4 12..e-15", "Cw9 lsbtop t4",
                                  "X9 lsbtop t4 sky130_fd_pr__cap_mim_m3_1 w=5", "M1 lsbtop t4 vss vss nfet"])
def test_garbled_line_fails(tmp_path, line):
    with pytest.raises(BenchError, match="unparsed line"):
        cdac_capacitors(netlist(tmp_path, extra=line), MIM)


def test_trim_plate_left_unconnected_fails(tmp_path):
    path = netlist(tmp_path)
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("Cp2 ")) + "\n")
    with pytest.raises(BenchError, match="between lsbtop and t2"):
        cdac_capacitors(path, MIM)


def forced_log(skip=None):
    lines = []
    for trim in FORCED_TRIMS:
        lines.append(f"forced_trim = {trim}")
        lines += [f"err_lsb_{32 * m} = {trim / 100 + m / 1000}" for m in range(1, 32) if (trim, m) != skip]
        lines.append("worst_err_lsb = 0.5")
    return "\n".join(lines) + "\n"


def test_forced_runs_read_in_order():
    errors = forced_carry_errors(forced_log())
    assert sorted(errors) == FORCED_TRIMS
    assert errors[15][0] == pytest.approx(0.151) and errors[15][30] == pytest.approx(0.181)


def test_forced_run_short_of_an_error_fails():
    with pytest.raises(BenchError, match="trim 16 printed 30 of 31"):
        forced_carry_errors(forced_log(skip=(16, 7)))


def test_forced_run_missing_fails():
    text = forced_log()
    with pytest.raises(BenchError, match="expected"):
        forced_carry_errors(text[:text.index("forced_trim = 17")])
