"""Plot OUT and the supply current of both ranges from the CSV that tools/raw_to_csv.tcl writes."""
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main(source, target, title):
    with open(source, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"Error: {source} holds no points")
    time = [float(row["time"]) for row in rows]
    figure, axes = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    for suffix, colour in (("low", "tab:blue"), ("high", "tab:orange")):
        axes[0].plot(time, [float(row[f"v(out_{suffix})"]) for row in rows], colour, label=f"OUT, {suffix} range")
        axes[1].plot(time, [-1e12 * float(row[f"i(vdd_{suffix})"]) for row in rows], colour, label=f"{suffix} range")
    axes[0].set_ylabel("OUT (V)")
    axes[1].set_ylabel("supply current (pA)")
    axes[1].set_xlabel("time (s)")
    axes[1].set_yscale("symlog", linthresh=10)
    for axis in axes:
        axis.grid(True, alpha=0.3)
        axis.legend(loc="upper right", fontsize=8)
    axes[0].set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    main(*sys.argv[1:4])
