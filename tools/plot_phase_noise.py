#!/usr/bin/env python3
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_phase_noise.py CSV PNG TITLE")
    source, target, title = sys.argv[1:]

    with open(source) as handle:
        rows = list(csv.DictReader(handle))
    freq = [float(row["freq_hz"]) for row in rows]
    names = [name for name in rows[0] if name != "freq_hz"]

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for name in names:
        axes.semilogx(freq, [float(row[name]) for row in rows], label=name.replace("_dbc_hz", "").replace("_", " "))
    axes.axvspan(10e3, 25e6, color="0.93", zorder=0)
    axes.set_xlim(1e3, 1e9)
    axes.set_ylim(-200, -60)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("phase noise at 1.2 GHz (dBc/Hz)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main()
