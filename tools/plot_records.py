"""Plot the datasheet's curves from the records in doc/records, which make records writes."""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ("slow_cold", "typical", "fast_hot")
COLOURS = {"slow_cold": "tab:blue", "typical": "tab:green", "fast_hot": "tab:red"}


def read_record(path):
    """Rows of a record, without its generator line; a point that failed keeps its note."""
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        sys.exit(f"Error: {path} holds no points")
    return rows


def number(text):
    return float(text) if text else None


def supply_plots(records, target_frequency, target_current):
    transistors = read_record(records / "supply_transistors.csv")
    figure_f, axes_f = plt.subplots(1, 2, figsize=(8, 3.4))
    figure_i, axes_i = plt.subplots(1, 1, figsize=(5, 3.4))
    for corner in CORNERS:
        model = read_record(records / f"supply_model_{corner}.csv")
        for axis, name in zip(axes_f, ("low", "high")):
            points = [(float(row["vdd"]), 1.0 / number(row[f"model_period_{name}_s"]))
                      for row in model if row[f"model_period_{name}_s"]]
            axis.plot(*zip(*points), color=COLOURS[corner], label=f"{corner}, model")
            measured = [(float(row["vdd"]), float(row["freq_hz"])) for row in transistors
                        if row["corner"] == corner and row["range"] == name and row["freq_hz"]]
            if measured:
                axis.plot(*zip(*measured), "o", color=COLOURS[corner], markersize=4, label=f"{corner}, extracted")
        for name, style in (("low", "-o"), ("high", "--s")):
            measured = [(float(row["vdd"]), float(row["idd_pa"])) for row in transistors
                        if row["corner"] == corner and row["range"] == name and row["idd_pa"]]
            if measured:
                axes_i.plot(*zip(*measured), style, color=COLOURS[corner], markersize=4, label=f"{corner}, {name}")
    for axis, name in zip(axes_f, ("low", "high")):
        axis.set_yscale("log")
        axis.set_xlabel("VDD (V)")
        axis.set_ylabel("frequency (Hz)")
        axis.set_title(f"{name} range")
        axis.grid(True, which="both", alpha=0.3)
    axes_f[0].legend(fontsize=6)
    figure_f.tight_layout()
    figure_f.savefig(target_frequency, dpi=90)
    axes_i.set_yscale("log")
    axes_i.set_xlabel("VDD (V)")
    axes_i.set_ylabel("supply current (pA)")
    axes_i.grid(True, which="both", alpha=0.3)
    axes_i.legend(fontsize=6)
    figure_i.tight_layout()
    figure_i.savefig(target_current, dpi=90)


def drift_plot(records, target):
    model = read_record(records / "drift_model.csv")
    check = read_record(records / "drift_check.csv")
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4))
    for axis, name in zip(axes, ("low", "high")):
        points = [(float(row["temp"]), 1.0 / number(row[f"model_period_{name}_s"]))
                  for row in model if row[f"model_period_{name}_s"]]
        axis.plot(*zip(*points), color="tab:green", label="model")
        measured = [(float(row["temp"]), 1.0 / number(row[f"macro_period_{name}_s"]))
                    for row in check if row[f"macro_period_{name}_s"]]
        if measured:
            axis.plot(*zip(*measured), "o", color="black", markersize=4, label="extracted")
        axis.set_yscale("log")
        axis.set_xlabel("temperature (C)")
        axis.set_ylabel("frequency (Hz)")
        axis.set_title(f"{name} range, typical process, 0.6 V")
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def main(records, folder):
    records, folder = Path(records), Path(folder)
    supply_plots(records, folder / "freq_vdd.png", folder / "idd_vdd.png")
    drift_plot(records, folder / "drift.png")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_records.py RECORDS_FOLDER OUTPUT_FOLDER")
    main(*sys.argv[1:])
