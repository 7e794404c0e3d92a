import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from adcmeas import code_density, read_codes, spectrum  # noqa: E402

MODEL = ROOT / "build" / "model" / "albedo_model"
PLATES = ["b9", "b8", "b7", "b6", "b5", "bd", "l4", "l3", "l2", "l1", "l0", "lt"]
TRIMS = ["t4", "t3", "t2", "t1", "t0", "th"]
LEVELS = 7
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

# whole-circuit dc set: inputs change two clocks after each sampling instant
CLOCK_NS = 62.5
FIRST_SAMPLE_NS = (1000.0 / CLOCK_NS + 51) * CLOCK_NS
CONVERSION_NS = 16 * CLOCK_NS

# coherent sine for the spectrum: 2003 cycles in 4096 conversions at 1 MS/s
SPECTRUM_POINTS = 4096
SPECTRUM_CYCLES = 2003
SPECTRUM_DBFS = -0.5

HITS_PER_CODE = 64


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


def carry_error(values, trim):
    """Carry error at a multiple of 32, in LSB, from the DAC's capacitances at one trim code in conversion."""
    c_lsbtop = values["c_lsbtop_total"] + values["c_trim_th"]
    c_lsbtop += sum(values[f"c_trim_{name}"] for bit, name in enumerate(TRIMS[:5]) if trim >> (4 - bit) & 1)
    # top's response to a plate through the bridge, relative to a plate on top
    through = values["c_bridge"] / c_lsbtop
    array = sum(values[f"c_lsbtop_{name}"] for name in PLATES[6:11]) * through
    return (values["c_top_b5"] - array) / (values["c_lsbtop_l0"] * through) - 1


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


def characterise(env):
    levels = [kit_cells(env), ROOT / "spice/albedo_cmp.spice", ROOT / "spice/albedo_afe.spice"]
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

    dac = simulate(env, "dac", levels + [bench / "model_dac.spice"])
    for plate in PLATES:
        add(f"c_top_{plate}", need(dac, f"c_top_{plate}", "dac"), "charge on top per volt of the plate's driver")
        add(f"c_lsbtop_{plate}", need(dac, f"c_lsbtop_{plate}", "dac"),
            "charge on lsbtop per volt of the plate's driver")
    for trim in TRIMS:
        add(f"c_trim_{trim}", need(dac, f"c_trim_{trim}", "dac"), "lsbtop capacitance added by closing the switch")
    for name in ["c_top_total", "c_lsbtop_total", "c_bridge"]:
        add(name, need(dac, name, "dac"), "held-node step, trim switches open")
    c_top_total = need(dac, "c_top_total", "dac")
    c_bridge = need(dac, "c_bridge", "dac")
    c_lsbtop_tracking = need(dac, "c_lsbtop_total", "dac") + need(dac, "c_trim_t4", "dac") \
        + need(dac, "c_trim_th", "dac")

    # reset charges from the steps of the floating nodes: dQ = C dV - Cb dV_other
    reset = simulate(env, "reset", levels + [bench / "model_reset.spice"])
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
    add("offset_v", need(offset, "offset_lsb", "offset") * 1.5 / 1024, "comparator offset after storage")
    noise = simulate(env, "noise", [ROOT / "spice/albedo_cmp.spice", bench / "noise_estimate.spice"])
    add("noise_v", need(noise, "vin_rms_uv", "noise") * 1e-6,
        "comparator input-referred noise, chain and stored terms (estimate from .noise)")
    add("tau_preamp_s", 1 / (2 * math.pi * need(noise, "chain_bw_hz", "noise")),
        "preamplifier chain bandwidth as one pole")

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


def agree(env):
    params, _ = characterise(env)
    clock = env["dir"] / "clock.spice"
    clock.write_text(f".param tclk={CLOCK_NS}n\n")
    bench = ROOT / "benches"
    transistors = simulate(env, "dc", [kit_cells(env), ROOT / "spice/albedo_cmp.spice", ROOT / "spice/albedo_afe.spice",
                                       with_root(env, ROOT / "spice/albedo_adc.spice"), clock,
                                       with_root(env, bench / "dc_set.spice"), bench / "albedo_frame.spice"])
    inputs, circuit = [], []
    while f"code_{len(inputs) + 1}" in transistors:
        number = len(inputs) + 1
        inputs.append(need(transistors, f"input_v_{number}", "dc"))
        circuit.append(int(round(need(transistors, f"code_{number}", "dc"))))
    if len(inputs) < 4:
        raise BenchError(f"dc: {len(inputs)} conversions, expected the dc set")

    points = [(0.0, inputs[0])]
    for number in range(1, len(inputs)):
        change = FIRST_SAMPLE_NS + (number - 1) * CONVERSION_NS + 2 * CLOCK_NS
        points += [(change, inputs[number - 1]), (change + 1.0, inputs[number])]
    pwl = env["dir"] / "dc_set.pwl"
    pwl.write_text("".join(f"{time:.3f} {level:.9f}\n" for time, level in points))
    codes, _ = run_model(env, params, "dc", ["+stimulus=dc", f"+pwl={pwl}", f"+conversions={len(inputs)}"])
    model = list(read_codes(codes, len(inputs)))

    differences = [m - c for m, c in zip(model, circuit)]
    for number, (level, m, c) in enumerate(zip(inputs, model, circuit), start=1):
        print(f"input_v_{number} = {level}")
        print(f"circuit_code_{number} = {c}")
        print(f"model_code_{number} = {m}")
    print(f"worst_diff_lsb = {max(abs(d) for d in differences)}")


def main():
    parser = argparse.ArgumentParser(description="model benches on parameters from block simulations")
    parser.add_argument("bench", choices=["linearity", "spectrum", "agree"])
    args = parser.parse_args()
    env = corner()
    try:
        if args.bench == "linearity":
            linearity(env)
        elif args.bench == "spectrum":
            spectrum_bench(env)
        else:
            agree(env)
    except (BenchError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
