#!/usr/bin/env python3
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_tuning.py CSV PNG")
    source, target = sys.argv[1:]

    curves = {}
    with open(source) as handle:
        for row in csv.DictReader(handle):
            curves.setdefault(int(row["int_code"]), []).append((int(row["band"]), float(row["freq_mhz"])))

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for int_code, points in sorted(curves.items()):
        points.sort()
        axes.plot([p[0] for p in points], [p[1] for p in points], marker="o", markersize=3,
                  label=f"integral code {int_code}")
    axes.axhspan(400, 600, color="0.9", zorder=0)
    axes.set_xlabel("band code")
    axes.set_ylabel("ring frequency (MHz)")
    axes.grid(True, linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main()
