"""Training trace of the offset loop: DAC code and ones per 128-bit word against time."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLUMNS = ("time_us", "code", "ones")


class TraceError(RuntimeError):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"plot_trace: {message}\n")


def read_trace(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise TraceError(f"cannot read {path}: {error}") from error
    except UnicodeDecodeError:
        raise TraceError(f"{path} is not a text file") from None
    except csv.Error as error:
        raise TraceError(f"{path}: {error}") from None
    if not rows or tuple(rows[0]) != COLUMNS:
        raise TraceError(f"{path}: first line must be {','.join(COLUMNS)}")
    time_us, code, ones = [], [], []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != 3:
            raise TraceError(f"{path}:{number}: expected 3 fields, got {len(row)}")
        try:
            time_us.append(float(row[0]))
            code.append(int(row[1]))
            ones.append(int(row[2]))
        except ValueError as error:
            raise TraceError(f"{path}:{number}: {error}") from error
        if not 0 <= code[-1] <= 63 or not 0 <= ones[-1] <= 128:
            raise TraceError(f"{path}:{number}: code or ones count out of range")
    if not time_us:
        raise TraceError(f"{path}: no samples")
    return time_us, code, ones


def plot(trace, output):
    time_us, code, ones = read_trace(trace)
    figure, (code_axis, ones_axis) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    code_axis.step(time_us, code, where="post", color="tab:blue")
    code_axis.set_ylabel("DAC code")
    code_axis.set_ylim(-2, 65)
    code_axis.grid(alpha=0.3)
    ones_axis.plot(time_us, ones, ".", markersize=1.5, color="tab:orange")
    ones_axis.axhline(64, color="grey", linewidth=0.8)
    ones_axis.set_ylabel("ones per word")
    ones_axis.set_ylim(-4, 132)
    ones_axis.set_xlabel("time from mute on (us)")
    ones_axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = Parser(description=__doc__)
    parser.add_argument("trace", help="CSV from scripts/trim.py")
    parser.add_argument("output", help="PNG to write")
    arguments = parser.parse_args(argv)
    try:
        plot(Path(arguments.trace), Path(arguments.output))
    except (TraceError, OSError, ValueError) as error:
        print(f"plot_trace: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
