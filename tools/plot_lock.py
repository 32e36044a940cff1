#!/usr/bin/env python3
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, ".")
from tools.pll import partner_errors  # noqa: E402
from tools.waveform import column, edges, read_wrdata  # noqa: E402

REF_PERIOD = 20e-9


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_lock.py LOOP_TXT PNG [TITLE]")
    source, target = sys.argv[1:3]
    data = read_wrdata(source)
    t = data["time"]
    vdd = max(column(data, "ref"))
    ref_edges = edges(t, column(data, "ref"), vdd / 2, "rise", 0.1 * vdd)
    fb_edges = edges(t, column(data, "fb"), vdd / 2, "rise", 0.1 * vdd)
    errors = partner_errors(ref_edges, fb_edges, REF_PERIOD)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True)
    top.plot(ref_edges * 1e6, errors * 1e12, marker="o", markersize=2.5, linewidth=0.8)
    top.axhspan(-100, 100, color="0.9", zorder=0)
    top.set_ylabel("fb - ref (ps)")
    top.grid(True, linewidth=0.3)
    if len(sys.argv) == 4:
        top.set_title(sys.argv[3], fontsize=9)
    bottom.plot(t * 1e6, column(data, "vprop") * 1e3, linewidth=0.6)
    bottom.set_ylabel("vprop - vprop_ref (mV)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main()
