#!/usr/bin/env python3
"""Demux bench from each start state of its three dividers, forced by .ic."""

import itertools
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

from demux_post import output_bits  # noqa: E402
from measure import align_prbs, crossings, read_wrdata, sample_at, slot_rotation  # noqa: E402
from prbs import PRBS7_PERIOD, UNIT_INTERVAL, prbs7  # noqa: E402

DECK = ROOT / "benches" / "demux.spice"
SETTLE = 2e-9
STOP = 11e-9
PARALLEL = 2

# Smallest master output, in volts, that counts as a decided divider state
DECIDED = 0.1

# Clock, master and slave outputs of each divider, from the 16 GHz clock down
DIVIDERS = {
    "xdiv8": (("ck16p", "ck16n"), ("xtree.m8p", "xtree.m8n"), ("xtree.s8p", "xtree.s8n")),
    "xdiv4": (("xtree.c8p", "xtree.c8n"), ("xtree.m4p", "xtree.m4n"), ("xtree.s4p", "xtree.s4n")),
    "xdiv2": (("xtree.c4p", "xtree.c4n"), ("xtree.m2p", "xtree.m2n"), ("ck2n", "ck2p")),
}

# The dividers sit balanced in the deck's operating point, so their levels
# are read from a latched demux output of the same size. l1a comes from x4
# latches, l2aa from x2 and d0 from a single latch.
LATCHED = {"xdiv8": ("xtree.l1ap", "xtree.l1an"), "xdiv4": ("xtree.l2aap", "xtree.l2aan"),
           "xdiv2": ("d0p", "d0n")}


class BenchError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("run by signoff: " + ", ".join(missing) + " not set")
    setting = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(setting[name]).is_file():
            raise BenchError(f"{name} names no file: {setting[name]}")
    return setting


def circuit():
    """The demux deck between its title and its control block."""
    lines = DECK.read_text().replace("$ROOT", str(ROOT)).splitlines()
    if ".control" not in lines:
        raise BenchError(f"{DECK} has no .control line")
    return lines[1:lines.index(".control")]


def write_deck(setting, folder, title, extra, control):
    folder.mkdir(parents=True, exist_ok=True)
    text = "\n".join([f"* {title} at {setting['SIGNOFF_CORNER']}",
                      f".include {setting['SIGNOFF_HEADER']}",
                      f".include {setting['SIGNOFF_NETLIST']}"] + circuit() + extra
                     + [".control", "set num_threads=1"] + control + [".endc", ".end"]) + "\n"
    (folder / "run.sp").write_text(text)


def ngspice(folder):
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    body = (folder / "run.log").read_text(errors="replace")
    fatal = [line.strip() for line in body.splitlines()
             if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)
             or "Timestep too small" in line or "aborted" in line]
    if result.returncode != 0 or fatal:
        raise BenchError(f"ngspice failed in {folder / 'run.sp'}: "
                         + (fatal[0] if fatal else f"exit {result.returncode}"))
    return body


def latched_levels(setting, folder):
    """High and low output of each divider's latch size, from the deck's operating point."""
    nodes = [node for pair in LATCHED.values() for node in pair]
    write_deck(setting, folder, "Demux operating point", [],
               ["op", "print " + " ".join(f"v({node})" for node in nodes)])
    body = ngspice(folder)
    values = {}
    for node in nodes:
        match = re.search(rf"^v\({re.escape(node)}\) = (\S+)", body, re.MULTILINE)
        if not match:
            raise BenchError(f"{folder / 'run.log'} prints no v({node})")
        values[node] = float(match.group(1))
    levels = {}
    for divider, (positive, negative) in LATCHED.items():
        high, low = sorted((values[positive], values[negative]), reverse=True)
        # A latch settled at full swing sits near 0.3 V here
        if not high - low > 0.15:
            raise BenchError(f"{positive} and {negative} are not latched in the operating point "
                             f"({values[positive]:.4f} and {values[negative]:.4f} V)")
        levels[divider] = (high, low)
    return levels


def forced_outputs(states):
    """Signs of each divider's master and slave outputs at release.

    A state is +1 when the master output is high as its clock first falls. The
    16 GHz clock starts balanced and rising, so xdiv8's master is about to open
    and holds what its slave holds. Each lower divider is clocked by the slave
    above it. While that clock is high the master is open and holds the inverse
    of its slave, and while it is low the master holds its slave's value. Either
    way the slave starts opposite to the state.
    """
    signs = {}
    clock = 0
    for divider, state in zip(DIVIDERS, states):
        slave = -state
        master = state if clock > 0 else slave
        signs[divider] = (master, slave)
        clock = slave
    return signs


def ic_lines(levels, states):
    lines = []
    for divider, (master, slave) in forced_outputs(states).items():
        high, low = levels[divider]
        _, master_nodes, slave_nodes = DIVIDERS[divider]
        values = []
        for sign, (positive, negative) in ((master, master_nodes), (slave, slave_nodes)):
            values += [f"v({positive})={high if sign > 0 else low:.6g}",
                       f"v({negative})={low if sign > 0 else high:.6g}"]
        lines.append(".ic " + " ".join(values))
    return lines


def start_run(setting, folder, levels, states):
    nodes = ["dp", "dn", "d0p", "d0n", "d1p", "d1n", "d2p", "d2n", "d3p", "d3n", "d4p", "d4n",
             "d5p", "d5n", "d6p", "d6n", "d7p", "d7n", "ck2p", "ck2n"]
    for clock, master, _ in DIVIDERS.values():
        nodes += list(clock) + list(master)
    vectors = {"din": ("dp", "dn"), "ck2": ("ck2p", "ck2n")}
    vectors.update({f"d{k}": (f"d{k}p", f"d{k}n") for k in range(8)})
    for divider, (clock, master, _) in DIVIDERS.items():
        vectors[f"{divider}_clock"] = clock
        vectors[f"{divider}_master"] = master
    write_deck(setting, folder, "Demux from a forced divider start", ic_lines(levels, states),
               ["save " + " ".join(dict.fromkeys(nodes)),
                f"tran 1p {STOP:.4g} 0 2p"]
               + [f"let {name} = v({p}) - v({n})" for name, (p, n) in vectors.items()]
               + ["set wr_singlescale", "set wr_vecnames", "option numdgt=7",
                  "wrdata start.txt " + " ".join(vectors)])
    (folder / "start.txt").unlink(missing_ok=True)
    ngspice(folder)
    return read_wrdata(folder / "start.txt")


def seen_states(data):
    """Each divider's master output at the first falling edge of its clock."""
    t = data["time"]
    seen = {}
    for divider in DIVIDERS:
        falls = crossings(t, data[f"{divider}_clock"], 0.0, "fall")
        if falls.size == 0:
            raise BenchError(f"the clock of {divider} never falls")
        seen[divider] = float(np.interp(falls[0], t, data[f"{divider}_master"]))
    return seen


def input_bits(data):
    """Centres of the serial bits at the tree's input and the pattern index of the first one."""
    t = data["time"]
    changes = crossings(t, data["din"], 0.0, "both")
    angle = 2 * np.pi * (changes % UNIT_INTERVAL) / UNIT_INTERVAL
    edge = np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi) * UNIT_INTERVAL
    first = (edge + UNIT_INTERVAL / 2) % UNIT_INTERVAL
    centres = first + UNIT_INTERVAL * np.arange(int((t[-1] - first) / UNIT_INTERVAL))
    bits = sample_at(t, data["din"], centres, 0.0).tolist()
    result = align_prbs([bits], prbs7(PRBS7_PERIOD), period_bits=1)
    if result.errors:
        raise BenchError(f"the input carries {result.errors} errors against PRBS7")
    return centres, result.alignment["latency"]


def placement(data, strobes, result):
    """Word boundary and delay of d0 at the first strobe.

    The boundary is the place, counted from the forced start in 16 GHz cycles,
    of d0's bit within a word, and the delay is the number of unit intervals
    from that bit's centre at the input to the strobe.
    """
    centres, first_index = input_bits(data)
    carried = (result.alignment["latency"] + result.alignment["slots"][0]) % PRBS7_PERIOD
    earlier = np.flatnonzero((centres < strobes[0])
                             & ((np.arange(centres.size) + first_index) % PRBS7_PERIOD == carried))
    if earlier.size == 0:
        raise BenchError("d0's first bit never passed the input")
    bit = int(earlier[-1])
    return bit % 8, (strobes[0] - centres[bit]) / UNIT_INTERVAL


def label(states):
    return "".join("1" if state > 0 else "0" for state in states)


def judge(name, states, data):
    seen = seen_states(data)
    wrong = [divider for divider, state in zip(DIVIDERS, states)
             if not state * seen[divider] > DECIDED]
    if wrong:
        raise BenchError(f"start_state_{name}: forcing did not take in "
                         + ", ".join(f"{divider} (master {seen[divider]:+.3f} V at its first "
                                     f"falling clock edge)" for divider in wrong))
    strobes, streams = output_bits(data, SETTLE)
    result = align_prbs(streams, prbs7(PRBS7_PERIOD))
    if result.bits < PRBS7_PERIOD:
        raise BenchError(f"start_state_{name}: {result.bits} bits compared, fewer than one period")
    boundary, delay = placement(data, strobes, result)
    return {"seen": seen, "slots": result.alignment["slots"], "errors": result.errors,
            "bits": result.bits, "rotation": slot_rotation(result.alignment["slots"]),
            "latency": result.alignment["latency"], "boundary": boundary, "delay": delay}


def main():
    setting = environment()
    folder = Path(setting["SIGNOFF_DIR"])
    levels = latched_levels(setting, folder / "operating_point")
    for divider, (high, low) in levels.items():
        print(f"{divider} forced to {high:.4f} and {low:.4f} V")

    combinations = list(itertools.product((-1, 1), repeat=len(DIVIDERS)))

    def run(states):
        return start_run(setting, folder / f"start_{label(states)}", levels, states)

    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        runs = dict(zip(combinations, pool.map(run, combinations)))

    outcomes = {states: judge(label(states), states, data) for states, data in runs.items()}
    for states, outcome in outcomes.items():
        name = label(states)
        rotation = outcome["rotation"]
        order = ("in order" if rotation == 0 else "out of order" if rotation is None
                 else f"rotated by {rotation}")
        print(f"start_state_{name}: masters of xdiv8 xdiv4 xdiv2 at their first falling clock "
              + "edge " + " ".join(f"{outcome['seen'][divider]:+.3f}" for divider in DIVIDERS)
              + " V, serial slots of d0 to d7: " + " ".join(map(str, outcome["slots"]))
              + f" ({order}), latency {outcome['latency']}, boundary {outcome['boundary']}, "
              + f"d0 {outcome['delay']:.2f} UI behind the input, "
              + f"{outcome['errors']} errors in {outcome['bits']} bits")
    for states, outcome in outcomes.items():
        name = label(states)
        print(f"start_state_{name}_latency = {outcome['latency']}")
        print(f"start_state_{name}_boundary = {outcome['boundary']}")
        print(f"start_state_{name}_delay_ui = {outcome['delay']:.2f}")
        print(f"start_state_{name}_in_order = {int(outcome['rotation'] is not None)}")
    print(f"start_states_in_order = {sum(o['rotation'] is not None for o in outcomes.values())}")
    print(f"start_state_boundaries = {len({o['boundary'] for o in outcomes.values()})}")
    print(f"start_state_errors = {sum(o['errors'] for o in outcomes.values())}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        print(f"demux_start bench: {error}", file=sys.stderr)
        sys.exit(1)
