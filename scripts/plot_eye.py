"""Eye diagram of a lane run's preamplifier output, written to a small PNG."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scripts.measure import eye_height, read_wrdata  # noqa: E402

UI = 62.5e-12


class EyeError(RuntimeError):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"plot_eye: {message}\n")


def waveform(path, vector, after):
    if not math.isfinite(after):
        raise EyeError(f"--after must be a finite time in seconds, got {after}")
    try:
        data = read_wrdata(path)
    except UnicodeDecodeError:
        raise EyeError(f"{path} is not a text file") from None
    if "time" not in data:
        raise EyeError(f"{path} holds no transient (no time vector)")
    names = [name for name in data if vector in name]
    if len(names) != 1:
        raise EyeError(f"expected one vector with {vector!r} in {path}, found {len(names)}: "
                       f"{', '.join(names) or 'none'}")
    t = data["time"]
    v = data[names[0]]
    keep = t > after
    if np.count_nonzero(keep) < 2:
        raise EyeError(f"{path} ends at {t[-1]:.4g} s, before the {after:.4g} s skipped at the start")
    return t[keep], v[keep]


def plot(args):
    t, v = waveform(args.wrdata, args.vector, args.after)
    height, phase = eye_height(t, v, UI)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # two unit intervals per trace, centred on the eye
    grid = np.linspace(0, 2 * UI, 200)
    first = phase - UI + UI * np.ceil((t[0] - phase + UI) / UI)
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    start = first
    while start + 2 * UI <= t[-1]:
        axes.plot(grid * 1e12, np.interp(start + grid, t, v) * 1e3, color="tab:blue",
                  linewidth=0.6, alpha=0.35)
        start += UI
    axes.set_xlabel("Time (ps), eye centre at 62.5 ps")
    axes.set_ylabel("Differential voltage (mV)")
    axes.set_title(f"{args.label}, transistor lane at {args.corner}: "
                   f"inner eye {height * 1e3:.1f} mV")
    axes.grid(True, alpha=0.4)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"eye_mv = {height * 1e3:.2f}")
    print(f"wrote {args.out}")


def main(argv=None):
    parser = Parser(description=__doc__)
    parser.add_argument("wrdata", help="lane.dat of a lane bench run")
    parser.add_argument("--vector", default="pre_p", help="part of the vector's name")
    parser.add_argument("--label", default="Preamplifier output")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--after", type=float, default=2.2e-9, help="skip the start (s)")
    parser.add_argument("--out", default=str(ROOT / "doc/plots/eye_preamp_tt.png"))
    args = parser.parse_args(argv)
    try:
        plot(args)
    except (EyeError, OSError, ValueError) as error:
        print(f"plot_eye: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
