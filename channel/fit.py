"""Host channel model: fit, netlist, ngspice checks and loss plot."""

import argparse
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, nnls

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from scripts.measure import read_wrdata  # noqa: E402

OUTPUT = ROOT / "channel" / "channel.spice"
PLOT = ROOT / "doc" / "plots" / "channel_loss.png"
RUN = ROOT / "build" / "run" / "channel"

Z0 = 50.0
TARGET_DB = 5.0
TARGET_FREQUENCY = 8e9
TOLERANCE_DB = 0.1

# Share of the 8 GHz loss from the conductor, the rest from the dielectric
SKIN_SHARE = 0.4
DC_RESISTANCE = 0.5

SECTIONS = 10
SECTION_DELAY = 5e-12
LINE_DELAY = 250e-12
DRIVER_CAP = 200e-15
COUPLING_CAP = 100e-9

# Branch corners a factor of 4 apart, fitted from 50 MHz to 50 GHz
CORNERS = 0.125e9 * 4.0 ** np.arange(5)
FIT_BAND = np.logspace(np.log10(50e6), np.log10(50e9), 200)

# Pulse check with one bit and the driver's edges
UI = 62.5e-12
RAMP = 20e-12 / 0.6
PULSE_START = 100e-12
WINDOW = 8e-9
FREQUENCY_STOP = 100e9
TRANSIENT_STOP = 3e-9
TRANSIENT_STEP = 0.2e-12
# Time step, band limit and tail wrap leave well under 1% of the peak, while a
# wrong element value or delay moves the pulse by several percent.
PULSE_BOUND = 0.02


class FitError(RuntimeError):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"channel fit: {message}\n")


def branch_shapes(frequency):
    """Real part of a unit branch at each corner, x^2/(1+x^2) with x = f/corner."""
    ratio = (frequency[:, None] / CORNERS[None, :]) ** 2
    return ratio / (1 + ratio)


def fit_branches(shape):
    """Non-negative branch weights that follow shape(f) over the fit band."""
    basis = branch_shapes(FIT_BAND) / shape(FIT_BAND)[:, None]
    weights, _ = nnls(basis, np.ones_like(FIT_BAND))
    return weights


class Ladder:
    """Element values per section of one side.

    Skin loss comes from series R||L branches and dielectric loss from shunt
    series R-C branches, weighted to a*sqrt(f) and b*f. The sections hold only
    5 ps each, and the T line behind them carries the delay.
    """

    def __init__(self, scale):
        # Attenuation in nepers at 8 GHz: R/(2 Z0) from the skin, G Z0/2 from the dielectric
        nepers = TARGET_DB * scale / 20 * np.log(10)
        resistance = 2 * Z0 * SKIN_SHARE * nepers / SECTIONS
        conductance = 2 * (1 - SKIN_SHARE) * nepers / Z0 / SECTIONS
        self.skin_r = resistance * fit_branches(lambda f: np.sqrt(f / TARGET_FREQUENCY))
        self.skin_l = self.skin_r / (2 * np.pi * CORNERS)
        dielectric_g = conductance * fit_branches(lambda f: f / TARGET_FREQUENCY)
        keep = dielectric_g > 0
        self.dielectric_r = 1 / dielectric_g[keep]
        self.dielectric_c = 1 / (2 * np.pi * CORNERS[keep] * self.dielectric_r)
        self.skin_r, self.skin_l = self.skin_r[self.skin_r > 0], self.skin_l[self.skin_r > 0]
        self.series_r = DC_RESISTANCE / SECTIONS
        self.series_l = Z0 * SECTION_DELAY
        self.shunt_c = SECTION_DELAY / Z0

    def series(self, omega):
        branches = 1j * omega[:, None] * self.skin_l * self.skin_r / (
            self.skin_r + 1j * omega[:, None] * self.skin_l)
        return self.series_r + 1j * omega * self.series_l + branches.sum(axis=1)

    def shunt(self, omega):
        branches = 1j * omega[:, None] * self.dielectric_c / (
            1 + 1j * omega[:, None] * self.dielectric_c * self.dielectric_r)
        return 1j * omega * self.shunt_c + branches.sum(axis=1)


def chain(*matrices):
    total = matrices[0]
    for matrix in matrices[1:]:
        total = np.einsum("fij,fjk->fik", total, matrix)
    return total


def series_matrix(impedance):
    matrix = np.zeros((impedance.size, 2, 2), dtype=complex)
    matrix[:, 0, 0] = matrix[:, 1, 1] = 1
    matrix[:, 0, 1] = impedance
    return matrix


def shunt_matrix(admittance):
    matrix = np.zeros((admittance.size, 2, 2), dtype=complex)
    matrix[:, 0, 0] = matrix[:, 1, 1] = 1
    matrix[:, 1, 0] = admittance
    return matrix


def s21(ladder, frequency, driver_cap=DRIVER_CAP):
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    half = series_matrix(ladder.series(omega) / 2)
    section = chain(half, shunt_matrix(ladder.shunt(omega)), half)
    theta = omega * LINE_DELAY
    line = np.zeros((omega.size, 2, 2), dtype=complex)
    line[:, 0, 0] = line[:, 1, 1] = np.cos(theta)
    line[:, 0, 1] = 1j * Z0 * np.sin(theta)
    line[:, 1, 0] = 1j * np.sin(theta) / Z0
    total = chain(shunt_matrix(1j * omega * driver_cap), *[section] * SECTIONS, line,
                  series_matrix(1 / (1j * omega * COUPLING_CAP)))
    a, b, c, d = total[:, 0, 0], total[:, 0, 1], total[:, 1, 0], total[:, 1, 1]
    return 2 / (a + b / Z0 + c * Z0 + d)


def loss_db(ladder, frequency, driver_cap=DRIVER_CAP):
    return -20 * np.log10(np.abs(s21(ladder, np.atleast_1d(frequency), driver_cap)))


def side_lines(ladder, side):
    """Netlist lines of one side, src<side> to pad<side>."""
    lines = [f"* side {side}", f"cdrv{side} src{side} 0 {DRIVER_CAP:.6g}"]
    node = f"src{side}"
    for number in range(1, SECTIONS + 1):
        for half in ("a", "b"):
            tag = f"{side}{number}{half}"
            lines.append(f"rs{tag} {node} s{tag}0 {ladder.series_r / 2:.6g}")
            lines.append(f"ls{tag} s{tag}0 s{tag}1 {ladder.series_l / 2:.6g}")
            last = f"s{tag}1"
            for index, (resistance, inductance) in enumerate(zip(ladder.skin_r, ladder.skin_l)):
                following = f"s{tag}{index + 2}"
                lines.append(f"rk{tag}{index} {last} {following} {resistance / 2:.6g}")
                lines.append(f"lk{tag}{index} {last} {following} {inductance / 2:.6g}")
                last = following
            node = last
            if half == "a":
                mid = node
                lines.append(f"cg{side}{number} {mid} 0 {ladder.shunt_c:.6g}")
                for index, (resistance, capacitance) in enumerate(
                        zip(ladder.dielectric_r, ladder.dielectric_c)):
                    lines.append(f"rd{side}{number}{index} {mid} d{side}{number}{index} "
                                 f"{resistance:.6g}")
                    lines.append(f"cd{side}{number}{index} d{side}{number}{index} 0 "
                                 f"{capacitance:.6g}")
    # LTRA stalls and TXL has no valid .ac, so the delay is an ideal T line
    lines.append(f"t{side} {node} 0 line{side} 0 z0={Z0:g} td={LINE_DELAY:.6g} rel=10")
    lines.append(f"cac{side} line{side} pad{side} {COUPLING_CAP:.6g}")
    return lines


def write_netlist(ladder, path):
    header = [
        "* Generated by channel/fit.py (build/venv/bin/python channel/fit.py), do not edit",
        "* Host channel, one RLGC ladder and delay line per side",
        f"* {TARGET_DB:.1f} dB differential loss of the ladder at {TARGET_FREQUENCY / 1e9:g} GHz between"
        f" 50 ohm ports, {SECTIONS} sections of {SECTION_DELAY * 1e12:g} ps,"
        f" line delay {LINE_DELAY * 1e12:g} ps",
        f"* {DRIVER_CAP * 1e15:g} fF at the driver end, {COUPLING_CAP * 1e9:g} nF coupling"
        " capacitor per side at the pad end (off die)",
        ".subckt channel srcp srcn padp padn",
    ]
    body = side_lines(ladder, "p") + side_lines(ladder, "n")
    path.write_text("\n".join(header + body + [".ends channel", ""]))


def run_ngspice(name, text):
    deck = RUN / f"{name}.sp"
    deck.write_text(text)
    log = RUN / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=RUN, capture_output=True,
                            text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FitError(f"ngspice failed on {deck}, see {log}")


def read_pads(path, scale):
    """Scale and differential pad voltage of one check run."""
    data = read_wrdata(path)
    absent = [name for name in (scale, "v(padp)", "v(padn)") if name not in data]
    if absent:
        raise FitError(f"{path} has no vector {', '.join(absent)}")
    return data[scale], data["v(padp)"] - data["v(padn)"]


def bench_text(title, analysis, output):
    """Channel between 50 ohm ports, driven differentially."""
    return "\n".join([
        title,
        f".include {OUTPUT}",
        "vp ep 0 dc 0 ac 1 pulse(0 0.5 {start} {ramp} {ramp} {flat} 1)".format(
            start=PULSE_START, ramp=RAMP, flat=UI - RAMP),
        "vn en 0 dc 0 ac 1 180 pulse(0 -0.5 {start} {ramp} {ramp} {flat} 1)".format(
            start=PULSE_START, ramp=RAMP, flat=UI - RAMP),
        "rsp ep srcp 50",
        "rsn en srcn 50",
        "xchannel srcp srcn padp padn channel",
        "rtp padp 0 50",
        "rtn padn 0 50",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        analysis,
        f"wrdata {output} v(padp) v(padn)",
        ".endc",
        ".end",
        "",
    ])


def ngspice_s21():
    """Differential S21 on the IFFT grid. A 2 V differential EMF gives S21 = vd."""
    points = int(round(FREQUENCY_STOP * WINDOW))
    step = 1 / WINDOW
    run_ngspice("channel_ac", bench_text(
        "channel ac", f"ac lin {points} {step:.6g} {points * step:.6g}", "channel_ac.txt"))
    return read_pads(RUN / "channel_ac.txt", "frequency")


def ngspice_pulse():
    run_ngspice("channel_pulse", bench_text(
        "channel pulse",
        f"tran {TRANSIENT_STEP:.6g} {TRANSIENT_STOP:.6g} 0 {TRANSIENT_STEP:.6g}",
        "channel_pulse.txt"))
    return read_pads(RUN / "channel_pulse.txt", "time")


def pulse_spectrum(frequency):
    """Trapezoid of 1 V differential EMF, width UI at half height."""
    centre = PULSE_START + RAMP / 2 + UI / 2
    return UI * np.sinc(frequency * UI) * np.sinc(frequency * RAMP) * \
        np.exp(-2j * np.pi * frequency * centre)


def ifft_pulse(frequency, response, times):
    """Pulse at the pad from S21/2 and the source spectrum, by a Fourier series.

    The 100 nF capacitors put S21 to zero only below about 20 kHz, far under the
    125 MHz grid step, so the DC term takes the value of the first point.
    """
    spectrum = response / 2 * pulse_spectrum(frequency)
    dc = np.real(response[0]) / 2 * UI
    phase = np.exp(2j * np.pi * frequency[None, :] * times[:, None])
    return (dc + 2 * np.real(phase @ spectrum)) / WINDOW


def plot(frequency, loss, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    keep = frequency <= 16e9
    axes.plot(frequency[keep] / 1e9, -loss[keep], color="tab:blue")
    for mark in (4e9, 8e9):
        value = -np.interp(mark, frequency, loss)
        axes.plot(mark / 1e9, value, "o", color="tab:red")
        axes.annotate(f"{value:.2f} dB at {mark / 1e9:g} GHz", (mark / 1e9, value),
                      textcoords="offset points", xytext=(8, 6))
    axes.set_xlim(0, 16)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Differential S21 (dB)")
    axes.set_title("Host channel with 200 fF at the driver")
    axes.grid(True, alpha=0.4)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    Parser(description=__doc__).parse_args(argv)
    if shutil.which("ngspice") is None:
        raise FitError("ngspice not found on PATH")
    RUN.mkdir(parents=True, exist_ok=True)
    # the 5.0 dB belongs to the bare ladder; the driver's 200 fF comes on top
    scale = brentq(lambda value: loss_db(Ladder(value), TARGET_FREQUENCY, 0.0)[0] - TARGET_DB,
                   0.2, 2.0, xtol=1e-9)
    ladder = Ladder(scale)
    write_netlist(ladder, OUTPUT)
    print(f"wrote {OUTPUT.relative_to(ROOT)}: skin branches {np.round(ladder.skin_r, 4)} ohm,"
          f" dielectric branches {np.round(ladder.dielectric_r, 1)} ohm per section")

    frequency, response = ngspice_s21()
    loss = -20 * np.log10(np.abs(response))
    model = loss_db(ladder, frequency)
    loss_4g = float(np.interp(4e9, frequency, loss))
    loss_8g = float(np.interp(8e9, frequency, loss))
    ladder_8g = float(loss_db(ladder, TARGET_FREQUENCY, 0.0)[0])
    fit_error = float(np.max(np.abs(model - loss)[frequency <= 16e9]))
    print(f"ladder_loss_4g_db = {float(loss_db(ladder, 4e9, 0.0)[0]):.3f}")
    print(f"ladder_loss_8g_db = {ladder_8g:.3f}")
    print(f"loss_4g_db = {loss_4g:.3f}")
    print(f"loss_8g_db = {loss_8g:.3f}")
    print(f"loss_16g_db = {float(np.interp(16e9, frequency, loss)):.3f}")
    print(f"fit against ngspice ac, largest difference to 16 GHz: {fit_error:.4f} dB")

    times, pulse = ngspice_pulse()
    expected = ifft_pulse(frequency, response, times)
    peak = np.max(np.abs(expected))
    difference = float(np.max(np.abs(pulse - expected)) / peak)
    print(f"pulse peak = {peak * 1e3:.2f} mV at {times[np.argmax(expected)] * 1e12:.1f} ps"
          f" for a 1 V differential bit")
    print(f"pulse_error_pct = {difference * 100:.3f}")

    PLOT.parent.mkdir(parents=True, exist_ok=True)
    plot(frequency, loss, PLOT)
    print(f"wrote {PLOT.relative_to(ROOT)}")

    failures = []
    if abs(ladder_8g - TARGET_DB) > TOLERANCE_DB:
        failures.append(f"ladder loss at 8 GHz {ladder_8g:.3f} dB misses {TARGET_DB} dB")
    if fit_error > 0.05:
        failures.append(f"ngspice's ac differs from the fit by {fit_error:.3f} dB")
    if difference > PULSE_BOUND:
        failures.append(f"pulse differs from the IFFT of S21 by {difference * 100:.2f}%"
                        f" of its peak, above {PULSE_BOUND * 100:g}%")
    for failure in failures:
        print(f"FAIL: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FitError, OSError, ValueError) as error:
        print(f"channel fit: {error}", file=sys.stderr)
        sys.exit(1)
