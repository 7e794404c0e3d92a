"""Draws the datasheet's curves (generated files) from the last `signoff run signoff/albedo.toml`:
doc/linearity.png, doc/spectrum.png and doc/trim_search.png. Run from the project root with
the project's Python: build/venv/bin/python doc/make_plots.py"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from adcmeas import code_density, read_codes, spectrum  # noqa: E402
from model_bench import carry_errors, read_params  # noqa: E402

RUNS = ROOT / "build" / "signoff" / "albedo" / "spec"


def codes(path):
    count = sum(1 for line in path.read_text().splitlines() if line.strip())
    return read_codes(path, count)


def linearity_plot():
    run = RUNS / "linearity" / "tt_sample_1"
    after = code_density(codes(run / "ramp_codes.txt"))
    before = code_density(codes(run / "ramp_untrimmed_codes.txt"))
    figure, axes = plt.subplots(2, 2, figsize=(9, 5), sharex=True)
    code = np.arange(1024)
    for column, (result, title) in enumerate([(before, "trim at its reset code 16"), (after, "after calibration")]):
        axes[0][column].plot(code[1:-1], result.dnl[1:-1], lw=0.5)
        axes[0][column].set_title(f"DNL, {title}", fontsize=9)
        axes[1][column].plot(code[1:], result.inl_endpoint[1:], lw=0.7)
        axes[1][column].set_title(f"INL (end-point), {title}", fontsize=9)
        axes[1][column].set_xlabel("code")
    for row, name in enumerate(["DNL (LSB)", "INL (LSB)"]):
        axes[row][0].set_ylabel(name)
        for column in range(2):
            axes[row][column].set_ylim(-0.75, 0.75)
            axes[row][column].grid(alpha=0.3)
    figure.suptitle("model on the extracted DAC, tt mismatch sample 1, code density of 64 hits a code", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "linearity.png", dpi=90)


def spectrum_plot():
    run = RUNS / "spectrum" / "tt"
    record = codes(run / "sine_codes.txt")
    result = spectrum(record, 2003)
    power = result.power / result.power[result.signal_bin]
    frequency = np.arange(power.size) / record.size * 1e3
    figure, axis = plt.subplots(figsize=(8, 3.5))
    axis.plot(frequency[1:], 10 * np.log10(np.maximum(power[1:], 1e-16)), lw=0.5)
    axis.set_xlabel("frequency (kHz), 1 MS/s")
    axis.set_ylabel("dBc")
    axis.set_ylim(-130, 5)
    axis.grid(alpha=0.3)
    axis.set_title(f"4096-point spectrum of a 489 kHz sine at -0.5 dBFS, model at tt: SNDR {result.sndr_db:.1f} dB, "
                   f"SFDR {result.sfdr_db:.1f} dB", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "spectrum.png", dpi=90)


def trim_plot():
    figure, (whole, near) = plt.subplots(1, 2, figsize=(9, 3.5), gridspec_kw={"width_ratios": [3, 2]})
    trims = np.arange(32)
    samples = sorted((RUNS / "linearity").glob("tt_sample_*"), key=lambda p: int(p.name.split("_")[-1]))
    for sample in samples:
        values = read_params(sample / "model.params")
        found = None
        for line in (sample / "command.log").read_text().splitlines():
            if line.startswith("trim_code ="):
                found = int(line.split("=")[1])
        errors = [np.mean(carry_errors(values, int(trim))) for trim in trims]
        for axis in (whole, near):
            axis.plot(trims, errors, color="0.6", lw=0.5, marker="." if axis is near else None, ms=3)
            if found is not None:
                axis.plot(found, errors[found], "o", color="C0", ms=3)
    for axis in (whole, near):
        axis.axhspan(-0.5, 0.5, color="C2", alpha=0.1)
        axis.set_xlabel("trim code")
        axis.grid(alpha=0.3)
    near.set_xlim(11.5, 20.5)
    near.set_ylim(-1.5, 1.5)
    near.set_title("codes 12 to 20", fontsize=9)
    whole.set_ylabel("mean carry error at the multiples of 32 (LSB)")
    whole.set_title(f"carry error in conversion against trim code, {len(samples)} samples at tt, lsbtop solved\n"
                    "at each code; dots: the code that the controller's search found on the model", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "trim_search.png", dpi=90)


if __name__ == "__main__":
    linearity_plot()
    spectrum_plot()
    trim_plot()
