#!/usr/bin/env python3
"""Draw the datasheet's curves from the run folders that `make plots` leaves in build/plots."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from miyodac_measure.benches import STEP_MARKS, marks_of, sweep_levels, timed_table  # noqa: E402
from miyodac_measure.signals import endpoint_dnl_inl  # noqa: E402

LSB = 1e-3 / 255
SIZE = (6.0, 3.4)


def figure():
    fig, axes = plt.subplots(figsize=SIZE, dpi=110)
    axes.grid(True, linewidth=0.4, alpha=0.6)
    return fig, axes


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path}")


def linearity(sample, out):
    """DNL and INL of one mismatch sample, transistor sweep and model."""
    ip, in_ = sweep_levels(sample / "linearity")
    model = np.loadtxt(sample / "sweep.out")
    fig, (upper, lower) = plt.subplots(2, 1, figsize=(6.0, 4.6), dpi=110, sharex=True)
    for axes, index, name in ((upper, 0, "DNL"), (lower, 1, "INL")):
        transistor = endpoint_dnl_inl(ip - in_)[index]
        modelled = endpoint_dnl_inl(model[:, 1] - model[:, 2])[index]
        axes.plot(np.arange(256), transistor, color="tab:blue", linewidth=1.0, label="transistors, extracted")
        axes.plot(np.arange(256), modelled, color="tab:orange", linewidth=0.8, linestyle="--", label="model")
        axes.set_ylabel(f"{name} (LSB)")
        axes.grid(True, linewidth=0.4, alpha=0.6)
    lower.legend(fontsize=8, loc="lower left")
    lower.set_xlabel("code")
    upper.set_title(f"DNL and INL, tt, mismatch {sample.name.replace('tt_', '').replace('_', ' ')}", fontsize=10)
    save(fig, out)


def step(model_run, out):
    """The 127 to 128 step on outp, transistors and model, from the clock edge."""
    fig, axes = figure()
    for part, name, style in (("transistor", "transistors, extracted", "-"), ("model", "model", "--")):
        table = timed_table(model_run / part, "settling", ("ip", "in"))
        marks = marks_of(model_run / part, "settling", dict.fromkeys(STEP_MARKS, 1))
        edge = marks["t_edge"]
        window = (table["time"] > marks["t_final0"]) & (table["time"] < marks["t_final1"])
        final = np.mean(table["ip"][window])
        keep = (table["time"] > edge - 1e-9) & (table["time"] < edge + 5e-9)
        axes.plot((table["time"][keep] - edge) * 1e9, (table["ip"][keep] - final) / marks["lsb"], style,
                  linewidth=1.0, label=name)
    axes.axhspan(-0.5, 0.5, color="tab:green", alpha=0.15, label="0.5 LSB band")
    axes.set_xlabel("time from the rising edge of clk (ns)")
    axes.set_ylabel("outp - final (LSB)")
    axes.set_title("127 to 128 step on outp, tt", fontsize=10)
    axes.legend(fontsize=8)
    save(fig, out)


def wake(wake_run, out):
    """Output current after the release of pd, with clk high and the reference starting at release."""
    fig, axes = figure()
    table = timed_table(wake_run, "wake", ("ip", "in"))
    marks = ("t_release", "t_preset_end", "t_preset2_end", "t_final0", "t_final1", "lsb", "vddd", "tolerance")
    release = marks_of(wake_run, "wake", dict.fromkeys(marks, 1))["t_release"]
    keep = table["time"] > release - 20e-9
    time = (table["time"][keep] - release) * 1e9
    axes.plot(time, table["ip"][keep] * 1e3, linewidth=1.0, label="outp")
    axes.plot(time, table["in"][keep] * 1e3, linewidth=1.0, label="outn")
    axes.set_xlabel("time from the release of pd (ns)")
    axes.set_ylabel("output current (mA)")
    axes.set_title("Wake from power-down at code 255, tt", fontsize=10)
    axes.legend(fontsize=8)
    save(fig, out)


def spectrum(sample, out):
    """Spectrum of the model's 4,096-sample record of one mismatch sample, from its means over each period."""
    record = np.loadtxt(sample / "sine.out")
    signal = record[:, 3] - record[:, 4]
    count = signal.size
    magnitude = np.abs(np.fft.rfft(signal - signal.mean())) / count
    magnitude[1:] *= 2
    level = 20 * np.log10(np.maximum(magnitude / magnitude[1:].max(), 1e-12))
    frequency = np.arange(magnitude.size) * 100.0 / count
    fig, axes = figure()
    axes.plot(frequency[1:], level[1:], linewidth=0.7)
    axes.set_ylim(-120, 5)
    axes.set_xlim(0, 50)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBc")
    axes.set_title("Model spectrum, 41 cycles in 4,096 samples (1.00098 MHz), tt", fontsize=10)
    save(fig, out)


def main():
    if len(sys.argv) != 3:
        print("usage: plot_datasheet.py RUNS DOC", file=sys.stderr)
        return 2
    runs, doc = Path(sys.argv[1]), Path(sys.argv[2])
    sample = runs / "spectrum/spec/spectrum/tt_sample_1"
    linearity(sample, doc / "plot_linearity.png")
    spectrum(sample, doc / "plot_spectrum.png")
    step(runs / "model/spec/model/tt", doc / "plot_step.png")
    wake(runs / "wake/spec/wake/tt/clk_high_drained", doc / "plot_wake.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
