"""Writes the CPU table (generated text) into README.md between its 'cpu table' markers, from
the run folders of the last `signoff run` of both configurations. Each tool run leaves a
command file (NAME.log.cmd) when it starts and its log (NAME.log) when it ends; the time
between the two is summed for each bench. The simulations are single-threaded, so with the
cores all busy this is their CPU time; the flow runs on two threads and is counted once.
Run from the project root after the sign-off: python3 doc/cpu_table.py"""
import sys
from pathlib import Path

from results_table import replace

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATIONS = ["albedo", "albedo_cdac"]


def run_minutes(folder):
    """Minutes of every tool run below folder, by bench (or by the kind of check outside spec/)."""
    minutes = {}
    for command in folder.rglob("*.log.cmd"):
        log = command.with_suffix("")
        if not log.is_file():
            sys.exit(f"cpu_table: {command} has no log; the run did not finish")
        parts = command.relative_to(folder).parts
        # a fault's run holds its own simulations, which are counted instead
        if parts[0] == "faults" and parts[2:] == ("run.log.cmd",):
            continue
        key = parts[1] if parts[0] == "spec" and len(parts) > 2 else parts[0]
        minutes[key] = minutes.get(key, 0.0) + (log.stat().st_mtime - command.stat().st_mtime) / 60
    return minutes


def table():
    lines = ["| configuration | bench or check | runs' minutes |", "|---|---|---|"]
    for name in CONFIGURATIONS:
        folder = ROOT / "build" / "signoff" / name
        if not folder.is_dir():
            sys.exit(f"cpu_table: {folder} is missing; run the sign-off first")
        minutes = run_minutes(folder)
        for key, value in sorted(minutes.items(), key=lambda item: -item[1]):
            lines.append(f"| {name} | {key} | {value:.1f} |")
        lines.append(f"| {name} | all | {sum(minutes.values()):.1f} |")
    return "\n".join(lines)


if __name__ == "__main__":
    replace(ROOT / "README.md", table(), "cpu table", "doc/cpu_table.py")
