"""Figures of the controller's flow run, read from the flow's own reports."""

import argparse
import json
import re
import sys
from pathlib import Path

# the flow's file names under WORK_HOME
PLATFORM_PATH = "sky130hd/albedo_ctrl/base"
NUMBER = r"-?\d+(?:\.\d+)?"

# a figure read from a text report may differ from the metrics by its rounding
ROUNDING_NS = 0.006


class FigureError(Exception):
    pass


def sections(text):
    """{title: body} of a report made of ===== / title / ----- blocks."""
    found = {}
    parts = re.split(r"(?m)^=+\n(.*)\n-+\n", text)
    for title, body in zip(parts[1::2], parts[2::2]):
        found[title.strip()] = body
    return found


def section(text, title):
    found = sections(text)
    if title not in found:
        raise FigureError(f"no section '{title}'")
    return found[title]


def only_match(pattern, text, what):
    matches = re.findall(pattern, text, re.M)
    if len(matches) != 1:
        raise FigureError(f"{what}: {len(matches)} lines match, one expected")
    return matches[0]


def path_slacks(body, what):
    slacks = re.findall(rf"(?m)^\s*({NUMBER})\s+slack \((?:MET|VIOLATED)\)\s*$", body)
    if not slacks:
        raise FigureError(f"{what}: no path slack")
    return [float(value) for value in slacks]


def final_slacks(report):
    """(setup, hold) as printed in the final report, the worst of every corner."""
    setup = only_match(rf"^worst slack max ({NUMBER})\s*$",
                       section(report, "finish report_worst_slack"), "worst setup slack")
    setup_paths = path_slacks(section(report, "finish report_checks -path_delay max"), "setup paths")
    if abs(min(setup_paths) - float(setup)) > ROUNDING_NS:
        raise FigureError(f"worst setup slack {setup} differs from the worst setup path {min(setup_paths)}")
    hold_paths = path_slacks(section(report, "finish report_checks -path_delay min"), "hold paths")
    hold = min(hold_paths)
    return float(setup), hold


def metric(metrics, key):
    if key not in metrics:
        raise FigureError(f"metric {key} missing")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FigureError(f"metric {key} is not a number: {value!r}")
    return float(value)


def check_against_metrics(setup, hold, metrics):
    for name, value, key in (("setup", setup, "finish__timing__setup__ws"),
                             ("hold", hold, "finish__timing__hold__ws")):
        recorded = metric(metrics, key)
        if abs(recorded - value) > ROUNDING_NS:
            raise FigureError(f"{name} slack {value} in the report, {recorded} in the metrics")


def route_violations(log, metrics):
    """Violations left after the last detailed-route iteration."""
    counts = re.findall(r"(?m)^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", log)
    if not counts:
        raise FigureError("the route log gives no violation count")
    last = int(counts[-1])
    recorded = metric(metrics, "detailedroute__route__drc_errors")
    if recorded != last:
        raise FigureError(f"{last} violations in the route log, {recorded:g} in the metrics")
    return last


def retimed_slacks(log):
    setup = only_match(rf"^worst slack max ({NUMBER})\s*$", log, "re-timed setup slack")
    hold = only_match(rf"^worst slack min ({NUMBER})\s*$", log, "re-timed hold slack")
    return float(setup), float(hold)


def _class_counts(side):
    counts = {}
    for entry in side:
        if len(entry) != 2 or not isinstance(entry[1], int):
            raise FigureError(f"device entry {entry!r} is not [class, count]")
        counts[entry[0]] = counts.get(entry[0], 0) + entry[1]
    return counts


def _both(circuit, key):
    value = circuit[key]
    if not isinstance(value, list) or len(value) != 2:
        raise FigureError(f"'{key}' of a circuit is not a pair")
    return value


def lvs_mismatches(result, final_line):
    """Devices, nets and pins that netgen could not pair, over every compared circuit."""
    if not isinstance(result, list) or not result:
        raise FigureError("the LVS result holds no circuit")
    count = 0
    for circuit in result:
        if "pins" in circuit:
            count += sum(pin.startswith("(no matching pin)") for side in _both(circuit, "pins") for pin in side)
        if "name" not in circuit:
            continue
        layout, source = (_class_counts(side) for side in _both(circuit, "devices"))
        count += sum(abs(layout.get(name, 0) - source.get(name, 0)) for name in {*layout, *source})
        nets = _both(circuit, "nets")
        count += abs(nets[0] - nets[1])
        for key in ("badnets", "badelements"):
            count += sum(max(len(group[0]), len(group[1])) for group in circuit.get(key, []))
        count += len(circuit.get("properties", []))
    matched = final_line.strip() == "Circuits match uniquely."
    if matched != (count == 0):
        raise FigureError(f"netgen's final result '{final_line.strip()}' disagrees with {count} mismatches")
    return count


def read(path):
    if not path.is_file():
        raise FigureError(f"{path} is missing")
    return path.read_text(errors="replace")


def read_json(path):
    try:
        return json.loads(read(path))
    except json.JSONDecodeError as error:
        raise FigureError(f"{path} is not JSON: {error}") from None


def figures(build):
    reports = build / "reports" / PLATFORM_PATH
    logs = build / "logs" / PLATFORM_PATH

    final = read(reports / "6_finish.rpt")
    setup, hold = final_slacks(final)
    check_against_metrics(setup, hold, read_json(logs / "6_report.json"))
    read(reports / "5_route_drc.rpt")
    violations = route_violations(read(logs / "5_2_route.log"), read_json(logs / "5_2_route.json"))

    # the re-timed 16 MHz figures must be the flow's own, or the 32 MHz ones mean nothing
    same_setup, same_hold = retimed_slacks(read(build / "retime_16mhz.log"))
    if abs(same_setup - setup) > ROUNDING_NS or abs(same_hold - hold) > ROUNDING_NS:
        raise FigureError(f"re-timed at 16 MHz: setup {same_setup}, hold {same_hold}; "
                          f"the flow reported {setup} and {hold}")
    fast_setup, fast_hold = retimed_slacks(read(build / "retime_32mhz.log"))

    report = read(build / "lvs" / "lvs.rpt")
    final_lines = re.findall(r"(?m)^Final result:\s*(.*)$", report)
    if len(final_lines) != 1:
        raise FigureError(f"the LVS report has {len(final_lines)} final results")
    mismatches = lvs_mismatches(read_json(build / "lvs" / "lvs.json"), final_lines[0])

    return [("setup_slack_ns", f"{setup:.2f}"), ("hold_slack_ns", f"{hold:.2f}"),
            ("route_violations", str(violations)),
            ("setup_slack_32mhz_ns", f"{fast_setup:.3f}"), ("hold_slack_32mhz_ns", f"{fast_hold:.3f}"),
            ("lvs_mismatches", str(mismatches))]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", type=Path, help="the flow's WORK_HOME")
    arguments = parser.parse_args(argv)
    try:
        found = figures(arguments.build)
    except FigureError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    for name, value in found:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
