"""Eye diagram of a lane run's preamplifier output, written to a small PNG."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scripts.measure import eye_height, read_wrdata  # noqa: E402

UI = 62.5e-12


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wrdata", help="lane.dat of a lane bench run")
    parser.add_argument("--vector", default="pre_p", help="part of the vector's name")
    parser.add_argument("--label", default="Preamplifier output")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--after", type=float, default=2.2e-9, help="skip the start (s)")
    parser.add_argument("--out", default=str(ROOT / "doc/plots/eye_preamp_tt.png"))
    args = parser.parse_args(argv)

    data = read_wrdata(args.wrdata)
    names = [name for name in data if args.vector in name]
    if len(names) != 1:
        sys.exit(f"expected one vector with {args.vector!r} in {args.wrdata}, found {names}")
    t = data["time"]
    v = data[names[0]]
    keep = t > args.after
    t, v = t[keep], v[keep]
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
