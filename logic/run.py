import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "tests" / "cases" / "logic_params.txt"
MILLIVOLT = 1e-3


def trim_step(path):
    """One LSB of the parameter file's trim table: codes 15 and 16 sit half an LSB either side of zero."""
    table = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] in ("trim15", "trim16"):
            table[fields[0]] = float(fields[1])
    if len(table) != 2:
        sys.exit(f"{path} lacks trim15 or trim16")
    return table["trim16"] - table["trim15"]


LSB = trim_step(PARAMS)

# offsets and trip points sit on half-LSB points of the trim table, clear of every decision
CASES = {
    "pinned_low_code": {"vos1": 20 * MILLIVOLT, "vos2": 11.25 * MILLIVOLT, "vos3": 11.25 * MILLIVOLT, "vcmp": LSB},
    "pinned_high_code": {"vos1": -20 * MILLIVOLT, "vos2": -11.25 * MILLIVOLT, "vos3": -11.25 * MILLIVOLT, "vcmp": LSB},
    "offset_positive": {"vos3": 4 * 2 * LSB, "vcmp": LSB},
    "offset_negative": {"vos1": -2 * LSB, "vos2": -4 * LSB, "vcmp": LSB},
    "swapped_search": {"vos1": -2.5 * LSB, "vcmp": 5.5 * LSB},
    "swapped_search_negative_trip": {"vos2": 2 * 3.5 * LSB, "vcmp": -5.5 * LSB},
    "round_half_up_first_higher": {"vos1": 0.5 * LSB, "vcmp": 0.5 * LSB},
    "round_half_up_second_higher": {"vos1": 0.5 * LSB, "vcmp": -0.5 * LSB},
    "reenable": {"vos3": 4 * 2 * LSB, "vcmp": LSB, "reenable": True},
}


def run(command, workdir):
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        sys.exit(f"{command[0]} failed with exit code {result.returncode}")
    return result.stdout


def single(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        sys.exit(f"{what}: {len(found)} result lines")
    return found[0]


def plusargs(settings):
    arguments = [f"+params={PARAMS}"]
    for name, value in settings.items():
        arguments.append("+reenable" if name == "reenable" else f"+{name}={value!r}")
    return arguments


def logic_bench(workdir):
    model = ROOT / "model" / "filter_model.sv"
    if not model.is_file():
        sys.exit(f"missing {model}")
    run(["iverilog", "-g2012", "-o", "tb_logic.vvp", str(ROOT / "logic" / "tb_logic.sv"),
         str(ROOT / "rtl" / "cal_ctrl.sv"), str(model)], workdir)

    failures = 0
    for name, settings in CASES.items():
        output = run(["vvp", "-n", "tb_logic.vvp", f"+case={name}"] + plusargs(settings), workdir)
        failed, checks = single(r"^result: (\d+) of (\d+) checks failed$", output, name)
        if int(checks) == 0:
            sys.exit(f"{name}: no checks ran")
        failures += int(failed)
    return failures


def reset_test(workdir):
    run(["iverilog", "-g2012", "-o", "tb_reset.vvp", str(ROOT / "logic" / "tb_reset.sv"),
         str(ROOT / "rtl" / "cal_ctrl.sv")], workdir)
    output = run(["vvp", "-n", "tb_reset.vvp"], workdir)
    return int(single(r"^unknown_outputs (\d+)$", output, "reset test"))


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    workdir.mkdir(parents=True, exist_ok=True)
    failures = logic_bench(workdir)
    unknown = reset_test(workdir)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
