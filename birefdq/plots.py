"""Plots for the documentation, written under doc/plots."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import channel  # noqa: E402
from .spice import ROOT, read_wrdata, run_folder  # noqa: E402

PLOTS = ROOT / "doc" / "plots"


def channel_loss(folder=None, path=PLOTS / "channel_loss.png"):
    """|S21| of the chan3 victim from 10 MHz to 5 GHz, with the 600 MHz loss marked."""
    folder = run_folder("plots/channel_loss") if folder is None else folder
    freq, s21 = channel.s21(folder, "chan3", points=2000, start=10e6, stop=5e9)
    loss = channel.loss_db_at(freq, s21, 600e6)

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    band = freq >= 10e6
    axes.semilogx(freq[band], 20 * np.log10(np.abs(s21[band])), color="tab:blue")
    axes.plot([600e6], [-loss], "o", color="tab:red")
    axes.annotate(f"{loss:.2f} dB at 600 MHz", (600e6, -loss), xytext=(10, 10), textcoords="offset points")
    axes.set_xlim(10e6, 5e9)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|S21| (dB)")
    axes.set_title(".ac of bench/channel.spice, chan3 victim, 50 ohm ports", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()

    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
    return loss


def read_eye(folder, path=PLOTS / "read_eye.png"):
    """Read eye at the slicer input from a lane run folder, folded on the rise slicer's sampling instant."""
    folder = Path(folder)
    info = json.loads((folder / "eye.json").read_text())
    waves = read_wrdata(folder / "lane_read" / "read.dat", info["vectors"])
    ui, reference, start = info["ui"], info["sample_r"], info["start"]
    t, v = waves["time"], waves["din"]
    keep = t >= start
    phase = ((t[keep] - reference + ui) % (2 * ui)) - ui

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.plot(1e12 * phase, v[keep], ",", color="tab:blue", alpha=0.5)
    axes.axvline(0, color="tab:red", lw=0.8)
    axes.axhline(info["level_v"], color="tab:gray", lw=0.8)
    axes.set_xlabel("time from the rise slicer's sampling instant (ps)")
    axes.set_ylabel("slicer input (V)")
    axes.set_title(f"{info['corner']} lane, schematic: {info['height_mv']:.0f} mV, {info['width_ui']:.2f} UI, "
                   f"{info['bits']} bits", fontsize=10)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def training_trace(trace=None, path=PLOTS / "training_trace.png"):
    """Shared counter, the register it serves and the flags against word clocks, from a cold training of the logic.

    Without a trace file the logic bench's cold training runs first (Icarus, the committed model parameters).
    """
    from . import logic

    if trace is None:
        folder = run_folder("plots/training_trace")
        trace = logic.cold_training(logic.load_parameters(), folder)["trace"]
    rows = [line.split() for line in Path(trace).read_text().splitlines()[1:]]
    if not rows or any(len(row) != 6 for row in rows):
        raise ValueError(f"{trace}: expected lines of wclk, counter, register, time-outs, faults and step")
    clock = np.array([int(row[0]) for row in rows])
    counter = np.array([int(row[1]) for row in rows])
    owner = np.array([row[2] for row in rows])
    flags = np.array([int(row[3]) or int(row[4]) for row in rows])
    step = [row[5] for row in rows]

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    colours = {"pd_code": "tab:blue", "pu_code": "tab:orange", "tap_r": "tab:green", "tap_f": "tab:purple"}
    for name, colour in colours.items():
        serving = owner == name
        if serving.any():
            axes.plot(clock[serving], counter[serving], ".", ms=1.5, color=colour, label=name)

    # steps as bands, labelled at the top
    starts = [index for index in range(len(step)) if index == 0 or step[index] != step[index - 1]]
    for number, index in enumerate(starts):
        stop = clock[starts[number + 1]] if number + 1 < len(starts) else clock[-1]
        if step[index] not in ("none", "settle") and number % 2:
            axes.axvspan(clock[index], stop, color="0.92", lw=0)
        if step[index] not in ("none",) and stop - clock[index] > 0.04 * (clock[-1] - clock[0]):
            axes.text(0.5 * (clock[index] + stop), 65, step[index], ha="center", fontsize=7)
    raised = np.flatnonzero(flags)
    if raised.size:
        axes.axvline(clock[raised[0]], color="tab:red", lw=1.0, label="first flag")
    axes.set_xlim(clock[0], clock[-1])
    axes.set_ylim(0, 70)
    axes.set_xlabel("word clocks from reset")
    axes.set_ylabel("shared counter (code)")
    axes.set_title("cold training of dq_logic on the model (Icarus, typical parameters)", fontsize=10)
    axes.legend(loc="center", fontsize=7, markerscale=5)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
    return path


def main(argv):
    if argv[1:2] == ["channel"]:
        print(f"channel loss at 600 MHz: {channel_loss():.2f} dB")
    elif argv[1:2] == ["eye"] and len(argv) == 3:
        read_eye(argv[2])
    elif argv[1:2] == ["trace"] and len(argv) in (2, 3):
        training_trace(argv[2] if len(argv) == 3 else None)
    else:
        print("usage: python -m birefdq.plots channel | eye RUN_FOLDER | trace [TRACE_FILE]", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
