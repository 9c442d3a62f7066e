"""Transfer and INL against code from an inl bench run's inl.csv (model), as a small PNG."""

import argparse
import csv

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read(path):
    codes, levels, errors = [], [], []
    with open(path, newline="") as table:
        for row in csv.DictReader(table):
            codes.append(int(row["code"]))
            levels.append(float(row["transition_mv"]))
            errors.append(float(row["inl_lsb"]))
    if not codes:
        raise SystemExit(f"{path} holds no INL rows")
    return codes, levels, errors


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table")
    parser.add_argument("output")
    parser.add_argument("--title", required=True)
    arguments = parser.parse_args()
    codes, levels, errors = read(arguments.table)

    figure, (transfer, axes) = plt.subplots(1, 2, figsize=(8, 3), dpi=100)
    transfer.plot(levels, codes, linewidth=1)
    transfer.set_xlabel("column input dV at the code's lower edge (mV)")
    transfer.set_ylabel("code")
    transfer.grid(True, linewidth=0.3)
    axes.plot(codes, errors, linewidth=1)
    for limit in (-1.5, 1.5):
        axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("code")
    axes.set_ylabel("INL (LSB)")
    figure.suptitle(arguments.title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(arguments.output)


if __name__ == "__main__":
    main()
