import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from classifier.rbf import CASES, ROOT, V_HIGH, V_LOW, classify, load_classifier, load_points
from stimulus.widthlaw import load_widthlaw

DOC = ROOT / "doc"
COLOURS = ["tab:blue", "tab:orange", "tab:green", "tab:red"]


def width_law(path):
    law = load_widthlaw()
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for j, vr in enumerate(law["vr"]):
        axes.plot(law["dvw"] * 1e3, law["sigma"][j] * 1e3, marker="o", markersize=3, label=f"vr = {vr * 1e3:.0f} mV")
    axes.set_xlabel("vw - vfw (mV)")
    axes.set_ylabel("bump width sigma (mV)")
    axes.set_title(f"Width law at tt, vfw = {law['vfw']:.2f} V (schematic)", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def class_map(path):
    means, sigmas = load_classifier()
    grid = np.linspace(V_LOW, V_HIGH, 181)
    x1, x2 = np.meshgrid(grid, grid)
    regions = classify(np.column_stack([x1.ravel(), x2.ravel()]), means, sigmas).reshape(x1.shape)
    points, _, predicted = load_points(CASES / "set40.csv")
    figure, axes = plt.subplots(figsize=(4.2, 4), dpi=100)
    axes.contourf(x1 * 1e3, x2 * 1e3, regions, levels=np.arange(-0.5, 4), colors=COLOURS, alpha=0.18)
    for klass in range(4):
        chosen = predicted == klass
        axes.scatter(points[chosen, 0] * 1e3, points[chosen, 1] * 1e3, s=14, color=COLOURS[klass], label=f"class {klass}")
        axes.plot(means[klass, 0] * 1e3, means[klass, 1] * 1e3, marker="x", color="black")
    axes.set_xlabel("sensor 1 node (mV)")
    axes.set_ylabel("sensor 2 node (mV)")
    axes.set_title("Float classifier and the 40-point set", fontsize=10)
    axes.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the plots of the MELVA documents")
    parser.add_argument("--out", type=Path, default=DOC)
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    width_law(args.out / "widthlaw.png")
    class_map(args.out / "classes.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
