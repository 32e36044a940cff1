#!/usr/bin/env python3
import glob
import gzip
import os
import re
import sys
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, ".")
from tools.model_figures import read_record, response  # noqa: E402


def load(path):
    """Modulation frequencies and |H| of one transfer record as the model bench keeps it (gzip)."""
    with gzip.open(path, "rt") as source, tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as copy:
        copy.write(source.read())
    try:
        return response(read_record(copy.name))
    finally:
        os.remove(copy.name)


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_transfer.py MODEL_RUN_FOLDER PNG TITLE")
    folder, target, title = sys.argv[1:]
    paths = sorted(glob.glob(os.path.join(folder, "transfer_n*_j*.txt.gz")))
    if not paths:
        sys.exit(f"no transfer records in {folder}")

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for path in paths:
        ratio, jitter = re.search(r"transfer_n(\d+)_j(\d+)", path).groups()
        f, h = load(path)
        axes.semilogx(f, 20 * np.log10(np.abs(h)), marker="o", markersize=3, linewidth=0.9,
                      linestyle="-" if jitter == "5" else "--", label=f"N = {ratio}, sampler {jitter} ps")
    axes.axhline(3, color="0.4", linewidth=0.7)
    axes.axhline(-3, color="0.4", linewidth=0.7, linestyle=":")
    axes.axvspan(1e6, 4e6, color="0.93", zorder=0)
    axes.set_xlabel("reference phase modulation (Hz)")
    axes.set_ylabel("jitter transfer (dB)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main()
