"""Two runs of the same benches set side by side: sampled bits, crossings and printed figures."""

import argparse
import math
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from scripts import measure  # noqa: E402

# Largest crossing shift that counts as the same run
SHIFT_LIMIT = 1e-12

# Edges closer than this to a run's end are left out, as the lane bench does
END_GUARD = 20e-12


class CompareError(RuntimeError):
    pass


class Waves(NamedTuple):
    """A waveform file of a bench: settling time, and the vectors compared after it.

    Each data vector is sampled at the rising crossings of clock. Every vector
    in crossing has its crossings compared, at the middle of its range in the
    first run.
    """
    settle: float
    crossing: tuple
    clock: str = ""
    data: tuple = ()
    optional: bool = False


OUTPUTS = tuple(f"d{index}" for index in range(8))
LANE_OUTPUTS = tuple(f"(d{index})" for index in range(8))
DEMUX_LEVELS = ("din", "l1a", "l1b", "l2aa", "l2ab", "l2ba", "l2bb")
DEMUX_CLOCKS = ("ck16", "ck8", "ck4", "ck2i")
WORDS = tuple(f"(q{index})" for index in range(8))
DESER = ("ck2g", "(d)", "ckt", "ld", "wclk") + WORDS

# Waveform files under a bench's corner folder
WAVEFORMS = {
    "lane": {
        "phase/run.dat": Waves(1.2e-9, ("la3", "ckf")),
        "lane/run.dat": Waves(3e-9, LANE_OUTPUTS + ("ck2g", "rxp", "pre_p", "la3", "ckf"),
                              "ck2g", LANE_OUTPUTS),
        "prbs31/run.dat": Waves(3e-9, LANE_OUTPUTS + ("ck2g",), "ck2g", LANE_OUTPUTS),
        "deser/deser.txt": Waves(8e-9, DESER, "wclk", WORDS, optional=True),
    },
    "demux": {
        "demux.txt": Waves(5e-9, DEMUX_LEVELS + DEMUX_CLOCKS + OUTPUTS + ("ck2",), "ck2", OUTPUTS),
    },
    "divider": {
        "divider.txt": Waves(3e-9, DEMUX_CLOCKS + ("ck2",)),
    },
    "deser": {
        "deser.txt": Waves(8e-9, DESER, "wclk", WORDS),
    },
}

# Figures that move in steps: a bisection's last interval or a search's step.
# Counts and codes must not move at all.
STEPS = {
    "aperture_ps": 62.5 / 2 ** 8,
    "ff_aperture_ps": 62.5 / 2 ** 6,
    "early_margin_ps": 0.25,
    "late_margin_ps": 0.25,
}
EXACT = re.compile(r"(errors|bits|code|latency|rotation|seed|slots|boundar|in_order)", re.IGNORECASE)

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def figures(path):
    """Every 'name = number' line of a log; a name printed twice keeps its last value."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"no log at {path}")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match and measure.is_number(match.group(2)):
            found[match.group(1)] = float(match.group(2))
    if not found:
        raise CompareError(f"{path} prints no figures")
    return found


def vector(data, name, where):
    """The one vector called name, else the one whose name holds it."""
    if name in data:
        return data[name]
    names = [key for key in data if name in key]
    if len(names) != 1:
        raise CompareError(f"{where}: expected one vector with {name!r}, found {names}")
    return data[names[0]]


def level(values):
    return (float(np.max(values)) + float(np.min(values))) / 2


def after(t, times, settle):
    return times[(times > settle) & (times < t[-1] - END_GUARD)]


def crossing_shift(before, after_run, name, settle, where):
    """Largest shift between the crossings of a vector in two runs, and the two counts."""
    t0, v0 = before["time"], vector(before, name, where)
    t1, v1 = after_run["time"], vector(after_run, name, where)
    keep = t0 > settle
    if not keep.any():
        raise CompareError(f"{where}: the run ends before {settle * 1e9:g} ns")
    middle = level(v0[keep])
    first = after(t0, measure.crossings(t0, v0, middle, "both"), settle)
    second = after(t1, measure.crossings(t1, v1, middle, "both"), settle)
    if first.size != second.size:
        return math.inf, first.size, second.size
    shift = float(np.max(np.abs(first - second))) if first.size else 0.0
    return shift, first.size, second.size


def sampled_bits(data, waves, levels, where):
    t = data["time"]
    edges = after(t, measure.crossings(t, vector(data, waves.clock, where), levels[waves.clock], "rise"),
                  waves.settle)
    return np.array([measure.sample_at(t, vector(data, name, where), edges, levels[name])
                     for name in waves.data])


class Result(NamedTuple):
    name: str
    bits: str
    shift: str
    same: bool


def compare_waves(before_path, after_path, waves):
    """Bits and crossings of one waveform file in two runs."""
    where = str(after_path)
    try:
        before = measure.read_wrdata(before_path)
        after_run = measure.read_wrdata(after_path)
    except measure.WrdataError as error:
        raise CompareError(str(error)) from None
    same = True

    bits = "no bits sampled"
    if waves.clock:
        keep = before["time"] > waves.settle
        levels = {name: level(vector(before, name, where)[keep]) for name in (waves.clock,) + waves.data}
        first = sampled_bits(before, waves, levels, f"{before_path}")
        second = sampled_bits(after_run, waves, levels, where)
        if first.shape != second.shape:
            bits = f"bits equal: no ({first.size} against {second.size} bits)"
            same = False
        else:
            wrong = int(np.sum(first != second))
            bits = (f"bits equal: {'yes' if wrong == 0 else 'no'} "
                    f"({first.shape[0]} x {first.shape[1]} = {first.size} bits, {wrong} differ)")
            same = same and wrong == 0

    worst, worst_name, counts = 0.0, "", []
    for name in waves.crossing:
        shift, count_before, count_after = crossing_shift(before, after_run, name, waves.settle, where)
        if count_before != count_after:
            counts.append(f"{name} {count_before} against {count_after}")
        elif shift >= worst:
            worst, worst_name = shift, name
    if counts:
        same = False
        text = "crossing counts differ: " + ", ".join(counts)
    else:
        same = same and worst < SHIFT_LIMIT
        text = f"largest crossing shift {worst * 1e12:.3f} ps ({worst_name})"
    return Result(str(Path(after_path).name), bits, text, same)


def step_of(name):
    if name in STEPS:
        return STEPS[name]
    if EXACT.search(name):
        return 0.0
    return None


def compare_figures(before, after_run):
    """Lines for every figure printed in either run, and whether the stepped ones hold."""
    lines, same = [], True
    for name in list(dict.fromkeys(list(before) + list(after_run))):
        if name not in before or name not in after_run:
            lines.append(f"  {name}: printed in one run only")
            same = False
            continue
        difference = after_run[name] - before[name]
        step = step_of(name)
        note = ""
        if step is not None:
            holds = abs(difference) <= step + 1e-9
            same = same and holds
            note = f"  (step {step:g}: {'holds' if holds else 'moved'})"
        lines.append(f"  {name}: {before[name]:.6g} -> {after_run[name]:.6g}, "
                     f"difference {difference:+.4g}{note}")
    return lines, same


def runs(folder):
    """Bench and corner folders of a signoff run folder, as {(bench, corner): path}."""
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise CompareError(f"{folder} holds no spec folder of a signoff run")
    found = {(path.parent.name, path.name): path for path in sorted(spec.glob("*/*")) if path.is_dir()}
    if not found:
        raise CompareError(f"{spec} holds no bench runs")
    return found


def printed(path):
    """A bench run's printed figures: its command's log, else its deck's log and its post script's."""
    if (path / "command.log").is_file():
        return figures(path / "command.log")
    if not (path / "run.log").is_file():
        raise CompareError(f"{path} holds no command.log or run.log")
    found = {}
    for name in ("run.log", "post.log"):
        if (path / name).is_file():
            try:
                found.update(figures(path / name))
            except CompareError:
                pass
    if not found:
        raise CompareError(f"{path / 'run.log'} prints no figures")
    return found


def compare(before_folder, after_folder):
    """Printed lines of the comparison, and whether the two runs are the same."""
    before, after_runs = runs(before_folder), runs(after_folder)
    missing = sorted(set(before) ^ set(after_runs))
    if missing:
        raise CompareError("bench runs in one folder only: "
                           + ", ".join(f"{bench} at {corner}" for bench, corner in missing))
    lines, same = [], True
    for (bench, corner), path in before.items():
        other = after_runs[(bench, corner)]
        lines.append(f"{bench} at {corner}")
        for relative, waves in WAVEFORMS.get(bench, {}).items():
            first, second = path / relative, other / relative
            if waves.optional and not first.exists() and not second.exists():
                continue
            for file in (first, second):
                if not file.is_file():
                    raise CompareError(f"no waveform file at {file}")
            result = compare_waves(first, second, waves)
            lines.append(f"  {relative}: {result.bits}; {result.shift}")
            same = same and result.same
        figure_lines, figures_same = compare_figures(printed(path), printed(other))
        lines += figure_lines
        same = same and figures_same
    return lines, same


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("before", help="signoff run folder (--out) of the first run")
    parser.add_argument("after", help="signoff run folder of the second run")
    arguments = parser.parse_args(argv)
    try:
        lines, same = compare(arguments.before, arguments.after)
    except (CompareError, FileNotFoundError, ValueError) as error:
        print(f"solver_compare: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    print("same bits, crossings within 1 ps and stepped figures within their step" if same
          else "the runs differ")
    return 0 if same else 1


if __name__ == "__main__":
    sys.exit(main())
