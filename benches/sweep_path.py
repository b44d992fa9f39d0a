"""DC analyses along a path of points, each bringing the rail up from 0 V first, for the front end's decks."""

import math
from pathlib import Path

import spice_run
from scripts import measure
from spice_run import BenchError

# Every analysis is one DC sweep of vpath along a path of points. Its first
# points bring the rail up from 0 V, and it then moves the sweep in steps no
# larger than SWEEP_MOVE_V between the points it measures. ngspice zeroes its
# state vectors at the start of every analysis, and the first points of a
# sweep are solved from that zeroed state, which at the cold corners failed
# Newton even with nothing changed; near 0 V the zeroed state is the solution.
# The code does not change inside an analysis: a bit that steps failed Newton
# at ff_cold, and one that moves on a line failed where the DAC's bit
# inverters switch. With 50 ramp points the ramps of two mismatch parts at
# ff_cold failed Newton at 70% of the rail, where la1 to la3's tails turn on,
# and a 10 mV move across the zero, where the chain's gain is highest, failed
# in another; moves are now no larger than the raw sweep's step.
RAMP_POINTS = 100
SWEEP_MOVE_V = 0.004

# Nodes of the front end that float at low rail, and the rail from which their aid is zero
FLOATING = ([f"xbias.{node}" for node in ("a", "c1", "c2", "e2", "c10", "x", "y", "ng2", "r", "c13", "er")]
            + [f"xdac.{node}" for node in ("pg", "rd", "re", "ng", "xd")]
            + [f"xdac.{node}{bit}" for node in ("x", "db", "dd") for bit in range(6)])
RAIL_AID_END = 0.8


def code_bits():
    """The offset code's six bits as 1.2 V logic from the code node, at rail times their level."""
    return "\n".join(f"bd{bit} d{bit} 0 v = {{vdd_lv}} * v(rail) * (floor((v(code) + 0.5) / {1 << bit})"
                     f" - 2 * floor((v(code) + 0.5) / {2 << bit}))" for bit in range(6))


def ramp_aid(instance):
    """1 nS to ground from each floating node of the front end placed as instance, while the rail is low.

    The nodes of bias_gen and of the offset DAC float while the rail is low
    and their devices are all off (vbn biases the DAC's mirror and supplies its
    bit inverters), and the nominal part's ramps at ss_cold lost their solution
    there at 16% of the rail. The aid falls with the rail and is zero from
    RAIL_AID_END on, so that the points at full rail see the circuit alone.
    """
    return "\n".join(f"baid{index} {instance}.{node} 0 i = 1n * v({instance}.{node})"
                     f" * max(0, 1 - v(rail) / {RAIL_AID_END})" for index, node in enumerate(FLOATING))


class SweepPath:
    """The points of a deck's analyses, with the driven nodes at each and the row it gives.

    Inside an analysis only the nodes in moved change, and sweep is one of
    them. A row names what a point gives, or is None for a point passed on
    the way.
    """

    def __init__(self, moved, held):
        self.moved, self.held = list(moved), list(held)
        if "sweep" not in self.moved:
            raise BenchError("a path moves the sweep")
        self.driven = ["rail"] + self.moved + self.held
        self.points = []
        self.starts = []

    def start(self, row=None, **values):
        """A new analysis from 0 V, ending at full rail on values, which gives row."""
        if sorted(values) != sorted(self.moved + self.held):
            raise BenchError(f"an analysis starts from {sorted(self.moved + self.held)}, not {sorted(values)}")
        self.starts.append(len(self.points))
        for step in range(RAMP_POINTS + 1):
            self.points.append(dict(values, rail=step / RAMP_POINTS, row=None))
        self.points[-1]["row"] = row

    def move(self, row=None, **target):
        """Points on a line from the last one to target, which ends exactly there and gives row."""
        last = self.points[-1]
        unknown = set(target) - set(self.moved)
        if unknown:
            raise BenchError(f"a path moves only the {' and '.join(self.moved)} inside an analysis, "
                             f"not {sorted(unknown)}")
        count = max(1, math.ceil(abs(target.get("sweep", last["sweep"]) - last["sweep"]) / SWEEP_MOVE_V - 1e-9))
        for step in range(1, count):
            point = {key: last[key] + (target.get(key, last[key]) - last[key]) * step / count
                     for key in self.driven}
            self.points.append(dict(point, row=None))
        self.points.append(dict(last, **target, row=row))

    def measure(self, name, index, values):
        for value in values:
            self.move(row=(name, index, value), sweep=value)

    def analyses(self):
        """First and last point of each analysis."""
        ends = self.starts[1:] + [len(self.points)]
        return [(first, end - 1) for first, end in zip(self.starts, ends)]

    def sources(self):
        """vpath and a source for each driven node, piecewise linear in the point number."""
        indices = range(len(self.points))
        return ["vpath path 0 0"] + [spice_run.path_source(node, indices, [point[node] for point in self.points])
                                     for node in self.driven]

    def analysis(self, number, name, columns):
        """Control lines of one analysis, its sweep and its file NAME.dat with the driven nodes and columns."""
        first, last = self.analyses()[number]
        driven = " ".join(f"v({node})" for node in self.driven)
        return [f"dc vpath {first} {last} 1", f"wrdata {name}.dat {driven} {' '.join(columns)}"]


def hbts_off(text, folder):
    """Control lines that set every HBT of a deck off, for the junction start of each analysis's 0 V point."""
    return [f"alter @{device}[off]=1" for device in spice_run.hbt_devices(text, folder)]


def read_table(path):
    """Rows of a wrdata file as dicts by vector name."""
    text = Path(path).read_text().splitlines()
    if not text or measure.is_number(text[0].split()[0]):
        raise BenchError(f"{path}: no vector names on line 1")
    names = text[0].split()
    rows = [line.split() for line in text[1:] if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        raise BenchError(f"{path}: rows do not match the {len(names)} names")
    return [dict(zip(names, map(float, row))) for row in rows]


def measured_rows(folder, path, names):
    """The rows that the path's points measure in the analyses' files NAME.dat, as (row, values).

    Each is checked against its point at full rail, in every driven node.
    """
    found = []
    for name in names:
        for values in read_table(Path(folder) / f"{name}.dat"):
            point = path.points[round(values["v-sweep"])]
            if point["row"] is None:
                continue
            if values["v(rail)"] != 1 or any(abs(values[f"v({node})"] - point[node]) > 1e-9
                                             for node in path.driven):
                raise BenchError(f"{name}.dat: point {values['v-sweep']:g} is not the path's {point}")
            found.append((point["row"], values))
    return found
