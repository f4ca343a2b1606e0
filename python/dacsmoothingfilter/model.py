"""Runner of the real-number filter model in Icarus."""

import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SOURCES = ("model/filter_model.sv", "rtl/cal_ctrl.sv")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def run(testbench, params, workdir, plusargs=()):
    """Compile and run model/TESTBENCH.sv with the parameter file params, and return its figures.

    The result maps each printed name to the list of its values, in the order printed.
    """
    if not testbench or not re.fullmatch(r"[A-Za-z0-9_]+", testbench):
        raise ValueError(f"bad testbench name {testbench!r}")
    bench = os.path.join(ROOT, "model", f"{testbench}.sv")
    if not os.path.isfile(bench):
        raise FileNotFoundError(bench)
    params = os.path.abspath(params)
    if not os.path.isfile(params):
        raise FileNotFoundError(params)
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)

    image = os.path.join(workdir, f"{testbench}.vvp")
    sources = [os.path.join(ROOT, path) for path in SOURCES] + [bench]
    compiled = subprocess.run(["iverilog", "-g2012", "-s", testbench, "-o", image, *sources],
                              cwd=workdir, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    command = ["vvp", "-n", image, f"+params={params}", *(f"+{argument}" for argument in plusargs)]
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in output or "ERROR" in output:
        raise RuntimeError(f"{testbench} failed (exit {result.returncode}):\n{output}")

    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise RuntimeError(f"{testbench}: unparsed figure line {line!r}") from None
            figures.setdefault(match.group(1), []).append(value)
    return figures
