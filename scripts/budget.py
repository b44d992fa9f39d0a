"""Loss, offset and sensitivity budget of the lane, set beside the simulated figures."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy.stats import norm

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from scripts import measure, prbs  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
SIGNOFF = ROOT / "build" / "signoff"
MODEL_RUN = SIGNOFF / "tyrvik.sim.model" / "spec" / "model"
FRONTEND_RUN = SIGNOFF / "tyrvik.sim.frontend" / "spec"
# The lane bench of the last sign-off run, else of the last signoff sim
LANE_RUNS = (SIGNOFF / "tyrvik" / "spec" / "lane", SIGNOFF / "tyrvik.sim.lane" / "spec" / "lane")
CHANNEL_FIT = ROOT / "build" / "budget" / "channel_fit.txt"

# Figures of the specification (binding and stretch rows)
SOURCE_VPPD_MV = 40.0
CHANNEL_LOSS_8G_DB = 5.0
RESIDUAL_MAX_MV = 3.0
TRIM_MIN_MV = 25.0
SENSITIVITY_MVPPD = 25.0
H_MARGIN_UI = 0.45
BER_TARGET = 1e-12
Q_TARGET = float(norm.isf(BER_TARGET))

# Reach of the trim against the raw offset spread, in sigmas
RAW_SIGMAS = 4.5

MODEL_FIGURES = ("preamp_gain", "la1_gain", "la2_gain", "la3_gain", "chain_gain_db",
                 "noise_mv_rms", "offset_mv", "dac_step_mv", "trim_up_mv", "trim_down_mv",
                 "ff_deadband_uv", "offset_assumed_mv", "sensitivity_mvppd", "h_margin_ui",
                 "rj_ps_rms")
CHANNEL_FIGURES = ("ladder_loss_8g_db", "loss_4g_db", "loss_8g_db", "loss_16g_db")

# The lane bench measures its pad eye from 2 ns to 12 ns of a PRBS7 run
LANE_EYE_START = 2e-9
LANE_EYE_STOP = 12e-9


class BudgetError(RuntimeError):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"budget: {message}\n")


# Readers

def parse_figures(text, required, where):
    """Figures printed as 'name = number'; every required name must be there, once."""
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        name, value = match.groups()
        try:
            value = float(value)
        except ValueError:
            raise BudgetError(f"{where}:{number}: {name} is not a number ({value!r})") from None
        if not math.isfinite(value):
            raise BudgetError(f"{where}:{number}: {name} is {value}")
        if name in found and found[name] != value:
            raise BudgetError(f"{where}:{number}: {name} printed twice")
        found[name] = value
    missing = [name for name in required if name not in found]
    if missing:
        raise BudgetError(f"{where} holds no " + ", ".join(missing))
    return found


def parse_channel_fit(text, where):
    """Losses and the pulse peak (V per volt of source, and its time) that channel/fit.py prints."""
    found = parse_figures(text, CHANNEL_FIGURES, where)
    match = re.search(r"^pulse peak = (\S+) mV at (\S+) ps", text, re.MULTILINE)
    if not match:
        raise BudgetError(f"{where} holds no 'pulse peak = ... mV at ... ps' line")
    try:
        found["pulse_peak"] = float(match.group(1)) * 1e-3
        found["pulse_peak_ps"] = float(match.group(2))
    except ValueError:
        raise BudgetError(f"{where}: unreadable pulse peak line {match.group(0)!r}") from None
    if not 0 < found["pulse_peak"] < 1:
        raise BudgetError(f"{where}: a pulse peak of {found['pulse_peak']} V per volt is not a channel's")
    return found


def parse_values(text, where):
    """signoff's values.csv: {(row, where): (value, unit, netlist)}."""
    rows = list(csv.reader(text.splitlines()))
    header = ["row", "where", "value", "unit", "netlist"]
    if not rows or rows[0] != header:
        raise BudgetError(f"{where}: first line must be {','.join(header)}")
    values = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != 5:
            raise BudgetError(f"{where}:{number}: expected 5 fields, got {len(row)}")
        try:
            value = float(row[2])
        except ValueError:
            raise BudgetError(f"{where}:{number}: {row[2]!r} is not a number") from None
        values[(row[0], row[1])] = (value, row[3], row[4])
    return values


def read_file(path, what, how):
    path = Path(path)
    if not path.is_file():
        shown = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
        raise BudgetError(f"no {what} at {shown}; {how}")
    return path.read_text(errors="replace")


def model_figures(corner, run=MODEL_RUN):
    path = Path(run) / corner / "command.log"
    text = read_file(path, f"model bench output at {corner}",
                     f"run 'signoff sim signoff/tyrvik.toml model --corner {corner}'")
    return parse_figures(text, MODEL_FIGURES, path)


def lane_figures(corner, runs=LANE_RUNS):
    """The lane bench's pad eye at corner from the first of runs that holds it, or None."""
    for run in runs:
        path = Path(run) / corner / "command.log"
        if path.is_file():
            return parse_figures(path.read_text(errors="replace"), ("eye_pad_mv",), path)
    return None


def corner_of(where):
    """The corner that a values.csv 'where' names ('tt', 'tt sample 3', 'tt, sigma of 10 samples')."""
    match = re.match(r"(\w+)", where)
    if not match:
        raise BudgetError(f"no corner in {where!r}")
    return match.group(1)


def frontend_offsets(corner, run=FRONTEND_RUN, required=True):
    """signoff's sigma of the raw offset over the frontend bench's samples, and the worst residual.

    Returns (None, None) where the bench has no figures at corner and required is false.
    """
    path = Path(run) / "values.csv"
    how = f"run 'signoff sim signoff/tyrvik.toml frontend --corner {corner} --samples 10'"
    if not path.is_file() and not required:
        return None, None
    values = parse_values(read_file(path, "frontend bench values", how), path)
    sigma = [value[0] for (row, where), value in values.items()
             if row == "offset_raw_sigma" and corner_of(where) == corner]
    residual = [value[0] for (row, where), value in values.items()
                if row == "offset_residual" and corner_of(where) == corner]
    if len(sigma) != 1:
        if not required and not sigma:
            return None, None
        raise BudgetError(f"{path} holds {len(sigma)} offset_raw_sigma values at {corner}, "
                          f"not one; {how}")
    return sigma[0], max(residual) if residual else None


# Arithmetic

def pad_eye(taps, vppd, steps_per_ui=model.STEPS_PER_UI):
    """Worst-pattern eye at the pad from the pulse taps, at the best phase.

    Each bit drives +/- vppd into the taps (the model's convention), so the eye
    is 2 vppd (main - sum |ISI|). Returns (eye, main, isi) with main and isi per
    volt of source.
    """
    taps = np.asarray(taps, dtype=float)
    if taps.ndim != 1 or taps.size < 2 * steps_per_ui or np.max(taps) <= 0:
        raise BudgetError("the pulse taps hold no positive pulse")
    best = None
    for phase in range(steps_per_ui):
        cursors = taps[phase::steps_per_ui]
        main = float(np.max(cursors))
        isi = float(np.sum(np.abs(cursors)) - abs(main))
        eye = 2 * vppd * (main - isi)
        if best is None or eye > best[0]:
            best = (eye, main, isi)
    return best


def prbs7_pad_eye(taps, vppd):
    """Pad eye of the lane's own PRBS7 pattern over the lane bench's window, by superposition."""
    bits = prbs.prbs7(int(LANE_EYE_STOP / model.UI) + 8, model.SEED)
    wave = model.nrz_waveform(bits, vppd, taps)
    t = model.PATTERN_START + np.arange(wave.size) * model.STEP
    keep = (t > model.PATTERN_START + LANE_EYE_START) & (t < LANE_EYE_STOP)
    height, _ = measure.eye_height(t[keep], wave[keep], model.UI)
    return height


def chain_gain_db(figures):
    return sum(20 * math.log10(figures[f"{stage}_gain"])
               for stage in ("preamp", "la1", "la2", "la3"))


# Table

class Table:
    def __init__(self, title):
        self.title = title
        self.rows = []

    def add(self, term, value, unit, source):
        self.rows.append((term, value, unit, source))

    def text(self):
        cells = [(term, value if isinstance(value, str) else f"{value:.4g}", unit, source)
                 for term, value, unit, source in self.rows]
        widths = [max(len(row[index]) for row in cells + [("Term", "Value", "Unit", "Source")])
                  for index in range(4)]
        line = "  ".join("{:<%d}" % width for width in widths[:3]) + "  {}"
        out = [self.title, "-" * len(self.title), line.format("Term", "Value", "Unit", "Source")]
        out += [line.format(*row).rstrip() for row in cells]
        return "\n".join(out)


def loss_budget(channel, taps, lanes):
    """The channel's terms (taps from tt) against the lane bench's pad eye at each corner in lanes."""
    table = Table("Loss budget")
    vppd = SOURCE_VPPD_MV * 1e-3
    eye, main, isi = pad_eye(taps, vppd)
    table.add("Source swing into 100 ohm", SOURCE_VPPD_MV, "mVppd", "specification, binding rows")
    table.add("Channel loss at 8 GHz, ladder alone", channel["ladder_loss_8g_db"], "dB",
              f"channel fit (limit {CHANNEL_LOSS_8G_DB:g} dB, specification)")
    table.add("Channel loss at 8 GHz, pads included", channel["loss_8g_db"], "dB", "channel fit")
    table.add("Channel loss at 4 GHz, pads included", channel["loss_4g_db"], "dB", "channel fit")
    table.add("Pulse peak per volt of source, fit", channel["pulse_peak"], "V/V", "channel fit")
    table.add("Main cursor per volt, rx_term and preamp load", main, "V/V",
              "channel pulse taps (tt, transistors)")
    table.add("Sum of |ISI cursors| per volt", isi, "V/V", "channel pulse taps")
    table.add("Main cursor at the pad, 2 x swing x main", 2 * vppd * main * 1e3, "mV", "budget")
    table.add("ISI at the pad, worst pattern", -2 * vppd * isi * 1e3, "mV", "budget")
    table.add("Pad eye, worst pattern", eye * 1e3, "mV", "budget")
    table.add("Pad eye, PRBS7 by superposition", prbs7_pad_eye(taps, vppd) * 1e3, "mV",
              "budget, the lane bench's pattern and window")
    for corner, lane in lanes.items():
        if lane is None:
            table.add(f"Pad eye, simulated at {corner}", "not run", "mV",
                      f"no lane bench output at {corner}")
        else:
            table.add(f"Pad eye, simulated at {corner}", lane["eye_pad_mv"], "mV",
                      "lane bench eye_pad_mv (transistors)")
    return table


def offset_budget(corner, figures, sigma, residual):
    table = Table(f"Offset budget at {corner}")
    step = figures["dac_step_mv"]
    reach = min(figures["trim_up_mv"], figures["trim_down_mv"])
    table.add("Raw offset sigma, mismatch", sigma, "mV", "frontend bench offset_raw_sigma, 10 samples")
    table.add(f"Raw offset at {RAW_SIGMAS:g} sigma", RAW_SIGMAS * sigma, "mV", "budget")
    table.add("Systematic offset, no mismatch", figures["offset_mv"], "mV",
              "model bench offset_mv (block run)")
    table.add("Trim reach, code 32 to 0", figures["trim_up_mv"], "mV", "model bench trim_up_mv")
    table.add("Trim reach, code 32 to 63", figures["trim_down_mv"], "mV", "model bench trim_down_mv")
    table.add("Smallest trim reach", reach, "mV", f"limit {TRIM_MIN_MV:g} mV, specification")
    table.add("Trim reach in raw sigmas", reach / sigma, "sigma",
              f"budget, against {RAW_SIGMAS:g}")
    table.add("DAC step", step, "mV", "model bench dac_step_mv")
    table.add("Residual after trim, step / 2", step / 2, "mV",
              f"budget, limit {RESIDUAL_MAX_MV:g} mV, specification")
    if residual is None:
        table.add("Residual after trim, simulated", "not run", "mV",
                  f"no frontend offset_residual at {corner}")
    else:
        table.add("Residual after trim, simulated worst", residual, "mV",
                  "frontend bench offset_residual, 10 samples")
    return table


def sensitivity_budget(corner, figures, taps):
    table = Table(f"Sensitivity budget at {corner}")
    noise = figures["noise_mv_rms"]
    offset = figures["offset_assumed_mv"]
    dead_band = figures["ff_deadband_uv"] * 1e-3
    needed = 2 * Q_TARGET * noise + 2 * offset + 2 * dead_band
    _, main, isi = pad_eye(taps, 1.0)
    table.add("Input noise, pad-referred", noise, "mV rms", "model bench noise_mv_rms (.noise)")
    table.add(f"Noise x 2Q, Q = {Q_TARGET:.3f} at {BER_TARGET:g}", 2 * Q_TARGET * noise, "mVppd",
              "budget")
    table.add("Offset residual x 2", 2 * offset, "mVppd", "model bench offset_assumed_mv")
    table.add("Flip-flop dead band x 2, input-referred", 2 * dead_band, "mVppd",
              "model bench ff_deadband_uv")
    table.add("Eye needed at the pad", needed, "mVppd", "budget")
    table.add("Source swing, main cursor alone", needed / (2 * main), "mVppd", "budget")
    table.add("Source swing, worst-pattern ISI", needed / (2 * (main - isi)), "mVppd", "budget")
    table.add("Sensitivity, model estimate", figures["sensitivity_mvppd"], "mVppd",
              f"model bench sensitivity_mvppd (stretch {SENSITIVITY_MVPPD:g} mVppd)")
    table.add("Horizontal margin, model estimate", figures["h_margin_ui"], "UI",
              f"model bench h_margin_ui, rj {figures['rj_ps_rms']:g} ps rms assumed "
              f"(stretch {H_MARGIN_UI:g} UI)")
    table.add("Chain gain, sum of stage fits", chain_gain_db(figures), "dB", "model bench stage gains")
    table.add("Chain gain, simulated pad to la3", figures["chain_gain_db"], "dB",
              "model bench chain_gain_db (ac)")
    return table


def budget(corners, channel_text, taps_path=model.TAPS_FILE, model_run=MODEL_RUN,
           frontend_run=FRONTEND_RUN, lane_runs=LANE_RUNS):
    """The budget text for corners; tt is needed, others are taken where the model ran."""
    channel = parse_channel_fit(channel_text, "channel fit output")
    try:
        taps = model.read_taps(taps_path)
    except model.ModelError as error:
        raise BudgetError(str(error)) from None
    found = [corner for corner in corners
             if corner == "tt" or (Path(model_run) / corner / "command.log").is_file()]
    lanes = {corner: lane_figures(corner, lane_runs) for corner in found}
    parts = [loss_budget(channel, taps, lanes).text()]
    for corner in found:
        figures = model_figures(corner, model_run)
        sigma, residual = frontend_offsets(corner, frontend_run, required=corner == "tt")
        if sigma is not None:
            parts.append(offset_budget(corner, figures, sigma, residual).text())
        parts.append(sensitivity_budget(corner, figures, taps).text())
    return "\n\n".join(parts) + "\n"


def corner_list(text):
    corners = [corner.strip() for corner in text.split(",")]
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        raise argparse.ArgumentTypeError(f"unknown corner {', '.join(map(repr, unknown))}; "
                                         f"the corners are {', '.join(CORNERS)}")
    return corners


def main(argv=None):
    parser = Parser(description=__doc__)
    parser.add_argument("--channel", default=str(CHANNEL_FIT),
                        help="what channel/fit.py printed")
    parser.add_argument("--corners", type=corner_list, default=list(CORNERS))
    arguments = parser.parse_args(argv)
    try:
        text = read_file(arguments.channel, "channel fit output",
                         "run 'build/venv/bin/python channel/fit.py' into it")
        print(budget(arguments.corners, text), end="")
    except (BudgetError, OSError, csv.Error, ValueError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
