"""Plot OUT and the supply current of both ranges from the two CSV files that tools/raw_to_csv.tcl writes."""
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def window_means(time, values, width):
    """Mean of a trace over consecutive windows, by the trapezoidal rule."""
    starts, means = [], []
    start, charge = time[0], 0.0
    for index in range(1, len(time)):
        charge += 0.5 * (values[index] + values[index - 1]) * (time[index] - time[index - 1])
        if time[index] - start >= width:
            starts.append(start)
            means.append(charge / (time[index] - start))
            start, charge = time[index], 0.0
    return starts, means


def read_rows(source):
    with open(source, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"Error: {source} holds no points")
    return rows


def main(low_source, high_source, target, title):
    figure, axes = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    for source, suffix, colour in ((high_source, "high", "tab:orange"), (low_source, "low", "tab:blue")):
        rows = read_rows(source)
        time = [float(row["time"]) for row in rows]
        axes[0].plot(time, [float(row["v(out)"]) for row in rows], colour, label=f"OUT, {suffix} range")
        current = [-1e12 * float(row["i(vdd_macro)"]) for row in rows]
        axes[1].step(*window_means(time, current, 0.05), colour, where="post", label=f"{suffix} range")
    axes[0].set_ylabel("OUT (V)")
    axes[1].set_ylabel("supply current (pA),\n50 ms means")
    axes[1].set_xlabel("time (s)")
    for axis in axes:
        axis.grid(True, alpha=0.3)
        axis.legend(loc="upper right", fontsize=8)
    axes[0].set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    main(*sys.argv[1:5])
