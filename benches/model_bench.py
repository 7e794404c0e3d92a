import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "layout"))

from adcmeas import code_density, read_codes, spectrum  # noqa: E402
from size_bridge import FINGERS, GROUND, SWITCH_DRAIN, mim, node_matrix  # noqa: E402

MODEL = ROOT / "build" / "model" / "albedo_model"
PLATES = ["b9", "b8", "b7", "b6", "b5", "bd", "l4", "l3", "l2", "l1", "l0", "lt"]
TRIMS = ["t4", "t3", "t2", "t1", "t0", "th"]
BITS = ["l0", "l1", "l2", "l3", "l4", "b5", "b6", "b7", "b8", "b9"]
LEVELS = 7
CODES = 32
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

# whole-circuit dc set: inputs change two clocks after each sampling instant
CLOCK_NS = 62.5
FIRST_SAMPLE_NS = (1000.0 / CLOCK_NS + 61) * CLOCK_NS
CONVERSION_NS = 16 * CLOCK_NS

# coherent sine for the spectrum: 2003 cycles in 4096 conversions at 1 MS/s
SPECTRUM_POINTS = 4096
SPECTRUM_CYCLES = 2003
SPECTRUM_DBFS = -0.5

HITS_PER_CODE = 64

# trim codes of the forced carry runs, around the codes that the search finds
FORCED_TRIMS = [14, 15, 16, 17]


class BenchError(RuntimeError):
    pass


def corner():
    try:
        return {
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "seed": int(os.environ.get("SIGNOFF_SEED") or 1),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "vref": float(os.environ["SIGNOFF_VREF"]),
            "vcm": float(os.environ["SIGNOFF_VCM"]),
            "pdk": Path(os.environ["PDK_ROOT"]),
        }
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: run this through signoff") from None


def kit_cells(env):
    return env["pdk"] / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def figures_of(text):
    """The 'name = number' lines of a log; other lines are skipped."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def read_params(path):
    """The values of a model parameter file, by name."""
    values = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and not fields[0].startswith("#"):
            values[fields[0]] = float(fields[1])
    return values


def coupling_name(trim, half_grounded):
    return f"c_coupling_half_{'grounded' if half_grounded else 'floating'}_{trim}"


def lsbtop_capacitance(values, trim, half_grounded=True):
    """lsbtop's capacitance at a trim code: the measured single steps and their coupling in that state."""
    c = values["c_lsbtop_total"] + values[coupling_name(trim, half_grounded)]
    c += sum(values[f"c_trim_{name}"] for bit, name in enumerate(TRIMS[:5]) if trim >> (4 - bit) & 1)
    if half_grounded:
        c += values["c_trim_th"]
    return c


def top_weights(values, trim, half_grounded=True):
    """Top's move per volt of each plate, by plate, top and lsbtop floating."""
    c_ll = lsbtop_capacitance(values, trim, half_grounded)
    c_b = values["c_bridge"]
    det = values["c_top_total"] * c_ll - c_b * c_b
    return {plate: (c_ll * values[f"c_top_{plate}"] + c_b * values[f"c_lsbtop_{plate}"]) / det for plate in PLATES}


def dac_top(weights, code):
    """Top's move for a code, per volt of the reference."""
    return sum(weights[plate] for bit, plate in enumerate(BITS) if code >> bit & 1)


def carry_error(values, trim):
    """Carry error of the LSB array in conversion, in LSB of l0, at one trim code."""
    weights = top_weights(values, trim)
    return (weights["b5"] - sum(weights[plate] for plate in BITS[:5])) / weights["l0"] - 1


def carry_errors(values, trim):
    """Errors at the 31 multiples of 32 against the mean LSB from codes 0 and 1023, as the carry run takes them."""
    weights = top_weights(values, trim)
    lsb = (dac_top(weights, 1023) - dac_top(weights, 0)) / 1023
    return [(dac_top(weights, 32 * m) - dac_top(weights, 32 * m - 1)) / lsb - 1 for m in range(1, CODES)]


def kit_value(path, name):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    match = re.search(rf"\b{name}\s*=\s*([-+\d.eE]+)(u?)", text)
    if not match:
        raise BenchError(f"{path}: no {name}")
    return float(match[1]) * (1e-6 if match[2] else 1)


def mim_corner(header, pdk):
    """Area and perimeter terms of cap_mim_m3_1 (F/um^2, F/um) at the header's corner, and its widening (um)."""
    try:
        match = re.search(r"(\S*/rescap/\S+__lin\.spice)", Path(header).read_text())
    except OSError as error:
        raise BenchError(f"{header}: {error.strerror}") from None
    if not match:
        raise BenchError(f"{header}: no rescap corner")
    widening = kit_value(pdk / "sky130A/libs.tech/ngspice/sky130_fd_pr__model__r+c.model.spice", "m3_dw") * 1e6
    return kit_value(match[1], "camimc"), kit_value(match[1], "cpmimc"), widening


def cdac_capacitors(netlist, corner_mim):
    """Capacitance between each pair of nets of the extracted albedo_cdac, MIM devices and wiring summed."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise BenchError(f"{netlist}: {error.strerror}") from None
    block = re.search(r"^\.subckt\s+albedo_cdac\s.*?^\.ends", text, re.M | re.S | re.I)
    if not block:
        raise BenchError(f"{netlist}: no subcircuit albedo_cdac")
    capacitors = {}
    for line in block[0].splitlines()[1:-1]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        try:
            if words[0][0] in "Xx" and words[3] == "sky130_fd_pr__cap_mim_m3_1":
                size = dict(word.split("=") for word in words[4:])
                farads = mim(float(size["w"]), float(size["l"]), corner_mim)
            elif words[0][0] in "Cc" and len(words) == 4:
                farads = float(words[3])
            elif words[0][0] in "Rr" and len(words) == 4:
                continue
            else:
                raise ValueError
        except (IndexError, KeyError, ValueError):
            raise BenchError(f"{netlist}: unparsed line in albedo_cdac: {line.strip()}") from None
        a, b = ("0" if net in GROUND else net for net in words[1:3])
        if a != b:
            pair = tuple(sorted((a, b)))
            capacitors[pair] = capacitors.get(pair, 0.0) + farads
    for plate in TRIMS:
        if capacitors.get(tuple(sorted(("lsbtop", plate))), 0.0) <= 0.0:
            raise BenchError(f"{netlist}: no capacitor between lsbtop and {plate}")
    return capacitors


def lsbtop_network(capacitors):
    """lsbtop's capacitance in each switch state, every other net held: closed trim plates grounded, open ones
    floating on their switch's drain junction."""
    matrix, index = node_matrix(capacitors, ["lsbtop"] + TRIMS)
    for plate in TRIMS:
        matrix[index[plate], index[plate]] += FINGERS[plate] * SWITCH_DRAIN
    table = {}
    for trim in range(CODES):
        for half_grounded in (False, True):
            closed = [trim >> (4 - bit) & 1 for bit in range(5)] + [half_grounded]
            floating = [index[plate] for plate, shut in zip(TRIMS, closed) if not shut]
            c = matrix[0, 0]
            if floating:
                coupling = matrix[0, floating]
                c -= coupling @ np.linalg.solve(matrix[np.ix_(floating, floating)], coupling)
            table[trim, half_grounded] = c
    return table


def trim_coupling(table):
    """What each state of the network adds to the sum of its single-switch steps."""
    base = table[0, False]
    steps = [table[1 << (4 - bit), False] - base for bit in range(5)]
    half = table[0, True] - base
    coupling = {}
    for (trim, half_grounded), c in table.items():
        summed = base + sum(step for bit, step in enumerate(steps) if trim >> (4 - bit) & 1)
        coupling[trim, half_grounded] = c - summed - (half if half_grounded else 0.0)
    return coupling


def simulate(env, name, includes):
    """Run one ngspice deck made of the corner's header, its cells and the given files."""
    deck = env["dir"] / f"{name}.sp"
    lines = [f"albedo-split model characterisation: {name}"]
    lines += [f".include {env['header']}", f".include {env['netlist']}"]
    lines += [f".include {path}" for path in includes]
    lines.append(".end")
    deck.write_text("\n".join(lines) + "\n")
    log = env["dir"] / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", str(deck)], stdout=output, stderr=subprocess.STDOUT,
                                cwd=env["dir"])
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.startswith("Error") or "error:" in line.lower()]
    if result.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice failed ({result.returncode}): {errors[:3]}")
    return figures_of(text)


def need(figures, name, deck):
    value = figures.get(name)
    if value is None or not math.isfinite(value):
        raise BenchError(f"{deck}: no figure {name}")
    return value


def resistor(path, name):
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == name:
            return float(fields[3])
    raise BenchError(f"{path}: no resistor {name}")


def with_root(env, path):
    """A copy of a project file with $ROOT filled in, for decks outside signoff."""
    copy = env["dir"] / path.name
    copy.write_text(path.read_text().replace("$ROOT", str(ROOT)))
    return copy


def dac_levels(env):
    return [kit_cells(env), ROOT / "spice/albedo_cmp.spice", ROOT / "spice/albedo_afe.spice"]


def characterise_dac(env, add):
    """Plate couplings and lsbtop's capacitance at every trim state, through the drivers and from the
    extracted network."""
    dac = simulate(env, "dac", dac_levels(env) + [ROOT / "benches/model_dac.spice"])
    for plate in PLATES:
        add(f"c_top_{plate}", need(dac, f"c_top_{plate}", "dac"), "charge on top per volt of the plate's driver")
        add(f"c_lsbtop_{plate}", need(dac, f"c_lsbtop_{plate}", "dac"),
            "charge on lsbtop per volt of the plate's driver")
    for trim in TRIMS:
        add(f"c_trim_{trim}", need(dac, f"c_trim_{trim}", "dac"), "lsbtop capacitance added by closing the switch")
    for name in ["c_top_total", "c_lsbtop_total", "c_bridge"]:
        add(name, need(dac, name, "dac"), "held-node step, trim switches open")

    capacitors = cdac_capacitors(env["netlist"], mim_corner(env["header"], env["pdk"]))
    coupling = trim_coupling(lsbtop_network(capacitors))
    for half_grounded in (False, True):
        for trim in range(CODES):
            add(coupling_name(trim, half_grounded), coupling[trim, half_grounded],
                "extracted network less the sum of its single-switch steps")


def characterise(env):
    bench = ROOT / "benches"
    params = []

    def add(name, value, source):
        params.append((name, value, source))

    frame = bench / "albedo_frame.spice"
    add("vref", env["vref"], "corner")
    add("vcm", env["vcm"], "corner")
    add("temp_c", env["temp"], "corner")
    add("r_source", resistor(frame, "rin"), "input source resistance of the whole-circuit frame")
    add("r_vcm", resistor(frame, "rcm"), "vcm source resistance of the whole-circuit frame")

    characterise_dac(env, add)
    values = dict((name, value) for name, value, _ in params)
    c_top_total = values["c_top_total"]
    c_bridge = values["c_bridge"]
    c_lsbtop_tracking = lsbtop_capacitance(values, 16)

    # reset charges from the steps of the floating nodes: dQ = C dV - Cb dV_other
    reset = simulate(env, "reset", dac_levels(env) + [bench / "model_reset.spice"])
    top_step = need(reset, "top_step_v", "reset")
    lsbtop_step = need(reset, "lsbtop_step_v", "reset")
    add("q_top_reset", c_top_total * top_step - c_bridge * lsbtop_step,
        f"top step {top_step * 1e3:.4f} mV at the sampling edge")
    add("q_lsbtop_reset", c_lsbtop_tracking * lsbtop_step - c_bridge * top_step,
        f"lsbtop step {lsbtop_step * 1e3:.4f} mV at the sampling edge")
    add("storage_after_reset_s", need(reset, "oos_after_rtop_ps", "reset") * 1e-12,
        "oos after rtop at half supply, one controller edge")
    add("tau_dac_s", need(reset, "tau_dac_s", "reset"), "top settling to 0.1 % after the drivers engage, over ln(1000)")

    sampler = simulate(env, "sampler", [kit_cells(env), bench / "model_sampler.spice"])
    for index in range(LEVELS):
        add(f"sampler_level_{index}", need(sampler, f"sampler_level_{index}", "sampler"), "input level")
        add(f"ron_branch_{index}", need(sampler, f"ron_branch_{index}", "sampler"),
            "b9 transmission gate, boosted")
    add("ron_top", need(sampler, "ron_top", "sampler"), "top switch at vcm")

    offset = simulate(env, "offset", [kit_cells(env), ROOT / "spice/albedo_cmp.spice",
                                      bench / "offset_search.spice"])
    add("offset_v", need(offset, "offset_top_uv", "offset") * 1e-6,
        "comparator offset at top after storage, top driven through 50 ohm (conversions)")
    add("offset_slot_v", need(offset, "offset_slot_top_uv", "offset") * 1e-6,
        "comparator offset at top in the calibration slot's edge order, top floating (weighings)")
    noise = simulate(env, "noise", [kit_cells(env), ROOT / "spice/albedo_cmp.spice", bench / "noise_estimate.spice"])
    add("noise_v", need(noise, "vin_rms_uv", "noise") * 1e-6,
        "comparator input-referred noise, chain and stored terms (estimate from .noise)")
    tau_preamp = 1 / (2 * math.pi * need(noise, "chain_bw_hz", "noise"))
    add("tau_preamp_s", tau_preamp, "preamplifier chain bandwidth as one pole")
    add("enable_settle_s", 6 * tau_preamp,
        "six time constants of the chain, an estimate; these benches never change the enables after reset")

    path = env["dir"] / "model.params"
    with open(path, "w") as out:
        for name, value, source in params:
            out.write(f"{name} {value:.9e}  # {source}\n")
    return path, dict((name, value) for name, value, _ in params)


def run_model(env, params, name, plusargs):
    codes = env["dir"] / f"{name}_codes.txt"
    command = [str(MODEL), f"+params={params}", f"+seed={env['seed']}", f"+codes={codes}"] + plusargs
    log = env["dir"] / f"{name}_model.log"
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, cwd=env["dir"])
    text = log.read_text(errors="replace")
    if result.returncode != 0 or "$finish" not in text:
        raise BenchError(f"model run {name} failed ({result.returncode}): {text[-400:]}")
    figures = figures_of(text)
    for figure in ["cal_time_us", "trim_code"]:
        need(figures, figure, name)
    if need(figures, "contentions", name) != 0:
        raise BenchError(f"model run {name}: driver contention in the model")
    if need(figures, "enable_errors", name) != 0:
        raise BenchError(f"model run {name}: the comparator decided or stored while disabled or settling")
    return codes, figures


def linearity(env):
    params, values = characterise(env)
    lsb = values["vref"] / 1024
    start, stop = -3 * lsb, values["vref"] + 3 * lsb
    count = int(round((stop - start) / lsb * HITS_PER_CODE))
    ramp = [f"+stimulus=ramp", f"+from={start}", f"+to={stop}", f"+conversions={count}",
            f"+ramp_start_ns={FIRST_SAMPLE_NS}"]

    codes, figures = run_model(env, params, "ramp", ramp)
    after = code_density(read_codes(codes, count))
    codes_untrimmed, _ = run_model(env, params, "ramp_untrimmed", ramp + ["+untrimmed"])
    before = code_density(read_codes(codes_untrimmed, count))

    print(f"dnl_worst_lsb = {abs(after.dnl_worst[1]):.4f}")
    print(f"dnl_worst_code = {after.dnl_worst[0]}")
    print(f"inl_worst_lsb = {abs(after.inl_worst[1]):.4f}")
    print(f"inl_worst_code = {after.inl_worst[0]}")
    print(f"inl_bestfit_worst_lsb = {abs(after.inl_bestfit_worst[1]):.4f}")
    print(f"missing_codes = {len(after.missing_codes)}")
    print(f"dnl_precal_worst_lsb = {abs(before.dnl_worst[1]):.4f}")
    print(f"inl_precal_worst_lsb = {abs(before.inl_worst[1]):.4f}")
    print(f"trim_code = {int(figures['trim_code'])}")
    print(f"model_cal_time_us = {figures['cal_time_us']:.4f}")


def spectrum_bench(env):
    params, values = characterise(env)
    amplitude = values["vref"] / 2 * 10 ** (SPECTRUM_DBFS / 20)
    hz = SPECTRUM_CYCLES / SPECTRUM_POINTS * 1e9 / CONVERSION_NS
    # zero phase at the first sampling instant
    phase = -2 * math.pi * hz * FIRST_SAMPLE_NS * 1e-9
    sine = ["+stimulus=sine", f"+offset={values['vref'] / 2}", f"+amplitude={amplitude}", f"+hz={hz}",
            f"+phase={phase}", f"+conversions={SPECTRUM_POINTS}"]
    codes, figures = run_model(env, params, "sine", sine)
    result = spectrum(read_codes(codes, SPECTRUM_POINTS), SPECTRUM_CYCLES)
    print(f"sndr_db = {result.sndr_db:.3f}")
    print(f"sfdr_db = {result.sfdr_db:.3f}")
    print(f"enob = {result.enob:.3f}")
    print(f"thd_db = {result.thd_db:.3f}")
    print(f"input_hz = {hz:.1f}")
    print(f"trim_code = {int(figures['trim_code'])}")


def input_estimates(codes, residues, values):
    """The input that each conversion saw, from its code with bit 0 on trial and top's residue."""
    lsb = values["vref"] / 1024
    attenuation = sum(values[f"c_top_{plate}"] for plate in PLATES[:6]) / values["c_top_total"]
    return [(code | 1) * lsb - residue / attenuation for code, residue in zip(codes, residues)]


def agree(env):
    params, values = characterise(env)
    clock = env["dir"] / "clock.spice"
    clock.write_text(f".param tclk={CLOCK_NS}n fast_mode=0\n")
    bench = ROOT / "benches"
    transistors = simulate(env, "dc", [kit_cells(env), ROOT / "spice/albedo_cmp.spice", ROOT / "spice/albedo_afe.spice",
                                       with_root(env, ROOT / "spice/albedo_adc.spice"), clock,
                                       with_root(env, bench / "dc_set.spice"), bench / "albedo_frame.spice"])
    inputs, circuit, circuit_residues = [], [], []
    while f"code_{len(inputs) + 1}" in transistors:
        number = len(inputs) + 1
        inputs.append(need(transistors, f"input_v_{number}", "dc"))
        circuit.append(int(round(need(transistors, f"code_{number}", "dc"))))
        circuit_residues.append(need(transistors, f"top_residue_v_{number}", "dc"))
    if len(inputs) < 4:
        raise BenchError(f"dc: {len(inputs)} conversions, expected the dc set")
    circuit_trim = int(round(need(transistors, "trim_code", "dc")))

    points = [(0.0, inputs[0])]
    for number in range(1, len(inputs)):
        change = FIRST_SAMPLE_NS + (number - 1) * CONVERSION_NS + 2 * CLOCK_NS
        points += [(change, inputs[number - 1]), (change + 1.0, inputs[number])]
    pwl = env["dir"] / "dc_set.pwl"
    pwl.write_text("".join(f"{time:.3f} {level:.9f}\n" for time, level in points))
    stimulus = ["+stimulus=dc", f"+pwl={pwl}", f"+conversions={len(inputs)}"]
    codes, figures = run_model(env, params, "dc", stimulus)
    model = list(read_codes(codes, len(inputs)))

    # the same set without noise, for the residues
    quiet_codes, quiet = run_model(env, params, "dc_noiseless",
                                   stimulus + ["+noiseless", f"+residue_start_ns={FIRST_SAMPLE_NS}"])
    quiet_model = list(read_codes(quiet_codes, len(inputs)))
    model_residues = [need(quiet, f"top_residue_v_{number}", "dc_noiseless") for number in range(1, len(inputs) + 1)]

    lsb = values["vref"] / 1024
    circuit_estimates = input_estimates(circuit, circuit_residues, values)
    model_estimates = input_estimates(quiet_model, model_residues, values)
    residue_differences = [(m - c) / lsb for m, c in zip(model_estimates, circuit_estimates)]

    differences = [m - c for m, c in zip(model, circuit)]
    for number, (level, m, c) in enumerate(zip(inputs, model, circuit), start=1):
        print(f"input_v_{number} = {level}")
        print(f"circuit_code_{number} = {c}")
        print(f"model_code_{number} = {m}")
        print(f"model_noiseless_code_{number} = {quiet_model[number - 1]}")
        print(f"circuit_residue_v_{number} = {circuit_residues[number - 1]:.6e}")
        print(f"model_residue_v_{number} = {model_residues[number - 1]:.6e}")
        print(f"residue_diff_lsb_{number} = {residue_differences[number - 1]:.4f}")
    print(f"circuit_trim_code = {circuit_trim}")
    print(f"model_trim_code = {int(figures['trim_code'])}")
    print(f"model_noiseless_trim_code = {int(quiet['trim_code'])}")
    print(f"residue_diff_lsb = {max(abs(d) for d in residue_differences):.4f}")
    print(f"worst_diff_lsb = {max(abs(d) for d in differences)}")


def forced_carry_errors(text):
    """The carry errors of each forced run, by trim code, in the order that the log prints them."""
    runs, trim = {}, None
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name == "forced_trim":
            trim = int(float(value))
            runs[trim] = {}
        elif name.startswith("err_lsb_") and trim is not None:
            runs[trim][int(name[8:])] = float(value)
    errors = {}
    for trim, run in runs.items():
        if sorted(run) != [32 * m for m in range(1, CODES)] or not all(map(math.isfinite, run.values())):
            raise BenchError(f"forced: trim {trim} printed {len(run)} of 31 carry errors")
        errors[trim] = [run[32 * m] for m in range(1, CODES)]
    if sorted(errors) != FORCED_TRIMS:
        raise BenchError(f"forced: runs at trim codes {sorted(errors)}, expected {FORCED_TRIMS}")
    return errors


def trimcodes(env):
    params = []
    characterise_dac(env, lambda name, value, source: params.append((name, value)))
    values = dict(params)
    bench = ROOT / "benches"
    simulate(env, "forced", [kit_cells(env), bench / "cdac_frame.spice", with_root(env, bench / "cdac_forced.spice")])
    circuit = forced_carry_errors((env["dir"] / "forced.log").read_text(errors="replace"))

    worst = 0.0
    for trim in FORCED_TRIMS:
        model = carry_errors(values, trim)
        differences = [m - c for m, c in zip(model, circuit[trim])]
        worst = max(worst, max(abs(d) for d in differences))
        print(f"circuit_mean_err_lsb_{trim} = {sum(circuit[trim]) / len(circuit[trim]):.4f}")
        print(f"model_mean_err_lsb_{trim} = {sum(model) / len(model):.4f}")
        print(f"circuit_worst_err_lsb_{trim} = {max(circuit[trim], key=abs):.4f}")
        print(f"model_worst_err_lsb_{trim} = {max(model, key=abs):.4f}")
        print(f"diff_lsb_{trim} = {max(differences, key=abs):.4f}")
        print(f"coupling_ff_{trim} = {values[coupling_name(trim, True)] * 1e15:.2f}")
    print(f"worst_diff_lsb = {worst:.4f}")


def main():
    parser = argparse.ArgumentParser(description="model benches on parameters from block simulations")
    parser.add_argument("bench", choices=["linearity", "spectrum", "agree", "trimcodes"])
    args = parser.parse_args()
    env = corner()
    try:
        if args.bench == "linearity":
            linearity(env)
        elif args.bench == "spectrum":
            spectrum_bench(env)
        elif args.bench == "trimcodes":
            trimcodes(env)
        else:
            agree(env)
    except (BenchError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
