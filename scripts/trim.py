"""Offset trim closed around the DAC model: the RTL sequencer and offset loop in Icarus."""

import argparse
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TRAFFIC = ("quiet", "prbs7", "prbs31", "random", "stuck")
BUS_PERIOD_NS = 20.0
LOCK_STATE = 7
FAILED_STATE = 9
ERRORS = {
    0: "done",
    1: "no_word_clock",
    2: "trim_timeout",
    3: "code_stuck_low",
    4: "code_stuck_high",
    5: "input_not_quiet",
    6: "offset_not_settled",
    7: "no_lock",
}
RESULTS = ("unknown", "finished", "state", "error_code", "code", "cal_time_cycles", "bus_period_ns")
RESULT_LINE = re.compile(r"^result (\w+) = (-?\d+)$")


class TrimError(RuntimeError):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"trim: {message}\n")


def sources():
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise TrimError(f"no RTL in {ROOT / 'rtl'}")
    files = rtl + [ROOT / "model" / "offset_dac.sv", ROOT / "tb" / "word_source.sv", ROOT / "tb" / "trim_harness.sv"]
    for path in files:
        if not path.is_file():
            raise TrimError(f"missing source {path}")
    return files


def number(name, value, low=None, high=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TrimError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise TrimError(f"{name} must be finite, got {value}")
    if low is not None and value < low:
        raise TrimError(f"{name} must be at least {low}, got {value}")
    if high is not None and value > high:
        raise TrimError(f"{name} must be at most {high}, got {value}")
    return value


def dac_defines(folder, dac_step_mv, dac_table_mv):
    if (dac_step_mv is None) == (dac_table_mv is None):
        raise TrimError("give exactly one of dac_step_mv and dac_table_mv")
    if dac_step_mv is not None:
        step = number("dac_step_mv", dac_step_mv)
        if step <= 0:
            raise TrimError(f"dac_step_mv must be positive, got {step}")
        return [f"-DDAC_STEP_MV={step!r}"]
    table = [number(f"dac_table_mv[{index}]", value) for index, value in enumerate(list(dac_table_mv))]
    if len(table) != 64:
        raise TrimError(f"dac_table_mv needs 64 values (codes 0 to 63), got {len(table)}")
    (folder / "dac_table.txt").write_text("".join(f"{value!r}\n" for value in table))
    return ['-DDAC_TABLE="dac_table.txt"']


def parse(text):
    values = {}
    for line in text.splitlines():
        if not line.startswith("result "):
            continue
        match = RESULT_LINE.match(line.strip())
        if not match:
            raise TrimError(f"garbled result line: {line!r}")
        name, value = match.groups()
        if name in values:
            raise TrimError(f"result {name} printed twice")
        values[name] = int(value)
    missing = [name for name in RESULTS if name not in values]
    if missing:
        raise TrimError(f"simulation printed no result for {', '.join(missing)}")
    return values


def run(folder, offset_mv, dac_step_mv=None, dac_table_mv=None, leak=0.25, noise_mv=0.5,
        traffic="quiet", traffic_mvppd=40.0, step_mv=0.0, tau_us=5.8, seed=1, trace=None):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    plusargs = [
        f"+offset_mv={number('offset_mv', offset_mv)!r}",
        f"+leak={number('leak', leak, 0.0, 1.0)!r}",
        f"+noise_mv={number('noise_mv', noise_mv, 0.0)!r}",
        f"+traffic_mvppd={number('traffic_mvppd', traffic_mvppd, 0.0)!r}",
        f"+step_mv={number('step_mv', step_mv)!r}",
        f"+tau_us={number('tau_us', tau_us, 1e-3)!r}",
    ]
    if traffic not in TRAFFIC:
        raise TrimError(f"traffic must be one of {', '.join(TRAFFIC)}, got {traffic!r}")
    plusargs.append(f"+traffic={traffic}")
    if isinstance(seed, bool) or not isinstance(seed, int) or not 1 <= seed < 2**31:
        raise TrimError(f"seed must be an integer from 1 to 2^31 - 1, got {seed!r}")
    plusargs.append(f"+seed={seed}")
    if trace is not None:
        trace = Path(trace).resolve()
        if any(character.isspace() for character in str(trace)):
            raise TrimError(f"trace path must not contain spaces: {trace}")
        trace.parent.mkdir(parents=True, exist_ok=True)
        plusargs.append(f"+trace={trace}")
    defines = dac_defines(folder, dac_step_mv, dac_table_mv)

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise TrimError(f"{tool} not found on PATH")

    # Compile
    image = folder / "trim.vvp"
    compile_command = ["iverilog", "-g2012", "-s", "trim_harness", "-o", str(image)] + defines
    compile_command += [str(path) for path in sources()]
    compiled = subprocess.run(compile_command, cwd=folder, capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise TrimError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    # Simulate
    simulated = subprocess.run(["vvp", "-n", str(image)] + plusargs, cwd=folder, capture_output=True, text=True)
    log = simulated.stdout + simulated.stderr
    (folder / "trim.log").write_text(log)
    if simulated.returncode != 0 or any(word in log for word in ("FATAL", "ERROR", "SORRY")):
        raise TrimError(f"simulation failed (exit {simulated.returncode}):\n{log[-2000:]}")
    values = parse(simulated.stdout)

    if values["unknown"] != 0:
        raise TrimError("an output or status register of the logic was unknown (X or Z)")
    if values["finished"] != 1:
        raise TrimError("calibration neither finished nor failed within the harness's bus cycle limit")
    if values["bus_period_ns"] != BUS_PERIOD_NS:
        raise TrimError(f"harness bus period is {values['bus_period_ns']} ns, expected {BUS_PERIOD_NS}")
    error_code = values["error_code"]
    if error_code not in ERRORS:
        raise TrimError(f"unknown error code {error_code}")
    if values["state"] == LOCK_STATE and error_code == 0:
        status = "done"
    elif values["state"] == FAILED_STATE and error_code != 0:
        status = ERRORS[error_code]
    else:
        raise TrimError(f"sequencer stopped in state {values['state']} with error code {error_code}")
    if not 0 <= values["code"] <= 63:
        raise TrimError(f"code {values['code']} out of range")

    return {
        "code": values["code"],
        "status": status,
        "error_code": error_code,
        "cal_time_us": values["cal_time_cycles"] * BUS_PERIOD_NS / 1000.0,
        "stuck": int(error_code in (3, 4)),
    }


def read_table(path):
    try:
        lines = Path(path).read_text().split()
        return [float(value) for value in lines]
    except (OSError, ValueError) as error:
        raise TrimError(f"cannot read DAC table {path}: {error}") from error


def main(argv=None):
    parser = Parser(description=__doc__)
    parser.add_argument("--offset-mv", type=float, required=True)
    parser.add_argument("--dac-step-mv", type=float)
    parser.add_argument("--dac-table", help="file of 64 input-referred values in mV, code 0 first")
    parser.add_argument("--leak", type=float, default=0.25)
    parser.add_argument("--noise-mv", type=float, default=0.5)
    parser.add_argument("--traffic", default="quiet", choices=TRAFFIC)
    parser.add_argument("--traffic-mvppd", type=float, default=40.0)
    parser.add_argument("--step-mv", type=float, default=0.0)
    parser.add_argument("--tau-us", type=float, default=5.8)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--trace")
    parser.add_argument("--folder", default=str(ROOT / "build" / "trim"))
    arguments = parser.parse_args(argv)
    try:
        table = read_table(arguments.dac_table) if arguments.dac_table else None
        result = run(Path(arguments.folder), arguments.offset_mv, dac_step_mv=arguments.dac_step_mv,
                     dac_table_mv=table, leak=arguments.leak, noise_mv=arguments.noise_mv,
                     traffic=arguments.traffic, traffic_mvppd=arguments.traffic_mvppd,
                     step_mv=arguments.step_mv, tau_us=arguments.tau_us, seed=arguments.seed,
                     trace=arguments.trace)
    except (TrimError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    for name in ("code", "status", "error_code", "cal_time_us", "stuck"):
        print(f"{name} = {result[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
