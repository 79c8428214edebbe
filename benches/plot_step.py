#!/usr/bin/env python3
# Phase-step responses of the model and the transistors

import argparse
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_response(path):
    offsets = []
    with open(path) as rows:
        for line in rows:
            line = line.split("#", 1)[0].split()
            if line:
                offsets.append(float(line[1]) * 1e12)
    if not offsets:
        raise SystemExit(f"plot_step: {path} holds no response")
    return offsets


def main():
    parser = argparse.ArgumentParser(description="Plot the loop bench's two phase-step responses")
    parser.add_argument("transistor")
    parser.add_argument("model")
    parser.add_argument("output")
    parser.add_argument("--title", default="")
    options = parser.parse_args()

    transistor = read_response(options.transistor)
    model = read_response(options.model)[:len(transistor)]
    print(f"plot_step: {len(transistor)} cycles of each response", file=sys.stderr)

    # Draw both responses against the reference cycle
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(range(len(transistor)), transistor, "o-", label="transistor segment")
    axes.plot(range(len(model)), model, "s--", label="loop model")
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("reference cycle after the 2 ns step")
    axes.set_ylabel("divided less reference edge (ps)")
    axes.set_title(options.title, fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(options.output)
    print(f"plot_step: wrote {options.output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
