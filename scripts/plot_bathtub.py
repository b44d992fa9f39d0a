"""Bathtub of the model bench: BER against sampling phase at the flip-flop input."""

import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLUMNS = ("phase_ui", "ber")
BER_TARGET = 1e-12
# BERs below this are drawn at the floor, which only the plot needs
FLOOR = 1e-30


class BathtubError(RuntimeError):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"plot_bathtub: {message}\n")


def read_bathtub(path):
    """Title comment, phases (UI) and BERs of a bathtub CSV."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BathtubError(f"cannot read {path}: {error}") from error
    except UnicodeDecodeError:
        raise BathtubError(f"{path} is not a text file") from None
    comments = [line[1:].strip() for line in lines if line.startswith("#")]
    body = [line for line in lines if not line.startswith("#")]
    try:
        rows = list(csv.reader(body))
    except csv.Error as error:
        raise BathtubError(f"{path}: {error}") from None
    if not comments:
        raise BathtubError(f"{path}: no comment line naming the noise and jitter assumed")
    if not rows or tuple(rows[0]) != COLUMNS:
        raise BathtubError(f"{path}: first row must be {','.join(COLUMNS)}")
    phases, rates = [], []
    for number, row in enumerate(rows[1:], start=len(comments) + 2):
        if len(row) != 2:
            raise BathtubError(f"{path}:{number}: expected 2 fields, got {len(row)}")
        try:
            phase, rate = float(row[0]), float(row[1])
        except ValueError as error:
            raise BathtubError(f"{path}:{number}: {error}") from error
        if not math.isfinite(phase) or not 0 <= rate <= 0.5:
            raise BathtubError(f"{path}:{number}: phase or BER out of range ({row[0]}, {row[1]})")
        phases.append(phase)
        rates.append(rate)
    if len(phases) < 3:
        raise BathtubError(f"{path}: fewer than three points")
    if any(later <= earlier for earlier, later in zip(phases, phases[1:])):
        raise BathtubError(f"{path}: phases do not rise")
    return comments[0], phases, rates


def opening_ui(phases, rates, target=BER_TARGET):
    """Width in UI of the phases around the lowest BER that meet target, 0 if none."""
    best = min(range(len(rates)), key=rates.__getitem__)
    if rates[best] > target:
        return 0.0
    left = right = best
    while left > 0 and rates[left - 1] <= target:
        left -= 1
    while right < len(rates) - 1 and rates[right + 1] <= target:
        right += 1
    return phases[right] - phases[left]


def plot(source, output):
    title, phases, rates = read_bathtub(source)
    floor = [max(rate, FLOOR) for rate in rates]
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.semilogy(phases, floor, color="tab:blue", label="model estimate")
    axis.axhline(BER_TARGET, color="tab:red", linewidth=0.8, linestyle="--", label="1e-12")
    axis.set_ylim(FLOOR, 1)
    axis.set_xlabel("sampling phase from the pulse peak (UI)")
    axis.set_ylabel("BER")
    axis.grid(alpha=0.3, which="both")
    axis.legend(loc="lower right", fontsize=8)
    # the comment names the corner, source swing, noise and jitter assumed
    words = title.split(", ")
    axis.set_title(", ".join(words[:3]) + "\n" + ", ".join(words[3:]), fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)
    return opening_ui(phases, rates)


def main(argv=None):
    parser = Parser(description=__doc__)
    parser.add_argument("bathtub", help="bathtub.csv from the model bench")
    parser.add_argument("output", help="PNG to write")
    arguments = parser.parse_args(argv)
    try:
        width = plot(arguments.bathtub, arguments.output)
    except (BathtubError, OSError, ValueError) as error:
        print(f"plot_bathtub: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.output}: {width:.3f} UI open at 1e-12 on the phase grid")
    return 0


if __name__ == "__main__":
    sys.exit(main())
