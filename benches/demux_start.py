#!/usr/bin/env python3
"""Demux bench from each start state of its three dividers, forced by .ic."""

import itertools
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import spice_run  # noqa: E402
from demux import output_bits  # noqa: E402
from measure import align_prbs, crossings, read_wrdata, sample_at, slot_rotation  # noqa: E402
from prbs import PRBS7_PERIOD, UNIT_INTERVAL, prbs7  # noqa: E402
from spice_run import BenchError  # noqa: E402

DECK = ROOT / "benches" / "demux.spice"
SETTLE = 2e-9
STOP = 11e-9
PARALLEL = 2

# Smallest master output, in volts, that counts as a decided divider state
DECIDED = 0.1

# Clock, master and slave outputs of each divider, from the 16 GHz clock down
DIVIDERS = {
    "xdiv8": (("ckdp", "ckdn"), ("xback.xdmx.m8p", "xback.xdmx.m8n"),
              ("xback.xdmx.s8p", "xback.xdmx.s8n")),
    "xdiv4": (("xback.xdmx.c8p", "xback.xdmx.c8n"), ("xback.xdmx.m4p", "xback.xdmx.m4n"),
              ("xback.xdmx.s4p", "xback.xdmx.s4n")),
    "xdiv2": (("xback.xdmx.c4p", "xback.xdmx.c4n"), ("xback.xdmx.m2p", "xback.xdmx.m2n"),
              ("xback.ck2_n", "xback.ck2_p")),
}

# The dividers sit balanced in the deck's operating point, so their levels
# are read from a latched demux output of the same latch. l1a comes from the
# 8 GHz latch, l2aa from two 0.5 mA latches side by side and d0 from one.
LATCHED = {"xdiv8": ("xback.xdmx.l1ap", "xback.xdmx.l1an"),
           "xdiv4": ("xback.xdmx.l2aap", "xback.xdmx.l2aan"),
           "xdiv2": ("xback.dm0_p", "xback.dm0_n")}


def circuit():
    """The demux deck between its title and its control block."""
    lines, _ = spice_run.split_deck(DECK)
    return lines


def data_alignment():
    """The deck's control lines that put the data bits halfway between ckf's edges."""
    lines = DECK.read_text().splitlines()
    marker = "* Bits change halfway between ckf's rising crossings, 20 ps after the source's"
    if marker not in lines or "reset" not in lines:
        raise BenchError(f"{DECK} has no data alignment block")
    start = lines.index(marker)
    return lines[start:lines.index("reset", start) + 1]


def deck_text(setting, title, extra, control):
    return "\n".join(spice_run.prelude(setting, title) + circuit() + extra
                     + [".control", "set num_threads=1"] + control + [".endc", ".end"]) + "\n"


def latched_levels(seed):
    """High and low output of each divider's latch, from the deck's operating point."""
    levels = {}
    for divider, (positive, negative) in LATCHED.items():
        if positive not in seed or negative not in seed:
            raise BenchError(f"the operating point has no {positive} or {negative}")
        high, low = sorted((seed[positive], seed[negative]), reverse=True)
        # A latch settled at full swing sits near 0.3 V here
        if not high - low > 0.15:
            raise BenchError(f"{positive} and {negative} are not latched in the operating point "
                             f"({seed[positive]:.4f} and {seed[negative]:.4f} V)")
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


def forced_levels(levels, states):
    """Voltage of each divider's master and slave outputs in a start state."""
    values = {}
    for divider, (master, slave) in forced_outputs(states).items():
        high, low = levels[divider]
        _, master_nodes, slave_nodes = DIVIDERS[divider]
        for sign, (positive, negative) in ((master, master_nodes), (slave, slave_nodes)):
            values[positive], values[negative] = (high, low) if sign > 0 else (low, high)
    return values


def forced_seed(setting, folder, levels, states):
    """Every node of the demux deck without self-heating, its dividers held in a start state.

    Forced by .ic on the outputs alone, the dividers drove the 8, 4 and 2 GHz
    clocks to full swing in the run's own operating point while the latches
    on those clocks stayed held at a balanced clock's tail and emitter
    voltages. Their clock devices then passed whatever current the held nodes
    asked and heated up, and at ss_hot the thermal nodes ran to NaN and the
    operating point stepped gmin. The ramp here holds the dividers' outputs at
    the state's levels with sources that follow vcc, so every other node,
    the clocked latches' tails included, is solved in that state.
    """
    lines = (circuit() + spice_run.supply_following(forced_levels(levels, states), setting)
             + [".option rshunt=1e9"])
    return spice_run.seed_nodes(setting, folder, lines,
                                f"the demux deck in start state {label(states)}")


def start_run(setting, folder, levels, states):
    nodes = ["qp", "qn", "xback.ck2_p", "xback.ck2_n"]
    nodes += [f"xback.dm{k}_{side}" for k in range(8) for side in "pn"]
    for clock, master, _ in DIVIDERS.values():
        nodes += list(clock) + list(master)
    vectors = {"din": ("qp", "qn"), "ck2": ("xback.ck2_p", "xback.ck2_n")}
    vectors.update({f"d{k}": (f"xback.dm{k}_p", f"xback.dm{k}_n") for k in range(8)})
    for divider, (clock, master, _) in DIVIDERS.items():
        vectors[f"{divider}_clock"] = clock
        vectors[f"{divider}_master"] = master
    held = forced_seed(setting, folder / "seed", levels, states)
    start, devices = spice_run.held_start(
        held, "\n".join(spice_run.prelude(setting, "")[2:] + circuit()), folder)
    text = deck_text(setting, "Demux from a forced divider start",
                     [start.rstrip("\n")],
                     spice_run.after_resets(data_alignment(), devices)
                     + ["save " + " ".join(dict.fromkeys(nodes)), f"tran 1p {STOP:.4g} 0 2p"]
                     + [f"let {name} = v({p}) - v({n})" for name, (p, n) in vectors.items()]
                     + ["set wr_singlescale", "set wr_vecnames", "option numdgt=7",
                        "wrdata start.txt " + " ".join(vectors)])
    folder.mkdir(parents=True, exist_ok=True)
    spice_run.run(folder, "run", text, f"the demux run from start state {label(states)}",
                  outputs=["start.txt"])
    return read_wrdata(folder / "start.txt")


def seen_states(data):
    """Each divider's master output at the first falling edge of its clock.

    The edge must follow a clock level clearly high, because a clock held
    balanced at the start crosses zero at the release, which is no edge."""
    t = data["time"]
    seen = {}
    for divider in DIVIDERS:
        clock = data[f"{divider}_clock"]
        high = t[clock > DECIDED]
        falls = crossings(t, clock, 0.0, "fall")
        falls = falls[falls > high[0]] if high.size else falls[:0]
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
    setting = spice_run.corner()
    folder = Path(setting["SIGNOFF_DIR"])
    # Newton from a cold start with the kit's self-heating model runs the
    # thermal nodes to NaN here, so the operating point is solved without it.
    seed = spice_run.seed_nodes(setting, folder / "operating_point", circuit(), "the demux deck")
    levels = latched_levels(seed)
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
    spice_run.print_cost()


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError, ValueError) as error:
        print(f"demux_start bench: {error}", file=sys.stderr)
        sys.exit(1)
