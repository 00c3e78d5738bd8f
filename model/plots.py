"""Datasheet plots from the model bench at four corners and the transfer bench at tt."""

import argparse
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import achrun_model as model  # noqa: E402
import measure  # noqa: E402

CORNERS = ["tt", "ss_0c", "ss_70c", "ff_70c"]
CHARGE_TIME_US = 0.61


def model_run(runs, corner):
    folder = runs / f"model.{corner}" / "spec" / "model" / corner
    transfer = folder / "transfer.txt"
    if not transfer.is_file():
        raise SystemExit(f"missing {transfer}: run make plots")
    return folder, np.loadtxt(transfer)


def transistor_codes(runs):
    log = runs / "transfer.tt" / "spec" / "transfer" / "tt" / "run.log"
    if not log.is_file():
        raise SystemExit(f"missing {log}: run make plots")
    codes = {int(charge): int(float(code))
             for charge, code in re.findall(r"^code_(\d+)fc = (\S+)$", log.read_text(), re.MULTILINE)}
    if sorted(codes) != [0, 2, 4, 8, 16]:
        raise SystemExit(f"{log}: codes for {sorted(codes)} fC, expected 0, 2, 4, 8 and 16")
    return codes


def small_figure():
    figure, axes = plt.subplots(figsize=(4.8, 3.2), dpi=100)
    axes.grid(True, alpha=0.3)
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, required=True, help="folder of the make plots runs")
    parser.add_argument("-o", "--output", type=Path, required=True, help="folder for the PNGs")
    args = parser.parse_args()

    # transfer curve at tt
    _, table = model_run(args.runs, "tt")
    codes = transistor_codes(args.runs)
    figure, axes = small_figure()
    axes.step(table[:, 0], table[:, 2], where="post", label="model code")
    axes.plot(list(codes), list(codes.values()), "o", label="transistors, extracted core")
    axes.set_xlabel("charge (fC)")
    axes.set_ylabel("code")
    axes.set_title("Transfer curve at tt")
    axes.legend()
    save(figure, args.output / "transfer_curve.png")

    # shaped pulse at the hold node
    figure, axes = small_figure()
    for corner in CORNERS:
        folder, _ = model_run(args.runs, corner)
        wave = measure.read_wrdata(folder / "pulse.data", ["v(hold)"])
        time_us = wave["time"] * 1e6 - CHARGE_TIME_US
        baseline = np.interp(-0.01, time_us, wave["v(hold)"])
        axes.plot(time_us, (wave["v(hold)"] - baseline) * 1e3, label=corner)
    axes.set_xlim(-0.2, 3.4)
    axes.set_xlabel("time after the charge (us)")
    axes.set_ylabel("hold node above baseline (mV)")
    axes.set_title("Shaped pulse for 8 fC, tracking")
    axes.legend()
    save(figure, args.output / "shaped_pulse.png")

    # INL against the line through the end points
    figure, axes = small_figure()
    for corner in CORNERS:
        _, table = model_run(args.runs, corner)
        axes.plot(table[:, 0], model.endpoint_deviation(table[:, 0], table[:, 1]), label=corner)
    axes.set_xlabel("charge (fC)")
    axes.set_ylabel("INL (LSB)")
    axes.set_title("Model INL, end-point line")
    axes.legend()
    save(figure, args.output / "model_inl.png")


if __name__ == "__main__":
    main()
