#!/usr/bin/env python3
"""Model bench: block runs at the corner, the real-number lane model, and the trim logic on it."""

import functools
import math
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares
from scipy.special import erfc

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import spice_run  # noqa: E402
import sweep_path  # noqa: E402
from scripts import measure, prbs  # noqa: E402
from spice_run import BenchError  # noqa: E402

UI = prbs.UNIT_INTERVAL
STEPS_PER_UI = 16
STEP = UI / STEPS_PER_UI
TAPS_FILE = ROOT / "channel" / "pulse_taps.txt"
MODEL = ROOT / "model"
MODEL_FILES = ["tyrvik_model_pkg.sv", "channel.sv", "rx_term.sv", "preamp.sv", "la_stage.sv",
               "ff_retime.sv", "demux.sv", "cml2cmos.sv", "lane_model.sv", "lane_model_tb.sv"]

# The lane bench's own source and eye window, so the two eyes compare like for like
SEED = 0x7F
SOURCE_VPPD = 40e-3
PATTERN_START = 0.2e-9
EYE_AFTER = PATTERN_START + 2e-9
LANE_STOP = 12e-9
MODEL_BITS = 16 * 127

# Stage fits: poles up to 50 GHz hold the pulse of a 16 Gb/s bit
FIT_STOP = 50e9

# Statistical eye
BER_TARGET = 1e-12
PULSE_VPPD = 0.2e-3
PHASES_PER_UI = 256
# The bench's clock is a clean sine, so random jitter is an assumption for the
# host clock and clk_buf together, not a simulated figure.
RJ_ASSUMED = 0.3e-12

# Trim cases: the specified reach each way, and beyond each end of the DAC.
# A trim that stops on an error is not done within the harness's run, so it
# counts as the whole run (6000 bus cycles of 20 ns).
SPECIFIED_REACH_MV = 25.0
BEYOND_RANGE_MV = 5.0
HARNESS_RUN_US = 120.0
COUPLING_CAP = 100e-9
SOURCE_OHM = 50.0

# Flip-flop data steps per side: full swing, then 40, 30 and 20 mVppd
FLIP_FLOP_LEVELS = (0.125, 0.01, 0.0075, 0.005)
# 25 mVppd, a level the fit does not use, for the model's agreement at the flip-flop
FLIP_FLOP_CHECK_LEVEL = 0.00625
FLIP_FLOP_DECK = ROOT / "benches" / "ff_retime.spice"
STEP_BENCH = "ff_retime_step_tb.sv"


class ModelError(BenchError):
    pass


def model_errors(function):
    """Turn any failure of a function the lane bench calls into a ModelError."""
    @functools.wraps(function)
    def wrapper(*arguments, **keywords):
        try:
            return function(*arguments, **keywords)
        except ModelError:
            raise
        except Exception as error:
            raise ModelError(f"{function.__name__}: {type(error).__name__}: {error}") from error
    return wrapper


# Block run decks

def prelude(setting, title):
    return "\n".join(spice_run.prelude(setting, title, [ROOT / "spice/front_end.spice"]) + [""])


def figures(text, names):
    """Values printed as 'name = number' in a log, every name required."""
    return spice_run.printed(text, names, "the log", ModelError)


def column(data, name):
    if name not in data:
        raise ModelError(f"no vector {name} among {list(data)}")
    return data[name]


# Block runs

# The front end is spice/front_end.spice, placed first in every deck, so that
# a mismatch seed draws the same part here as in the lane bench's decks.
FRONT_END = """
xfe {pad_p} {pad_n} mute d0 d1 d2 d3 d4 d5 la3_p la3_n vbn vcc 0 front_end

* ff_retime data pair, estimated
cff_p la3_p 0 30f
cff_n la3_n 0 30f

* vbn across the die, estimated
cw_vbn vbn 0 200f
"""

DIFFERENTIAL = "v(xfe.pre_p,xfe.pre_n) v(xfe.la1_p,xfe.la1_n) v(xfe.la2_p,xfe.la2_n) v(la3_p,la3_n)"
STAGE_NODES = ["v(xfe.pre_p,xfe.pre_n)", "v(xfe.la1_p,xfe.la1_n)", "v(xfe.la2_p,xfe.la2_n)",
               "v(la3_p,la3_n)"]

# DC sweeps at the pad: +/-160 mV in 2 mV steps, and around the residual in 0.1 mV steps
DC_SPAN = (0.16, 0.002)
RESIDUAL_SPAN = (0.01, 0.0001)


def front_end(pad_p, pad_n):
    return FRONT_END.replace("{pad_p}", pad_p).replace("{pad_n}", pad_n)


def code_sources(code, vdd_lv):
    return "\n".join(f"vd{bit} d{bit} 0 {vdd_lv if code >> bit & 1 else 0:g}" for bit in range(6))


# Halves of each code's DC sweep, from zero input outward
DC_HALVES = (("up", 1), ("down", -1))


def dc_names(codes):
    return [f"dc{code}_{half}" for code in codes for half, _ in DC_HALVES]


def dc_path(codes, span):
    """The analyses of dc_deck, one for each half of each code's sweep, with rows (file, code, source).

    Each half runs from zero input outward, because an operating point at the
    far end of the sweep, with a mismatched part, ran the HBTs' thermal nodes
    to NaN (ss_cold, seed 1).
    """
    width, step = span
    stop, step = float(f"{2 * width:.6g}"), float(f"{2 * step:.6g}")
    count = math.floor(stop / step + 1e-9)
    path = sweep_path.SweepPath(moved=["sweep"], held=["code"])
    for code in codes:
        if not 0 <= code <= 63:
            raise ModelError(f"code {code} is outside 0 to 63")
        for half, sign in DC_HALVES:
            name = f"dc{code}_{half}"
            path.start(row=(name, code, 0.0), code=code, sweep=0.0)
            path.measure(name, code, [round(sign * number * step, 12) for number in range(1, count + 1)])
    return path


def dc_deck(setting, codes=(0, 63, 32), span=DC_SPAN, control=()):
    """Front end at DC from a quiet input, swept at each code; span is (half width, step) at the pad.

    The source sees the 100 ohm termination, so it swings twice the pad's
    voltage. Each half of a code's sweep is an analysis of dc_path that writes
    NAME_path.dat, and control goes at the end of the control block.
    """
    path = dc_path(codes, span)
    lines = spice_run.prelude(setting, "Model block run, front end at DC", [ROOT / "spice/front_end.spice"])
    circuit = f"""
{front_end("inp", "inn")}
bvcc vcc 0 v = {{vdd}} * v(rail)

* quiet host: a floating differential source behind 50 ohm per side
bid sp sn v = v(rail) * v(sweep)
rsp sp inp 50
rsn sn inn 50
vmute mute 0 0

* offset code as 1.2 V logic, at rail times its level
{sweep_path.code_bits()}

* ramp aid on the nodes that float at low rail, zero from 80% of the rail on
{sweep_path.ramp_aid("xfe")}
"""
    body = sweep_path.hbts_off("\n".join(lines[2:]) + circuit, setting["SIGNOFF_DIR"])
    for number, name in enumerate(dc_names(codes)):
        body += path.analysis(number, f"{name}_path", ["v(inp,inn)"] + STAGE_NODES)
    return "\n".join(lines + [circuit, "* path", *path.sources(), ".option warn=1", ".control",
                              "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *body, *control,
                              ".endc", ".end", ""])


def dc_files(folder, codes=(0, 63, 32), span=DC_SPAN):
    """Write dcCODE_up.dat and dcCODE_down.dat from dc_deck's analyses at codes and span, checked against its path.

    Each is in the form of a wrdata file of a DC sweep from zero input
    outward, with the source as its scale.
    """
    names = dc_names(codes)
    halves = {name: [] for name in names}
    path = dc_path(codes, span)
    for (name, _, source), values in sweep_path.measured_rows(folder, path, [f"{name}_path" for name in names]):
        halves[name].append([source] + [values[node] for node in ["v(inp,inn)"] + STAGE_NODES])
    for name, rows in halves.items():
        lines = [" ".join(["v-sweep", "v(inp,inn)"] + STAGE_NODES)]
        lines += [" ".join(f"{value:.12e}" for value in row) for row in rows]
        (Path(folder) / f"{name}.dat").write_text("\n".join(lines) + "\n")


def dc_run(setting, folder, what, codes=(0, 63, 32), span=DC_SPAN, control=()):
    """Run dc_deck in folder and write the halves of each code's sweep; returns the run."""
    done = spice_run.run(folder, "dc", dc_deck(setting, codes, span, control), what)
    dc_files(folder, codes, span)
    return done


def read_dc(folder, code):
    """The two halves of dc_run's sweep at a code, as one sweep in rising input."""
    up = measure.read_wrdata(Path(folder) / f"dc{code}_up.dat")
    down = measure.read_wrdata(Path(folder) / f"dc{code}_down.dat", falling=True)
    if list(up) != list(down):
        raise ModelError(f"the halves of the sweep at code {code} hold other vectors")
    return {name: np.concatenate([down[name][:0:-1], up[name]]) for name in up}


def driven_input(suffix="", termination=False):
    lines = f"""
rsp{suffix} sp{suffix} scp{suffix} 50
rsn{suffix} sn{suffix} scn{suffix} 50
csp{suffix} scp{suffix} padp{suffix} 100n
csn{suffix} scn{suffix} padn{suffix} 100n
"""
    if termination:
        lines += f"xrx{suffix} padp{suffix} padn{suffix} ctap{suffix} vcc 0 rx_term\n"
    return lines


def ac_deck(setting, code=32):
    """Small-signal chain from the pad at the given code, and a muted copy for the switch."""
    vdd_lv = float(setting["SIGNOFF_VDD_LV"])
    return prelude(setting, "Model block run, front end ac") + f"""
{spice_run.OPERATING_POINT_TOLERANCE}
{front_end("padp", "padn")}
vcc vcc 0 {{vdd}}
vmute mute 0 0
vmuteh muteh 0 {{vdd_lv}}
{code_sources(code, vdd_lv)}

* live chain behind the bench driver's 50 ohm and coupling capacitors
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
{driven_input()}
* muted copy, its input sensed for the switch current; la_stage1 input estimated
vspm spm 0 dc 0 ac 0.5
vsnm snm 0 dc 0 ac -0.5
{driven_input("m", termination=True)}
vsensep padpm inpm 0
vsensen padnm innm 0
xprem inpm innm ctapm muteh prem_p prem_n vbn vcc 0 preamp
cprem_p prem_p 0 30f
cprem_n prem_n 0 30f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 100meg 200g
let sense = (i(vsensep) - i(vsensen)) / 2
wrdata ac.dat v(padp,padn) {DIFFERENTIAL} v(inpm,innm) sense
.endc
.end
"""


def noise_deck(setting, code=32):
    """Output noise of the chain at la3 with the driver's resistors, Sparse solver."""
    vdd_lv = float(setting["SIGNOFF_VDD_LV"])
    return prelude(setting, "Model block run, front end noise") + f"""
* KLU gives wrong .noise results, so this deck uses the Sparse solver
.options sparse
{spice_run.OPERATING_POINT_TOLERANCE}
{front_end("padp", "padn")}
vcc vcc 0 {{vdd}}
vmute mute 0 0
{code_sources(code, vdd_lv)}
vsp sp 0 dc 0 ac 1
vsn sn 0 dc 0
{driven_input()}
.control
set num_threads=1
noise v(la3_p,la3_n) vsp dec 20 1meg 100g
setplot noise2
let noise_out_v = onoise_total
echo "noise_out_v = $&noise_out_v"
.endc
.end
"""


def flip_flop_control():
    """Control block for the circuit of benches/ff_retime.spice: clock edge, decisions, aperture.

    Prints ck_edge_ps, decide0_ps to decide5_ps (FLIP_FLOP_LEVELS, the falling
    30 mVppd step and FLIP_FLOP_CHECK_LEVEL) and aperture_ps.
    """
    decisions = []
    # the falling step tells an offset from a dead band
    levels = FLIP_FLOP_LEVELS + (-FLIP_FLOP_LEVELS[2], FLIP_FLOP_CHECK_LEVEL)
    for index, level in enumerate(levels):
        decisions.append(f"""alterparam amp = {level}
alterparam tedge = $tcentre
reset
tran 0.25p 0.8n 0 0.5p
let qd = v(qp) - v(qn)
meas tran t_q{index} when qd=0 cross=1 from=$tck
let decide{index} = (t_q{index} - $tck) * 1e12
echo "decide{index}_ps = $&decide{index}"
""")
    text = f""".control
set num_threads=1
save dp dn ckfp ckfn qp qn

* sampling edge, the tenth rising ckf crossing, and its 20-80% time
alterparam tedge = 2n
reset
tran 0.25p 0.7n 0 0.5p
let ckf = v(ckfp) - v(ckfn)
meas tran t_ck when ckf=0 rise=10
meas tran ck_top max ckf from=0.45n to=0.7n
meas tran ck_bottom min ckf from=0.45n to=0.7n
let low = ck_bottom + 0.2 * (ck_top - ck_bottom)
let high = ck_bottom + 0.8 * (ck_top - ck_bottom)
let edge_from = t_ck - 25p
meas tran t_low when ckf=$&low rise=1 from=$&edge_from
meas tran t_high when ckf=$&high rise=1 from=$&edge_from
let window = (t_high - t_low) * 1e12
echo "ck_edge_ps = $&window"
set tck = $&t_ck
let t_centre = t_ck - 31.25p - 7.5p
set tcentre = $&t_centre

* decisions with the data crossing half a UI ahead of the sampling edge
{chr(10).join(decisions)}
* aperture, bisection on the data edge at full swing
alterparam amp = 0.125
let early_v = $tck - 31.25p
let late_v = $tck + 31.25p
set early = $&early_v
set late = $&late_v
let t_look_v = $tck + 50p
set t_look = $&t_look_v
repeat 6
  let mid = ($early + $late) / 2
  set tmid = $&mid
  alterparam tedge = $tmid
  reset
  tran 0.25p 0.75n 0 0.5p
  let qd = v(qp) - v(qn)
  meas tran q_look find qd at=$t_look
  if q_look > 0
    set early = $tmid
  else
    set late = $tmid
  end
end
let aperture = (($early + $late) / 2 + 7.5p - $tck) * 1e12
echo "aperture_ps = $&aperture"
.endc
"""
    return spice_run.transient_solver(text.splitlines(), spice_run.FACTOR_SOLVER)


def demux_deck(setting):
    """The 2 GHz demux latch into a converter: latch delay and converter delay."""
    half = float(setting["SIGNOFF_VDD_LV"]) / 2
    text = prelude(setting, "Model block run, demux latch and converter") + """
vcc vcc 0 {vdd}
vdd vdd 0 {vdd_lv}
xbias vbn vbp vcc 0 bias_gen
cw_vbn vbn 0 200f

* 2 GHz clock at EF level from its clk_ef, behind 50 ohm
vckp ckp_src 0 sin({vdd-0.95} 0.125 2g 0 0 0)
vckn ckn_src 0 sin({vdd-0.95} 0.125 2g 0 0 180)
rckp ckp_src ckp 50
rckn ckn_src ckn 50

* data from a level-two latch, collector level, behind its 150 ohm load
vdp dsp 0 pwl(0 {vdd-0.3} 0.8n {vdd-0.3} 0.815n {vdd})
vdn dsn 0 pwl(0 {vdd} 0.8n {vdd} 0.815n {vdd-0.3})
rdp dsp dp 150
rdn dsn dn 150
xtb vbn vbt vcc 0 tail_bias
xlatch dp dn ckp ckn qp qn vbt vcc 0 cml_latch
xconv qp qn out vbn vcc vdd 0 cml2cmos
* deser8 data input, estimated
cout out 0 5f

.control
set num_threads=1
save dp dn qp qn ckp ckn out
tran 1p 1.6n 0 2p
let dd = v(dp) - v(dn)
let qd = v(qp) - v(qn)
let ck = v(ckp) - v(ckn)
meas tran t_d when dd=0 cross=1
meas tran t_q when qd=0 cross=1 from=0.8n
meas tran t_out when v(out)=HALF cross=1 from=0.8n
meas tran t_ck when ck=0 cross=LAST from=0.8n to=$&t_q
let start = t_d
if t_ck > t_d
  let start = t_ck
end
let latch = (t_q - start) * 1e12
let converter = (t_out - t_q) * 1e12
echo "latch_delay_ps = $&latch"
echo "converter_delay_ps = $&converter"
.endc
.end
""".replace("HALF", f"{half:g}")
    return "\n".join(spice_run.transient_solver(text.splitlines())) + "\n"


def demux_drive(setting):
    """demux_deck's clock and data sources at time zero, by name."""
    vdd = float(setting["SIGNOFF_VDD"])
    return {"vckp": vdd - 0.95, "vckn": vdd - 0.95, "vdp": vdd - 0.3, "vdn": vdd}


def crossing_zero(x, y):
    """Input where y crosses zero, by linear interpolation; exactly one crossing expected."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    index = np.flatnonzero(np.sign(y[:-1]) != np.sign(y[1:]))
    if index.size != 1:
        raise ModelError(f"expected one zero crossing of the output, found {index.size}")
    k = index[0]
    return float(x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


def fit_swing(x, y, gain):
    """Swing S and offset x0 of y = S tanh(gain (x - x0) / S) over a DC sweep."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if gain <= 0 or x.size < 8:
        raise ModelError("swing fit needs a positive gain and a sweep of at least 8 points")
    top = float(np.max(np.abs(y)))

    def residual(parameters):
        swing, offset = parameters
        return swing * np.tanh(gain * (x - offset) / swing) - y

    # A stage that stays linear over the sweep is held to ten times its largest output.
    start = [max(top, 1e-6) * 1.2, 0.0]
    result = least_squares(residual, start, bounds=([top * 0.5, -0.1], [top * 10, 0.1]))
    if not result.success:
        raise ModelError("swing fit did not converge")
    return float(result.x[0]), float(result.x[1])


def fit_poles(frequency, response, stop=FIT_STOP):
    """Gain and two real poles fitted to |H(f)| up to stop, each pole at most 1 THz.

    The gain is fitted with the poles, so a stage with mild peaking gets its
    gain over the band rather than at DC. The band ends at stop or where the
    response falls below a tenth of its low-frequency value.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response))
    if frequency.size < 10 or np.any(frequency <= 0) or not np.all(np.isfinite(magnitude)):
        raise ModelError("pole fit needs at least 10 finite points at positive frequencies")
    band = (magnitude >= magnitude[0] / 10) & (frequency <= stop)
    if band.sum() < 6:
        raise ModelError("too few points in the band for a pole fit")
    f = frequency[band]
    target = np.log(magnitude[band])

    def residual(parameters):
        gain, first, second = parameters
        return gain - 0.5 * (np.log1p((f / np.exp(first)) ** 2)
                             + np.log1p((f / np.exp(second)) ** 2)) - target

    lower = [target.min() - 1, math.log(1e8), math.log(1e8)]
    upper = [target.max() + 1, math.log(1e12), math.log(1e12)]
    corner_value = magnitude[0] / math.sqrt(2)
    guess = np.interp(-corner_value, -magnitude, frequency) if magnitude.min() < corner_value \
        else frequency[-1]
    start = np.clip([target[0], math.log(guess), math.log(2e11)],
                    np.array(lower) + 1e-6, np.array(upper) - 1e-6)
    result = least_squares(residual, start, bounds=(lower, upper))
    if not result.success:
        raise ModelError("pole fit did not converge")
    first, second = sorted(np.exp(result.x[1:]))
    return (float(np.exp(result.x[0])), float(first), float(second),
            float(np.max(np.abs(result.fun))))


def bandwidth(frequency, response):
    """First -3 dB point of |H| against its low-frequency value, log-interpolated."""
    magnitude = np.abs(np.asarray(response))
    corner_value = magnitude[0] / math.sqrt(2)
    below = np.flatnonzero(magnitude < corner_value)
    if below.size == 0:
        raise ModelError("the response never falls 3 dB inside the sweep")
    k = below[0]
    fraction = (magnitude[k - 1] - corner_value) / (magnitude[k - 1] - magnitude[k])
    return float(frequency[k - 1] * (frequency[k] / frequency[k - 1]) ** fraction)


def fit_regeneration(clk_q, levels, times, full_swing=0.25):
    """Time constant, dead band and knee of the flip-flop's decision time.

    Small inputs follow t = t1 + tau ln((v1 - h) / (v - h)), fitted exactly to
    three levels v1 > v2 > v3 (differential steps in V) and their decision
    times. Above the knee the flip-flop decides in clk_q, the time it takes at
    full swing. Where the small levels resolve no later than a plain logarithm
    predicts, the dead band h is zero and tau comes from a least-squares fit.
    Returns (tau, h, knee).
    """
    levels = np.asarray(levels, dtype=float)
    times = np.asarray(times, dtype=float)
    if levels.shape != (3,) or times.shape != (3,) or not np.all(np.isfinite(times)):
        raise ModelError("the regeneration fit needs three levels and three finite times")
    if not levels[0] > levels[1] > levels[2] > 0:
        raise ModelError("levels must fall")
    if not np.all(times > clk_q):
        raise ModelError(f"a small input decided faster than full swing: {clk_q}, {times}")

    # Where the three times do not rise in turn, regeneration is not what sets
    # them (ff_cold decides every level within about 1 ps of full swing), so a
    # plain logarithm is fitted through all four points.
    if not times[0] < times[1] < times[2]:
        logs = np.log(levels[0] / levels)
        slope, intercept = np.polyfit(np.concatenate([[math.log(levels[0] / full_swing)], logs]),
                                      np.concatenate([[clk_q], times]), 1)
        if slope <= 0:
            raise ModelError(f"decision time does not grow as the input falls: {clk_q}, {times}")
        knee = levels[0] * math.exp((intercept - clk_q) / slope)
        return float(slope), 0.0, float(knee)
    ratio = (times[2] - times[1]) / (times[1] - times[0])

    def shape(band):
        return (math.log((levels[1] - band) / (levels[2] - band))
                / math.log((levels[0] - band) / (levels[1] - band)))

    if shape(0.0) >= ratio:
        band = 0.0
        tau, _ = np.polyfit(np.log(levels[0] / levels), times, 1)
    else:
        top = levels[2] * (1 - 1e-9)
        band = brentq(lambda value: shape(value) - ratio, 0.0, top, xtol=levels[2] * 1e-9)
        tau = (times[1] - times[0]) / math.log((levels[0] - band) / (levels[1] - band))
    knee = band + (levels[0] - band) * math.exp((times[0] - clk_q) / tau)
    return float(tau), float(band), float(knee)


@model_errors
def block_runs(setting, folder):
    """Block runs at this corner in folder; returns the model's parameters."""
    params = front_end_runs(setting, folder)
    params.update(flip_flop_runs(setting, folder))
    return params


@model_errors
def front_end_runs(setting, folder):
    """Front end, demux latch and converter at this corner; the model's parameters but the flip-flop's."""
    spice_run.check_setting(setting)
    folder = Path(folder) / "blocks"
    folder.mkdir(parents=True, exist_ok=True)
    params = {"corner": setting["SIGNOFF_CORNER"]}

    # DC: offset, DAC step and each stage's swing
    dc_run(setting, folder, "the front end's DC block run")
    zeros = {}
    for code in (0, 63, 32):
        data = read_dc(folder, code)
        zeros[code] = crossing_zero(column(data, "v(inp,inn)"), column(data, "v(la3_p,la3_n)"))
    params["offset_mv"] = zeros[32] * 1e3
    params["trim_up_mv"] = (zeros[0] - zeros[32]) * 1e3
    params["trim_down_mv"] = (zeros[32] - zeros[63]) * 1e3
    params["dac_step_mv"] = (zeros[0] - zeros[63]) / 63 * 1e3
    if params["dac_step_mv"] <= 0:
        raise ModelError(f"the DAC's correction falls with the code ({params['dac_step_mv']:.3f} mV)")
    sweep = read_dc(folder, 32)

    # The small-signal runs take the code nearest to nulling the offset: a part
    # with several mV of offset leaves la3 compressed at code 32, and its fit
    # would describe no trimmed lane.
    params["small_signal_code"] = int(np.clip(round(32 + params["offset_mv"] / params["dac_step_mv"]),
                                              0, 63))

    # ac: gain and poles of each stage, each loaded by the next
    what = "the front end's ac block run"
    deck, _ = spice_run.seeded(setting, folder, "ac", ac_deck(setting, params["small_signal_code"]), what)
    spice_run.run(folder, "ac", deck, what)
    data = measure.read_wrdata(folder / "ac.dat")
    frequency = np.real(column(data, "frequency"))
    nodes = ["v(padp,padn)"] + STAGE_NODES
    stages = ["preamp", "la1", "la2", "la3"]
    dc_nodes = ["v(inp,inn)"] + nodes[1:]
    for index, stage in enumerate(stages):
        response = column(data, nodes[index + 1]) / column(data, nodes[index])
        gain, first, second, error = fit_poles(frequency, response)
        swing, _ = fit_swing(column(sweep, dc_nodes[index]), column(sweep, dc_nodes[index + 1]),
                             gain)
        params[f"{stage}_gain"] = gain
        params[f"{stage}_gain_dc"] = float(abs(response[0]))
        params[f"{stage}_pole1_ghz"] = first / 1e9
        params[f"{stage}_pole2_ghz"] = second / 1e9
        params[f"{stage}_fit_error_db"] = error * 20 / math.log(10)
        params[f"{stage}_bw_ghz"] = bandwidth(frequency, response) / 1e9
        params[f"{stage}_swing_mv"] = swing * 1e3
    chain = column(data, nodes[-1]) / column(data, nodes[0])
    params["chain_gain_db"] = 20 * math.log10(abs(chain[0]))
    params["chain_bw_ghz"] = bandwidth(frequency, chain) / 1e9
    leak = np.abs(column(data, "v(inpm,innm)") / column(data, "v(padp,padn)"))
    switch = np.abs(column(data, "v(inpm,innm)") / column(data, "sense"))
    params["mute_leak"] = float(leak[0])
    params["switch_ohm"] = float(switch[0])
    # muted, the two coupling capacitors in series see both 50 ohm sources and the switch
    params["mute_tau_us"] = (2 * SOURCE_OHM + params["switch_ohm"]) * COUPLING_CAP / 2 * 1e6

    # noise at la3, referred to the pad by the chain's gain
    what = "the front end's noise block run"
    deck, _ = spice_run.seeded(setting, folder, "noise", noise_deck(setting, params["small_signal_code"]), what)
    log = spice_run.run(folder, "noise", deck, what).body
    if "KLU" in log:
        raise ModelError("the noise run used KLU, whose .noise results are wrong")
    noise_out = figures(log, ["noise_out_v"])["noise_out_v"]
    params["noise_out_mv_rms"] = noise_out * 1e3
    params["noise_mv_rms"] = noise_out / abs(chain[0]) * 1e3

    # demux latch and converter delays
    what = "the demux latch and converter block run"
    deck, _ = spice_run.seeded(setting, folder, "demux", demux_deck(setting), what, demux_drive(setting))
    log = spice_run.run(folder, "demux", deck, what).body
    found = figures(log, ["latch_delay_ps", "converter_delay_ps"])
    params["demux_latch_ps"] = found["latch_delay_ps"]
    params["converter_delay_ps"] = found["converter_delay_ps"]
    return params


@model_errors
def flip_flop_runs(setting, folder):
    """The retiming flip-flop's parameters, measured in the circuit of its own bench.

    The circuit of benches/ff_retime.spice (clock through ck_term and clk_buf,
    the first demux level as load) runs from its held operating point under
    flip_flop_control. Decision time against level gives the regeneration fit.
    """
    spice_run.check_setting(setting)
    folder = Path(folder) / "blocks" / "flip_flop"
    started, children = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
    body, _ = spice_run.held_deck_run(setting, FLIP_FLOP_DECK, "flip-flop characterisation",
                                      control=flip_flop_control(), folder=folder)
    finished = resource.getrusage(resource.RUSAGE_CHILDREN)
    found = flip_flop_figures(body)
    levels = 2 * np.array(FLIP_FLOP_LEVELS)
    times = np.array([found[f"decide{index}_ps"] for index in range(4)]) * 1e-12
    tau, band, knee = fit_regeneration(times[0], levels[1:], times[1:], levels[0])
    return {"ff_clk_q_ps": float(times[0]) * 1e12,
            "ff_tau_ps": tau * 1e12,
            "ff_dead_band_mv": band * 1e3,
            "ff_knee_mv": knee * 1e3,
            "ff_decide_40mv_ps": found["decide1_ps"],
            "ff_decide_30mv_ps": found["decide2_ps"],
            "ff_decide_20mv_ps": found["decide3_ps"],
            "ff_decide_30mv_fall_ps": found["decide4_ps"],
            "ff_decide_25mv_ps": found["decide5_ps"],
            "ff_aperture_ps": found["aperture_ps"],
            "ff_window_ps": found["ck_edge_ps"],
            "ff_run_cpu_s": (finished.ru_utime + finished.ru_stime
                             - children.ru_utime - children.ru_stime),
            "ff_run_wall_s": time.monotonic() - started}


def flip_flop_figures(text):
    """The figures flip_flop_control prints, every one required and finite."""
    return figures(text, ["ck_edge_ps"] + [f"decide{index}_ps" for index in range(6)]
                   + ["aperture_ps"])


def decision_error_pct(model_ps, transistor_ps):
    """Model decision time against the transistors', in percent of the transistors'."""
    if not (math.isfinite(model_ps) and math.isfinite(transistor_ps)) or transistor_ps <= 0:
        raise ModelError(f"no agreement between decision times {model_ps} and {transistor_ps} ps")
    return 100 * abs(model_ps - transistor_ps) / transistor_ps


def model_step_decision(params, level, folder):
    """Decision time in ps of the model's ff_retime for a step of level V per side.

    model/ff_retime_step_tb.sv holds the differential input at minus twice the
    level, steps it to twice the level, and prints the decision of the first bit
    after the step, as the model's flip-flop reports it in the lane.
    """
    needed = ["ff_clk_q_ps", "ff_tau_ps", "ff_knee_mv", "ff_dead_band_mv", "ff_aperture_ps",
              "ff_window_ps"]
    missing = [name for name in needed if name not in params]
    if missing:
        raise ModelError("flip-flop parameters missing: " + ", ".join(missing))
    folder = Path(folder) / "model_step"
    folder.mkdir(parents=True, exist_ok=True)
    values = {"LEVEL_V": 2 * level, "APERTURE_S": params["ff_aperture_ps"] * 1e-12,
              "WINDOW_S": params["ff_window_ps"] * 1e-12,
              "CLK_Q_S": params["ff_clk_q_ps"] * 1e-12, "TAU_S": params["ff_tau_ps"] * 1e-12,
              "KNEE_V": params["ff_knee_mv"] * 1e-3,
              "DEAD_BAND_V": params["ff_dead_band_mv"] * 1e-3}
    (folder / "step_params.svh").write_text(
        "".join(f"localparam real {key} = {value:.9e};\n" for key, value in values.items()))
    sources = [MODEL / name for name in ("tyrvik_model_pkg.sv", "ff_retime.sv", STEP_BENCH)]
    return step_decision(icarus(folder, sources, "ff_retime_step_tb", "the flip-flop step"))


def step_decision(text):
    """Decision time in ps from the step bench's output, which must show q rising."""
    found = figures(text, ["q_before", "q_after", "decide_ps"])
    if found["q_before"] != 0 or found["q_after"] != 1:
        raise ModelError(f"the model's flip-flop did not follow the step: q went from "
                         f"{found['q_before']:g} to {found['q_after']:g}")
    return found["decide_ps"]


# The model in Icarus

def read_taps(path=TAPS_FILE):
    """Step, unit interval and taps of the channel's pulse file; anything else raises."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no channel taps at {path}")
    lines = [line.strip() for line in path.read_text().splitlines()]
    header, taps = {}, []
    for number, line in enumerate(lines, start=1):
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        try:
            if len(header) < 3:
                if len(fields) != 2 or fields[0] not in ("step_s", "ui_s", "taps"):
                    raise ValueError
                header[fields[0]] = float(fields[1])
            else:
                if len(fields) != 1:
                    raise ValueError
                taps.append(float(fields[0]))
        except ValueError:
            raise ModelError(f"{path}:{number}: unreadable line {line!r}") from None
    if len(header) < 3 or len(taps) != int(header["taps"]):
        raise ModelError(f"{path}: expected {header.get('taps')} taps, found {len(taps)}")
    taps = np.array(taps)
    if not np.all(np.isfinite(taps)):
        raise ModelError(f"{path}: taps hold NaN or infinite values")
    if abs(header["step_s"] / STEP - 1) > 1e-6 or abs(header["ui_s"] / UI - 1) > 1e-6:
        raise ModelError(f"{path}: step {header['step_s']} s and UI {header['ui_s']} s "
                         f"differ from the model's {STEP} s and {UI} s")
    return taps


def nrz_waveform(bits, vppd, taps, steps_per_ui=STEPS_PER_UI):
    """Superposition of +/- vppd bits on a pulse response, one value a step."""
    if len(bits) == 0 or any(bit not in (0, 1) for bit in bits):
        raise ModelError("bits must be a non-empty list of 0 and 1")
    taps = np.asarray(taps, dtype=float)
    signs = 2 * np.asarray(bits) - 1
    impulses = np.zeros(len(bits) * steps_per_ui)
    impulses[::steps_per_ui] = signs * vppd
    return np.convolve(impulses, taps)[:impulses.size + taps.size - steps_per_ui]


def model_parameters(params, amplitude, clock_phase=UI / 2, offset_mv=0.0):
    """SystemVerilog localparams of one model run."""
    needed = ["preamp_gain", "la1_gain", "la2_gain", "la3_gain", "mute_leak", "ff_clk_q_ps",
              "ff_tau_ps", "ff_knee_mv", "ff_dead_band_mv", "ff_aperture_ps", "ff_window_ps",
              "demux_latch_ps", "converter_delay_ps"]
    missing = [name for name in needed if name not in params]
    if missing:
        raise ModelError("block parameters missing: " + ", ".join(missing))
    values = {"AMPLITUDE_V": amplitude, "CORRECTION_V": 0.0, "OFFSET_V": offset_mv * 1e-3,
              "MUTE_LEAK": params["mute_leak"], "CLOCK_PHASE_S": clock_phase,
              "APERTURE_S": params["ff_aperture_ps"] * 1e-12,
              "WINDOW_S": params["ff_window_ps"] * 1e-12,
              "CLK_Q_S": params["ff_clk_q_ps"] * 1e-12, "TAU_S": params["ff_tau_ps"] * 1e-12,
              "KNEE_V": params["ff_knee_mv"] * 1e-3,
              "DEAD_BAND_V": params["ff_dead_band_mv"] * 1e-3,
              "LATCH_CLK_Q_S": params["demux_latch_ps"] * 1e-12,
              "CONVERTER_DELAY_S": params["converter_delay_ps"] * 1e-12}
    for stage, name in (("preamp", "PREAMP"), ("la1", "LA1"), ("la2", "LA2"), ("la3", "LA3")):
        values[f"{name}_GAIN"] = params[f"{stage}_gain"]
        values[f"{name}_POLE1_HZ"] = params[f"{stage}_pole1_ghz"] * 1e9
        values[f"{name}_POLE2_HZ"] = params[f"{stage}_pole2_ghz"] * 1e9
        values[f"{name}_SWING_V"] = params[f"{stage}_swing_mv"] * 1e-3
    return values


def run_model(folder, name, values, bits, tail_steps):
    """Compile and run the model testbench once; returns (waveform, decisions, words, late)."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bits.txt").write_text("\n".join(str(bit) for bit in bits) + "\n")
    lines = [f'localparam TAPS_FILE = "{TAPS_FILE}";',
             'localparam BITS_FILE = "bits.txt";',
             'localparam WAVE_FILE = "wave.txt";',
             'localparam DECISION_FILE = "decisions.txt";',
             f"localparam int TAIL_STEPS = {int(tail_steps)};",
             "localparam logic MUTE = 1'b0;"]
    lines += [f"localparam real {key} = {value:.9e};" for key, value in values.items()]
    (folder / "lane_params.svh").write_text("\n".join(lines) + "\n")
    for stale in ("wave.txt", "decisions.txt"):
        (folder / stale).unlink(missing_ok=True)

    icarus(folder, [MODEL / file for file in MODEL_FILES], "lane_model_tb", "the model run")
    return read_model_output(folder)


def icarus(folder, sources, top, what):
    """Compile and run a testbench in folder; any error raises. Returns its output."""
    compile_run = subprocess.run(["iverilog", "-g2012", "-I", ".", "-s", top, "-o", f"{top}.vvp"]
                                 + [str(source) for source in sources], cwd=folder,
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise ModelError(f"iverilog failed in {folder}: {compile_run.stderr.strip()[:400]}")
    result = subprocess.run(["vvp", "-n", f"{top}.vvp"], cwd=folder, capture_output=True,
                            text=True)
    output = result.stdout + result.stderr
    (folder / "vvp.log").write_text(output)
    complaints = [line for line in output.splitlines()
                  if "ERROR" in line.upper() or "FATAL" in line.upper()]
    if result.returncode != 0 or complaints:
        raise ModelError(f"{what} in {folder} failed: "
                         + (complaints[0] if complaints else f"exit {result.returncode}"))
    return output


def read_model_output(folder):
    wave_path, decision_path = folder / "wave.txt", folder / "decisions.txt"
    if not wave_path.is_file() or not decision_path.is_file():
        raise ModelError(f"the model wrote no output in {folder}")
    try:
        wave = np.loadtxt(wave_path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise ModelError(f"{wave_path}: {error}") from None
    if wave.shape[1] != 4 or not np.all(np.isfinite(wave)):
        raise ModelError(f"{wave_path}: expected four finite columns")
    decisions, words, late = [], [], None
    for line in decision_path.read_text().splitlines()[1:]:
        fields = line.split()
        if fields[0] == "word":
            words.append([int(bit) for bit in reversed(fields[2])])
        elif fields[0] == "late":
            late = int(fields[1])
        elif fields[0] == "demux_delay_s":
            continue
        else:
            decisions.append((int(fields[0]), int(fields[1]), float(fields[2])))
    if late is None:
        raise ModelError(f"{decision_path}: the run did not finish")
    return wave, decisions, words, late


def model_time(steps):
    return PATTERN_START + np.asarray(steps, dtype=float) * STEP


def lane_source_bits(count):
    return prbs.prbs7(count, SEED)


def prbs_run(params, folder, name, clock_phase):
    bits = lane_source_bits(MODEL_BITS)
    values = model_parameters(params, SOURCE_VPPD, clock_phase, params.get("offset_mv", 0.0))
    return run_model(folder, name, values, bits, 8 * STEPS_PER_UI)


@model_errors
def preamp_eye_mv(params, folder):
    """The model's eye height at the preamplifier output for the lane's own source.

    The eye is taken about its own mean level, as the lane bench takes the
    transistors', because an offset there is no error: the DAC corrects it
    after the preamplifier.
    """
    wave, _, _, _ = prbs_run(params, folder, "model_eye", UI / 2)
    t = model_time(wave[:, 0])
    keep = (t > EYE_AFTER) & (t < LANE_STOP)
    height, _ = measure.eye_height(t[keep], wave[keep, 2], UI,
                                   threshold=float(np.mean(wave[keep, 2])))
    return height * 1e3


def model_lane(params, folder):
    """PRBS7 through the whole model with the clock at the eye centre of the flip-flop input."""
    wave, _, _, _ = prbs_run(params, folder, "model_phase", UI / 2)
    t = model_time(wave[:, 0])
    keep = t > EYE_AFTER
    eye, phase = measure.eye_height(t[keep], wave[keep, 3], UI)
    instant = (phase - PATTERN_START) % UI
    clock_phase = instant - params["ff_aperture_ps"] * 1e-12
    _, decisions, words, _ = prbs_run(params, folder, "model_lane", clock_phase)
    if len(words) < 16:
        raise ModelError(f"the model gave {len(words)} words")
    streams = [[word[index] for word in words[2:]] for index in range(8)]
    result = measure.align_prbs(streams, prbs.prbs7(127, SEED), period_bits=8)
    # the first bits meet an empty channel, so decision times count once the eye is open
    settled = [decision[2] for decision in decisions if model_time(decision[0]) > EYE_AFTER]
    if not settled:
        raise ModelError("the model made no decision after the channel settled")
    return {"model_eye_ff_mv": eye * 1e3, "model_errors": result.errors,
            "model_bits": result.bits,
            "model_late_decisions": sum(time > UI / 2 for time in settled),
            "model_decide_max_ps": max(settled) * 1e12}


def model_pulse(params, folder):
    """The model's own pulse response at the flip-flop input, per volt of source, in its linear range."""
    values = model_parameters(params, PULSE_VPPD)
    taps = read_taps()
    wave, _, _, _ = run_model(folder, "model_pulse", values, [1], taps.size + 4 * STEPS_PER_UI)
    return wave[:, 3] / PULSE_VPPD, wave[:, 2] / PULSE_VPPD


# Statistical eye

def q_function(x):
    return 0.5 * erfc(np.asarray(x) / math.sqrt(2))


def interpolate(pulse, step, times):
    index = np.arange(pulse.size) * step
    return np.interp(times, index, pulse, left=0.0, right=0.0)


def isi_distribution(cursors, bins=1025):
    """Grid and probabilities of sum(+/- c_k) for independent equiprobable bits."""
    cursors = np.asarray(cursors, dtype=float)
    span = float(np.sum(np.abs(cursors))) or 1e-12
    grid = np.linspace(-span, span, bins)
    spacing = grid[1] - grid[0]
    pdf = np.zeros(bins)
    pdf[bins // 2] = 1.0
    for value in cursors:
        if abs(value) < spacing * 1e-3:
            continue
        pdf = 0.5 * (np.interp(grid - value, grid, pdf, left=0, right=0)
                     + np.interp(grid + value, grid, pdf, left=0, right=0))
    return grid, pdf / pdf.sum()


def eye_set(pulse, step, ui=UI, phases=PHASES_PER_UI):
    """Main cursor, ISI grid and probabilities at each phase offset from the pulse peak."""
    pulse = np.asarray(pulse, dtype=float)
    if pulse.ndim != 1 or pulse.size < 4 or not np.all(np.isfinite(pulse)):
        raise ModelError("the pulse must be a finite 1-D array")
    peak = int(np.argmax(pulse))
    if pulse[peak] <= 0 or pulse[peak] < np.max(np.abs(pulse)):
        raise ModelError("the pulse has no positive main peak (inverted or empty)")
    offsets = np.linspace(-ui, ui, 2 * phases + 1)
    span = pulse.size * step
    entries = []
    for offset in offsets:
        centre = peak * step + offset
        first = -math.floor(centre / ui)
        last = math.floor((span - centre) / ui)
        ks = np.arange(first, last + 1)
        values = interpolate(pulse, step, centre + ks * ui)
        main = float(values[ks == 0][0])
        grid, pdf = isi_distribution(values[ks != 0])
        entries.append((offset, main, grid, pdf))
    return entries


def ber_curve(entries, vppd, sigma, threshold=0.0, deadband=0.0):
    """BER at each phase offset: bit 1 below threshold + deadband, bit 0 above threshold - deadband."""
    if sigma <= 0:
        raise ModelError("the noise must be positive")
    rates = []
    for _, main, grid, pdf in entries:
        if main <= 0:
            rates.append(0.5)
            continue
        one = q_function((vppd * (main + grid) - threshold - deadband) / sigma)
        zero = q_function((vppd * (main - grid) + threshold - deadband) / sigma)
        rates.append(float(0.5 * np.sum(pdf * (one + zero))))
    return np.minimum(np.array(rates), 0.5)


def with_jitter(offsets, rates, rj):
    """Average the BER over a Gaussian phase jitter of rj rms."""
    if rj <= 0:
        return rates
    spacing = offsets[1] - offsets[0]
    reach = int(math.ceil(8 * rj / spacing))
    shifts = np.arange(-reach, reach + 1) * spacing
    edges = np.concatenate([shifts - spacing / 2, [shifts[-1] + spacing / 2]])
    weights = np.diff(0.5 * erfc(-edges / (rj * math.sqrt(2))))
    padded = np.concatenate([np.full(reach, 0.5), rates, np.full(reach, 0.5)])
    return np.array([np.dot(weights, padded[index:index + 2 * reach + 1])
                     for index in range(rates.size)])


def eye_width(entries, vppd, sigma, rj, threshold=0.0, deadband=0.0, target=BER_TARGET, ui=UI):
    """Width in UI of the phase interval around the best phase where the BER meets target."""
    offsets = np.array([entry[0] for entry in entries])
    rates = with_jitter(offsets, ber_curve(entries, vppd, sigma, threshold, deadband), rj)
    best = int(np.argmin(rates))
    if rates[best] > target:
        return 0.0
    left = best
    while left > 0 and rates[left - 1] <= target:
        left -= 1
    right = best
    while right < rates.size - 1 and rates[right + 1] <= target:
        right += 1

    # interpolate each edge on log10 BER
    def edge(inside, outside):
        if outside == inside:
            return offsets[inside]
        a, b = math.log10(max(rates[inside], 1e-300)), math.log10(rates[outside])
        fraction = (math.log10(target) - a) / (b - a)
        return offsets[inside] + fraction * (offsets[outside] - offsets[inside])

    low = edge(left, max(left - 1, 0))
    high = edge(right, min(right + 1, rates.size - 1))
    return float((high - low) / ui)


def sensitivity(entries, sigma, rj, threshold=0.0, deadband=0.0, target=BER_TARGET):
    """Smallest source swing (V ppd) whose best phase meets target."""
    offsets = np.array([entry[0] for entry in entries])

    def margin(vppd):
        rates = with_jitter(offsets, ber_curve(entries, vppd, sigma, threshold, deadband), rj)
        return math.log10(max(float(np.min(rates)), 1e-300)) - math.log10(target)

    low, high = 1e-5, 2.0
    if margin(high) > 0:
        raise ModelError("no source swing up to 2 Vppd meets the error rate")
    if margin(low) < 0:
        return low
    return brentq(margin, low, high, xtol=1e-7)


def statistical_figures(params, pulse_ff, folder):
    """Sensitivity and horizontal margin of the model's pulse at the flip-flop input.

    The bathtub at the lane's source swing goes to bathtub.csv in folder.
    """
    gain = 10 ** (params["chain_gain_db"] / 20)
    sigma = params["noise_out_mv_rms"] * 1e-3
    # residual offset after trim, half a DAC step, and the smallest input the
    # flip-flop decides before the slave takes it, both at the flip-flop input
    threshold = params["dac_step_mv"] / 2 * 1e-3 * gain
    deadline = UI / 2
    band = params["ff_dead_band_mv"] * 1e-3
    deadband = band + (params["ff_knee_mv"] * 1e-3 - band) * math.exp(
        -(deadline - params["ff_clk_q_ps"] * 1e-12) / (params["ff_tau_ps"] * 1e-12))
    entries = eye_set(pulse_ff, STEP)

    # bathtub at the lane's own source swing
    offsets = np.array([entry[0] for entry in entries])
    rates = with_jitter(offsets, ber_curve(entries, SOURCE_VPPD, sigma, threshold, deadband),
                        RJ_ASSUMED)
    lines = [f"# Model bathtub at the flip-flop input, corner {params['corner']}, "
             f"{SOURCE_VPPD * 1e3:g} mVppd source, noise {sigma * 1e3:.4g} mV rms at the "
             f"flip-flop input ({params['noise_mv_rms']:.4g} mV rms input-referred), "
             f"rj {RJ_ASSUMED * 1e12:g} ps rms",
             "phase_ui,ber"]
    lines += [f"{offset / UI:.6f},{rate:.6e}" for offset, rate in zip(offsets, rates)]
    (Path(folder) / "bathtub.csv").write_text("\n".join(lines) + "\n")

    return {
        "sensitivity_mvppd": sensitivity(entries, sigma, RJ_ASSUMED, threshold, deadband) * 1e3,
        "h_margin_ui": eye_width(entries, SOURCE_VPPD, sigma, RJ_ASSUMED, threshold, deadband),
        "rj_ps_rms": RJ_ASSUMED * 1e12,
        "offset_assumed_mv": params["dac_step_mv"] / 2,
        "ff_deadband_uv": deadband / gain * 1e6,
    }


# Trim through the logic

def trim_module():
    try:
        from scripts import trim
    except ImportError as error:
        raise ModelError("the offset loop's trim harness (scripts/trim.py) is not in this tree: "
                         f"{error}") from None
    return trim


def trim_once(params, folder, offset_mv, trace=None):
    """One trim through the logic. offset_mv is added at the decision, as the harness takes it."""
    trim = trim_module()
    try:
        return trim.run(folder, offset_mv, dac_step_mv=params["dac_step_mv"],
                        leak=params["mute_leak"], noise_mv=params["noise_mv_rms"],
                        tau_us=params["mute_tau_us"], seed=1, trace=trace)
    except trim.TrimError as error:
        raise ModelError(f"trim at {offset_mv:.2f} mV failed: {error}") from None


@model_errors
def run_trim(params, folder):
    """The real logic trims the model's own offset at this corner."""
    folder = Path(folder) / "trim"
    folder.mkdir(parents=True, exist_ok=True)
    # offset_mv is the input that nulls the lane, so the decision sees its negative
    result = trim_once(params, folder, -params["offset_mv"])
    for key in ("code", "status", "cal_time_us"):
        if key not in result:
            raise ModelError(f"the trim harness returned no {key}")
    return result


def trim_cases(params, folder):
    """Calibration time at the lane's own offset and at the specified reach each way,
    and the stuck flag beyond each end of the DAC.

    A decision offset x is cancelled while -trim_down_mv <= x <= trim_up_mv, the
    DAC's reach from code 32 to codes 63 and 0.
    """
    folder = Path(folder) / "trim_cases"
    folder.mkdir(parents=True, exist_ok=True)
    up, down = params["trim_up_mv"], params["trim_down_mv"]
    trace = folder / "training_trace.csv"
    inside = [trim_once(params, folder, -params["offset_mv"]),
              trim_once(params, folder, SPECIFIED_REACH_MV, trace=trace),
              trim_once(params, folder, -SPECIFIED_REACH_MV)]
    beyond = [trim_once(params, folder, up + BEYOND_RANGE_MV),
              trim_once(params, folder, -(down + BEYOND_RANGE_MV))]
    for case in inside + beyond:
        for key in ("code", "status", "error_code", "cal_time_us", "stuck"):
            if key not in case:
                raise ModelError(f"the trim harness returned no {key}")
    done = [case["status"] == "done" and not case["stuck"] for case in inside]
    for case, finished in zip(inside, done):
        if not finished:
            print(f"model bench: a trim inside the specified reach ended {case['status']} at code "
                  f"{case['code']}, counted as not done within {HARNESS_RUN_US:g} us", file=sys.stderr)
    times = [case["cal_time_us"] if finished else HARNESS_RUN_US for case, finished in zip(inside, done)]
    return {"cal_time_us": max(times),
            "cal_time_own_offset_us": times[0],
            "trims_done": sum(done),
            "trim_code": inside[0]["code"],
            "trim_code_high_offset": inside[1]["code"],
            "trim_code_low_offset": inside[2]["code"],
            "out_of_range_flagged": int(all(case["stuck"] for case in beyond))}, trace


def plot_trace(trace, output):
    script = ROOT / "scripts" / "plot_trace.py"
    if not script.is_file():
        raise ModelError("scripts/plot_trace.py is not in this tree")
    result = subprocess.run([sys.executable, str(script), str(trace), str(output)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not Path(output).is_file():
        raise ModelError(f"plot_trace.py failed: {result.stderr.strip()[:300]}")


# Bench

def print_figures(values):
    for name, value in values.items():
        if isinstance(value, str):
            continue
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main():
    setting = spice_run.corner()
    folder = Path(setting["SIGNOFF_DIR"])

    params = block_runs(setting, folder)
    print_figures(params)

    # agreement at the flip-flop, at a level the fit does not use
    model_decide = model_step_decision(params, FLIP_FLOP_CHECK_LEVEL, folder)
    print_figures({"model_decide_25mv_ps": model_decide,
                   "ff_decide_error_pct": decision_error_pct(model_decide,
                                                             params["ff_decide_25mv_ps"])})

    print_figures({"preamp_eye_mv": preamp_eye_mv(params, folder)})
    print_figures(model_lane(params, folder))

    pulse_ff, _ = model_pulse(params, folder)
    print_figures(statistical_figures(params, pulse_ff, folder))

    cases, trace = trim_cases(params, folder)
    print_figures(cases)
    plot_trace(trace, folder / "training_trace.png")
    spice_run.print_cost()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.WrdataError, FileNotFoundError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
