#!/usr/bin/env python3
"""Draws the datasheet's read and write plots from the macro bench's waveforms at tt.

    python3 tools/plot_waves.py MACRO_TXT OUTPUT_FOLDER
"""
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import alym_stimulus as stim  # noqa: E402
import check_waves as waves  # noqa: E402

VDD = 1.2
READ_PANELS = [("clk", "CLK"), ("xalym.rwl1", "RWL1"), ("xalym.rbl0", "RBL0 (reads 0)"),
               ("xalym.rbl1", "RBL1 (reads 1)"), ("xalym.sae", "SAE"), ("q0", "Q0"), ("q1", "Q1")]
WRITE_PANELS = [("clk", "CLK"), ("xalym.wwl1", "WWL1"), ("xalym.wbl0", "WBL0"), ("xalym.wblb0", "WBLB0"),
                ("xalym.xarray.xr1c0_q", "cell row 1, bit 0")]


def find_op(kind, row, first, last=False):
    """Edge and word of the first (or last) access of the given kind to `row`, the accesses starting at edge `first`."""
    found = [(first + index, word) for index, (op_kind, op_row, word) in enumerate(stim.macro_ops())
             if op_kind == kind and op_row == row]
    if not found:
        raise ValueError(f"no {kind} of row {row}")
    return found[-1] if last else found[0]


def plot(data, edges, edge, panels, title, path):
    time = data["time"]
    start, end = edges[edge] - 0.5e-9, edges[edge] + 6e-9
    chosen = [index for index, at in enumerate(time) if start <= at <= end]
    figure, axes = plt.subplots(len(panels), 1, sharex=True, figsize=(6, 1.0 * len(panels) + 0.6))
    for axis, (node, label) in zip(axes, panels):
        values = waves.column(data, node)
        axis.plot([(time[index] - edges[edge]) * 1e9 for index in chosen], [values[index] for index in chosen],
                  linewidth=1.2)
        axis.set_ylabel(label, rotation=0, ha="right", va="center", fontsize=8)
        axis.set_ylim(-0.1, VDD + 0.1)
        axis.set_yticks([0, VDD])
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time from the CLK pin's rising edge (ns)", fontsize=8)
    axes[0].set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main(source, folder):
    data = waves.read_waves(source)
    edges = waves.crossings(data["time"], waves.column(data, "clk"), VDD / 2)
    folder = pathlib.Path(folder)
    first = waves.first_access_edge(data, VDD)
    edge, word = find_op("read", 1, first)
    plot(data, edges, edge, READ_PANELS, f"Read of row 1 ({word:04X}), tt, 1.2 V, 27 C, macro bench",
         folder / "read_tt.png")
    # the inverse word, which flips the cell
    edge, word = find_op("write", 1, first, last=True)
    plot(data, edges, edge, WRITE_PANELS, f"Write of row 1 ({word:04X}), tt, 1.2 V, 27 C, macro bench",
         folder / "write_tt.png")


if __name__ == "__main__":
    main(*sys.argv[1:3])
