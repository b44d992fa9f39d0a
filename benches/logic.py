#!/usr/bin/env python3
"""Logic bench: Verilator lint of the RTL, then the self-checking testbench in Icarus."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "tyrvik_logic"
BENCH_TOP = "tyrvik_logic_tb"
FIGURES = ("failures", "checks", "unknown_outputs")
FIGURE_LINE = re.compile(r"^(\w+) = (\d+)$")
CHECK_LINE = re.compile(r"^check (\S+): (pass|FAIL)(?: .*)?$")
SIGNOFF_VARIABLES = ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")


class BenchError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} not found on PATH")
    return path


def rtl_files():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not files:
        raise BenchError(f"no RTL in {ROOT / 'rtl'}")
    return [str(path) for path in files]


def lint(folder):
    command = [tool("verilator"), "--lint-only", "-Wall", "--top-module", TOP] + rtl_files()
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "lint.log").write_text(output)
    messages = [line for line in output.splitlines() if line.startswith(("%Warning", "%Error"))]
    if result.returncode != 0 or messages:
        shown = "\n".join(messages[:20]) or output[-2000:]
        raise BenchError(f"Verilator lint of rtl/ is not clean:\n{shown}")


def simulate(folder):
    sources = rtl_files() + [str(ROOT / "model" / "offset_dac.sv"), str(ROOT / "tb" / "word_source.sv"),
                             str(ROOT / "tb" / "tyrvik_logic_tb.sv")]
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"missing source {source}")
    image = folder / "tb.vvp"
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-s", BENCH_TOP, "-o", str(image)] + sources,
                              cwd=folder, capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    simulated = subprocess.run([tool("vvp"), "-n", str(image)], cwd=folder, capture_output=True, text=True)
    log = simulated.stdout + simulated.stderr
    (folder / "tb.log").write_text(log)
    if simulated.returncode != 0:
        raise BenchError(f"simulation exited with {simulated.returncode}:\n{log[-2000:]}")
    if any(word in log for word in ("FATAL", "ERROR", "SORRY")):
        raise BenchError(f"simulation reported an error:\n{log[-2000:]}")
    return simulated.stdout


def figures(text):
    values = {}
    check_lines = 0
    failed_lines = 0
    for line in text.splitlines():
        if line.startswith("check "):
            match = CHECK_LINE.match(line)
            if not match:
                raise BenchError(f"garbled check line: {line!r}")
            check_lines += 1
            failed_lines += match.group(2) == "FAIL"
            continue
        name = line.split(" ", 1)[0]
        if name in FIGURES:
            match = FIGURE_LINE.match(line.strip())
            if not match:
                raise BenchError(f"garbled figure line: {line!r}")
            if name in values:
                raise BenchError(f"{name} printed twice")
            values[name] = int(match.group(2))
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise BenchError(f"simulation did not finish: no {', '.join(missing)} line")
    if values["checks"] != check_lines or values["failures"] != failed_lines:
        raise BenchError(f"totals disagree with the check lines: {values['checks']} checks and "
                         f"{values['failures']} failures printed, {check_lines} and {failed_lines} seen")
    return values


def main():
    missing = [name for name in SIGNOFF_VARIABLES if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; the logic bench runs under signoff (make logic)")
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    lint(folder)
    print("lint: Verilator -Wall clean on rtl/")
    text = simulate(folder)
    for line in text.splitlines():
        if line.startswith("check ") and ": FAIL" in line:
            print(line)
    values = figures(text)
    for name in FIGURES:
        print(f"{name} = {values[name]}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
