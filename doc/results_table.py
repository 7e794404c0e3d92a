"""Writes the results table (generated text) into README.md and doc/datasheet.rst between their
'results table' markers, from the values.csv of the last `signoff run` of both configurations,
the power table by mode from that run's logs (and those of `make dc2m-corners`), and the
datasheet's linearity table from that run's linearity logs.
Run from the project root: python3 doc/results_table.py"""
import csv
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = [ROOT / "build/signoff/albedo_cdac/spec/values.csv", ROOT / "build/signoff/albedo/spec/values.csv"]
CORNERS = ["tt", "ss_cold", "ff_hot"]

EXTRACTED = "transistors, extracted DAC"
SCHEMATIC = "transistors, schematic"
MODEL = "model, extracted DAC"

# row, what it is, limit, source, digits
ROWS = [
    ("carry_step", "carry step error after calibration", "≤ 0.5 LSB", EXTRACTED, 3),
    ("carry_step_mismatch", "the same, 10 mismatch samples", "≤ 0.5 LSB", EXTRACTED, 3),
    ("carry_step_dac", "carry step error, DAC and drivers alone, trim 16", "≤ 0.5 LSB", EXTRACTED, 3),
    ("dc_codes", "DC set of 0.1, 1.4, 0.1, 0.55, 0.95, 1.49 and 0.01 V against ideal", "≤ 2 LSB", EXTRACTED, 2),
    ("dc_codes_hot_low", "the same at 1.62 V and 85 °C, typical and fast transistors (own)", "≤ 2 LSB", EXTRACTED, 2),
    ("cal_time", "reset release to ready", "≤ 4 µs", EXTRACTED, 3),
    ("comparator_noise", "comparator input noise, estimate from .noise", "≤ 0.3 LSB rms", SCHEMATIC, 3),
    ("dnl", "DNL after calibration, 30 mismatch samples", "≤ 0.75 LSB", MODEL, 3),
    ("inl", "end-point INL after calibration, 30 samples", "≤ 1 LSB", MODEL, 3),
    ("sndr", "SNDR, 489 kHz at -0.5 dBFS, 1 MS/s", "≥ 56 dB", MODEL, 1),
    ("analog_power", "vdda, vref and vcm power at 1 MS/s", "≤ 250 µW at tt", EXTRACTED, 1),
    ("sine_tt", "16 conversions of a 0.49 MHz sine, worst residual", "≤ 2 LSB", EXTRACTED, 3),
    ("bias_startup", "bias start-up from zero", "≤ 2 µs", SCHEMATIC, 3),
    ("model_agreement", "model against transistors on the DC set", "≤ 1 LSB", "model and transistors", 0),
    ("logic_bench", "failed checks of the controller's testbench", "0", "RTL and model", 0),
    ("logic_reset", "controller outputs unknown after reset, in Icarus", "0", "RTL", 0),
    ("flow_setup_slack", "setup slack, routed, slow and fast, 5 % derate", "≥ 0 ns", "routed controller", 2),
    ("flow_hold_slack", "hold slack, routed, slow and fast, 5 % derate", "≥ 0 ns", "routed controller", 2),
    ("flow_violations", "detailed-route DRC violations", "0", "routed controller", 0),
    ("sndr_stretch", "SNDR (stretch)", "≥ 58 dB", MODEL, 1),
    ("dc_codes_2msps", "DC set at 2 MS/s with a 32 MHz clock (stretch)", "≤ 2 LSB", EXTRACTED, 2),
    ("flow_setup_slack_32mhz", "setup slack at 32 MHz (own, stretch)", "≥ 0 ns", "routed controller", 2),
    ("flow_hold_slack_32mhz", "hold slack at 32 MHz (own, stretch)", "≥ 0 ns", "routed controller", 2),
    ("phase_order", "least gap between phase steps (own)", "≥ 10 ns", EXTRACTED, 1),
    ("calibration_reset_before_storage", "resets open before storage ends in a slot (own)", "≥ 85 ns", EXTRACTED, 1),
    ("calibration_reset_before_storage_32mhz", "the same at 32 MHz (own)", "≥ 85 ns", EXTRACTED, 1),
    ("tracking_full_step", "1.5 V step settled in the tracking window (own)", "≤ 0.1 LSB", SCHEMATIC, None),
    ("sampler_ron_flatness", "on-resistance change over 0 to 1.5 V (own)", "≤ 100 Ω", SCHEMATIC, 1),
    ("boost_stress", "boost margin below vccd (own)", "≥ 0 V", EXTRACTED, 3),
    ("switch_stress", "input switch stress margin below vccd (own)", "≥ 0 V", EXTRACTED, 3),
    ("node_range", "top and MSB plates inside 0 and vdda (own)", "≥ 0 V", EXTRACTED, 3),
    ("trim_stress", "trim switch gate to plate below vccd (own)", "≥ 0 V", EXTRACTED, 3),
    ("trim_step_departure", "worst trim step from the mean step (own)", "≤ 0.03 LSB", EXTRACTED, 3),
    ("trim_code_agreement", "carry error at trim 14 to 17, model against transistors (own)", "≤ 0.03 LSB",
     "model and transistors", 3),
    ("residue_agreement", "residue after the last bit, model against transistors (own)", "≤ 0.1 LSB",
     "model and transistors", 3),
    ("latch_decision_time", "latch decision from ±0.1 mV (own)", "≤ 10 ns", SCHEMATIC, 2),
    ("comparator_sequence", "wrong decisions of a conversion's residues and their mirror (own)", "0", SCHEMATIC, 0),
    ("comparator_sequence_hot_low", "the same at 1.62 V and 85 °C, typical and fast transistors (own)", "0",
     SCHEMATIC, 0),
    ("overdrive_hold", "latch input moved by six overdriven cycles (own)", "≤ 0.05 LSB", SCHEMATIC, 4),
    ("overdrive_hold_hot_low", "the same at 1.62 V and 85 °C, typical and fast transistors (own)", "≤ 0.05 LSB",
     SCHEMATIC, 4),
    ("offset_after_storage", "offset after storage, 3σ of 10 samples (own, stretch)", "≤ 0.15 LSB", SCHEMATIC, 3),
    ("analog_power_lowpower", "vdda, vref and vcm power at 1 MS/s, fast low (own)", "≤ 120 µW at tt", EXTRACTED, 1),
    ("bitcycle_residue", "latch input settled at T/2 - 2 ns, 16 MHz, fast low (own)", "≤ 0.25 LSB", EXTRACTED, 3),
    ("bitcycle_residue_32mhz", "the same at 32 MHz, fast high (own)", "≤ 0.25 LSB", EXTRACTED, 3),
    ("pd_current", "vdda, vref and vcm current in power-down (own)", "≤ 1 µA", EXTRACTED, 4),
    ("idle_power", "power with start low (own)", "≤ 20 µW at tt", EXTRACTED, 1),
    ("power_100ksps", "power at 100 kS/s, conversions from idle (own)", "≤ 35 µW at tt", EXTRACTED, 1),
    ("wake_time", "pd falling to the first valid eoc (own)", "≤ 2 µs", EXTRACTED, 3),
    ("first_after_idle", "first conversion after idle against back to back (own)", "≤ 0.25 LSB", EXTRACTED, 4),
    ("modes_err", "every conversion of the modes bench against ideal (own)", "≤ 2 LSB", EXTRACTED, 2),
    ("bias_wake", "bias wake from power-down (own)", "≤ 2 µs", SCHEMATIC, 3),
    ("pd_startup_current", "bias current with vdda ramped in power-down (own)", "≤ 1 µA", SCHEMATIC, 4),
]

RUN = ROOT / "build/signoff/albedo/spec"
DC2M_CORNERS = ROOT / "build/dc2m-corners/spec/dc2m"


def read_values():
    values = {}
    for path in RUNS:
        if not path.is_file():
            sys.exit(f"results_table: {path} is missing; run the sign-off first")
        with open(path) as table:
            for record in csv.DictReader(table):
                values.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    return values


def number(value, digits):
    return f"{value:.1e}" if digits is None else f"{value:.{digits}f}"


def open_rows():
    rows = set()
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        key = line.split()[0] if line.split() else ""
        if key.startswith("albedo:spec:"):
            rows.add(key.split(":")[2])
    return rows


def cells(entries, digits, larger_is_worse):
    if not entries:
        return None
    # a row run at other conditions fills the column of its corner, and says so in its text
    by_corner = {where.split()[0]: value for where, value in entries if where.split()[0] in CORNERS}
    samples = [value for where, value in entries if "sample" in where or "sigma" in where]
    if samples:
        worst = max(samples, key=abs) if "sigma" in entries[0][0] else (max(samples) if larger_is_worse else min(samples))
        label = "3σ" if "sigma" in entries[0][0] else f"worst of {len(samples)}"
        return [f"{label}: {number(worst, digits)}", "", ""]
    return [number(by_corner[corner], digits) if corner in by_corner else "" for corner in CORNERS]


HEADER = ["row", "what it measures", "limit", "tt", "ss_cold", "ff_hot", "source", "status"]


def table(values):
    rows = []
    pending = open_rows()
    for name, about, limit, source, digits in ROWS:
        larger_is_worse = limit.startswith("≤") or limit == "0"
        found = cells(values.get(name, []), digits, larger_is_worse)
        judged = [abs(value) if "sigma" in where else value for where, value in values.get(name, [])]
        bound = float(re.sub(r"[^0-9.]", " ", limit).split()[0])
        met = all(value <= bound for value in judged) if larger_is_worse else all(value >= bound for value in judged)
        status = "met" if met else "missed"
        if "stretch" in about:
            status = f"stretch, {status}"
        if name in pending:
            status += ", in signoff/pending"
        if not found:
            status = "not run"
        rows.append([name, about, limit] + (found or ["", "", ""]) + [source, status])
    return rows


def markdown(rows):
    lines = ["| " + " | ".join(HEADER) + " |", "|" + "---|" * len(HEADER)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def list_table(rows):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 16 30 10 9 9 9 12 10", ""]
    for row in [HEADER] + rows:
        lines.append("   * - " + (row[0] or " "))
        lines += ["     - " + (cell or " ") for cell in row[1:]]
    return "\n".join(lines)


def linearity_rows():
    logs = sorted((ROOT / "build/signoff/albedo/spec/linearity").glob("tt_sample_*/command.log"))
    if not logs:
        sys.exit("results_table: no linearity logs; run the sign-off first")
    figures = {}
    for log in logs:
        for line in log.read_text().splitlines():
            name, _, value = line.partition(" = ")
            if value:
                figures.setdefault(name.strip(), []).append(float(value))
    rows = []
    for about, before, after in [("worst DNL magnitude, LSB", "dnl_precal_worst_lsb", "dnl_worst_lsb"),
                                 ("worst end-point INL magnitude, LSB", "inl_precal_worst_lsb", "inl_worst_lsb")]:
        for statistic, pick in [("mean", lambda v: sum(v) / len(v)), (f"worst of {len(logs)}", max)]:
            rows.append([f"{about}, {statistic}", f"{pick(figures[before]):.3f}", f"{pick(figures[after]):.3f}"])
    trims = sorted(set(int(value) for value in figures["trim_code"]))
    rows.append(["trim codes found", "16 (reset code)", ", ".join(str(code) for code in trims)])
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 40 30 30", ""]
    for row in [["tt, 30 mismatch samples, model", "before calibration", "after calibration"]] + rows:
        lines.append("   * - " + row[0])
        lines += ["     - " + cell for cell in row[1:]]
    return "\n".join(lines)


def figure(folder, name):
    """A figure printed as 'name = value' in a run's log, or None where the run is missing."""
    for log in ("run.log", "command.log"):
        if (folder / log).is_file():
            for line in (folder / log).read_text().splitlines():
                key, _, value = line.partition("=")
                if key.strip() == name and value.split():
                    return float(value.split()[0])
            sys.exit(f"results_table: {folder / log} has no figure {name}")
    return None


def power_rows():
    def corners(bench, name, scale=1.0, digits=1):
        cells = []
        for corner in CORNERS:
            folder = RUN / bench / corner
            if bench == "dc2m" and corner != "tt":
                folder = DC2M_CORNERS / corner
            value = figure(folder, name)
            cells.append("" if value is None else f"{value * scale:.{digits}f}")
        return cells

    rows = [
        ["power-down (pd high), µA", *corners("modes", "pd_current_ua", digits=4), "modes bench"],
        ["idle (start low), µW", *corners("modes", "idle_power_uw"), "modes bench"],
        ["100 kS/s from idle, fast low, µW", *corners("modes", "power_100ksps_uw"), "modes bench"],
        ["energy of a conversion from idle, pJ", *corners("modes", "conversion_energy_pj"), "modes bench"],
        ["1 MS/s, fast low, µW", *corners("dc", "power_uw"), "dc bench"],
        ["2 MS/s, fast high, 32 MHz, µW", *corners("dc2m", "power_uw"),
         "dc2m bench (ss_cold and ff_hot: make dc2m-corners)"],
        ["wake, pd falling to the first eoc, µs", *corners("modes", "wake_time_us", digits=3), "modes bench"],
    ]
    enob = figure(RUN / "spectrum" / "tt", "enob")
    for rate, bench in [(1e6, "dc"), (2e6, "dc2m")]:
        power = figure(RUN / bench / "tt", "power_uw")
        merit = power * 1e-6 / (2 ** enob * rate) * 1e15
        rows.append([f"P / (2^ENOB fs) at {rate / 1e6:.0f} MS/s, fJ", f"{merit:.0f}", "", "",
                     f"{bench} bench power, ENOB {enob:.2f} of the spectrum bench at 1 MS/s (model)"])
    return rows


def power_table(rows, markdown_style):
    header = ["mode", "tt", "ss_cold", "ff_hot", "run"]
    if markdown_style:
        lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
        return "\n".join(lines + ["| " + " | ".join(row) + " |" for row in rows])
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 34 11 11 11 33", ""]
    for row in [header] + rows:
        lines.append("   * - " + row[0])
        lines += ["     - " + (cell or " ") for cell in row[1:]]
    return "\n".join(lines)


def replace(path, text, marker="results table", generator="doc/results_table.py"):
    content = path.read_text()
    pattern = re.compile(r"(" + marker + r": generated by " + re.escape(generator) + r".*?\n)(.*?)(\n[^\n]*end of "
                         + marker + ")", re.S)
    if not pattern.search(content):
        sys.exit(f"{generator}: no {marker} markers in {path}")
    path.write_text(pattern.sub(lambda match: match.group(1) + "\n" + text + "\n" + match.group(3), content))


if __name__ == "__main__":
    rows = table(read_values())
    replace(ROOT / "README.md", markdown(rows))
    replace(ROOT / "doc" / "datasheet.rst", list_table(rows))
    power = power_rows()
    replace(ROOT / "README.md", power_table(power, True), "power table")
    replace(ROOT / "doc" / "datasheet.rst", power_table(power, False), "power table")
    replace(ROOT / "doc" / "datasheet.rst", linearity_rows(), "linearity table")
