#!/usr/bin/env python3
"""Command bench of the real-number model: block decks, model parameters, calibration and agreement."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from dacsmoothingfilter import attenuation  # noqa: E402

PLACEHOLDER = "* signoff header and netlist"
PARAMETER_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (.*)$")

# parameters of each block deck; ngspice's own lines can take the same form, so only these are read
DECK_PARAMETERS = {
    "ota": ["a1", "a2", "a3", "vos1", "vos2", "vos3"],
    "trim": [f"trim{code}" for code in range(32)],
    "comparator": ["vcmp"],
    "settling": ["settle2", "settle3", "tau3", "kick3", "kicktau3"],
    "settling1": ["settle1"],
}

# decks whose operating point is run again without node sets when it fails
RETRY_WITHOUT_NODESETS = {"ota"}

# the settling decks print how far the output common mode still drifts when they start measuring.
# An unfinished start drifts by 100 mV and more; the references settle to their switched loads over
# microseconds and leave up to 1.2 mV in mismatch samples at slow_cold, which moves no parameter.
START_DRIFT = "start_drift_v"
START_DRIFT_LIMIT_V = 5e-3

# agreement stimulus: 0.15 V a side per tone, so 0.3 V differential per tone
REFERENCE_HZ = 1e6
IMAGE_HZ = 9e6
TONE_DIFFERENTIAL_V = 0.3
TONES_STOP = 2.0e-6

# calibration cases of the nominal run: figure name and the plusargs of each case
UNTRIMMED_BUDGET_V = 0.012
COMPARATOR_BUDGET_V = 0.006
FULL_SCALE_V = 0.8
INPUTS = [
    [f"vin={FULL_SCALE_V:g}"],
    [f"vin={-FULL_SCALE_V:g}"],
    ["tone_hz=1e6", f"tone_v={FULL_SCALE_V:g}"],
]
RESTART = ["en_low_at=4e-6", "en_low_for=0.2e-6"]
CASES = (
    [
        ("forced_offset_mv", [f"vos1={offset:g}", "vos2=0", "vos3=0", f"vcmp={trip:g}"])
        for offset in (UNTRIMMED_BUDGET_V, -UNTRIMMED_BUDGET_V)
        for trip in (COMPARATOR_BUDGET_V, -COMPARATOR_BUDGET_V)
    ]
    + [("dac_full_offset_mv", INPUTS[0]), ("dac_full_offset_mv", INPUTS[1]), ("tone_offset_mv", INPUTS[2])]
    + [("recal_offset_mv", stimulus + RESTART) for stimulus in INPUTS]
)


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def prepare_deck(source, header, netlist, root, target):
    """Copy a deck with its placeholder line replaced by the header and netlist includes."""
    source = Path(source)
    lines = source.read_text().splitlines()
    if len(lines) < 2 or lines[1].strip() != PLACEHOLDER:
        raise BenchError(f"{source}: the second line must be '{PLACEHOLDER}'")
    lines[1] = f".include {header}\n.include {netlist}"
    text = "\n".join(lines) + "\n"
    Path(target).write_text(text.replace("$ROOT", str(root)))
    return Path(target)


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def without_nodesets(deck):
    """A copy of a prepared deck with its .nodeset lines left out, for a second operating point."""
    deck = Path(deck)
    lines = deck.read_text().splitlines()
    kept = [line for line in lines if not line.lower().startswith(".nodeset")]
    if len(kept) == len(lines):
        raise BenchError(f"{deck.name} has no .nodeset line to leave out")
    retry = deck.with_name(deck.stem + "_without_nodesets.sp")
    retry.write_text("\n".join(kept) + "\n")
    return retry


def run_ngspice(deck, folder):
    """Run one deck in batch mode and return its output; a crash or an error line fails."""
    deck = Path(deck)
    start = child_seconds()
    log = Path(folder) / (deck.stem + ".log")
    settings = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as output:
        result = subprocess.run(
            ["ngspice", "-b", str(deck)], cwd=folder, stdout=output, stderr=subprocess.STDOUT, env=settings
        )
    text = log.read_text(errors="replace")
    print(f"model bench: {deck.name} took {child_seconds() - start:.1f} CPU s", file=sys.stderr)
    if result.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exited with {result.returncode}, see {log}")
    errors = [line.strip() for line in text.splitlines() if line.strip().lower().startswith("error")]
    if errors:
        raise BenchError(f"{deck.name}: {errors[0]} (see {log})")
    return text


def parse_parameters(text, source, expected):
    """The expected 'name = value' lines of a deck's output, as floats; repeats and garbled values fail."""
    values = {}
    for line in text.splitlines():
        match = PARAMETER_LINE.match(line.strip())
        if not match or match.group(1) not in expected:
            continue
        name, field = match.groups()
        if name in values:
            raise BenchError(f"{source}: {name} is printed twice")
        try:
            value = float(field)
        except ValueError:
            raise BenchError(f"{source}: {name} = {field!r} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{source}: {name} = {field} is not finite")
        values[name] = value
    if not values:
        raise BenchError(f"{source}: no parameter was printed")
    missing = [name for name in expected if name not in values]
    if missing:
        raise BenchError(f"{source}: {', '.join(missing)} not printed")
    return values


def merge(parameters, values, source):
    for name, value in values.items():
        if name in parameters:
            raise BenchError(f"{source}: {name} is printed by another deck too")
        parameters[name] = value


def write_parameters(parameters, path):
    Path(path).write_text("".join(f"{name} {value!r}\n" for name, value in parameters.items()))


def check_start(drift, source):
    if abs(drift) > START_DRIFT_LIMIT_V:
        raise BenchError(
            f"{source}: the output common mode still drifts {1e3 * drift:.3g} mV over two clocks "
            f"when the measurement starts (at most {1e3 * START_DRIFT_LIMIT_V:g} mV)"
        )


def block_parameters(folder, header, netlist):
    for name in DECK_PARAMETERS:
        if not (ROOT / "model" / "decks" / f"{name}.sp").is_file():
            raise BenchError(f"model/decks/{name}.sp is missing")
    decks = sorted((ROOT / "model" / "decks").glob("*.sp"))
    unknown = [source.name for source in decks if source.stem not in DECK_PARAMETERS]
    if unknown:
        raise BenchError(f"no parameters are listed for {', '.join(unknown)}")
    parameters = {}
    for source in decks:
        deck = prepare_deck(source, header, netlist, ROOT, folder / source.name)
        try:
            text = run_ngspice(deck, folder)
        except BenchError as error:
            message = str(error).lower()
            failed_op = "op failed" in message or "operating point" in message
            if source.stem not in RETRY_WITHOUT_NODESETS or not failed_op:
                raise
            print(f"model bench: {error}; running {source.name} again without its node sets", file=sys.stderr)
            text = run_ngspice(without_nodesets(deck), folder)
        expected = DECK_PARAMETERS[source.stem]
        if source.stem.startswith("settling"):
            values = parse_parameters(text, source.name, expected + [START_DRIFT])
            check_start(values.pop(START_DRIFT), source.name)
        else:
            values = parse_parameters(text, source.name, expected)
        merge(parameters, values, source.name)
    return parameters


def single(figures, name, source, last=False):
    values = figures.get(name) or []
    if not values or (len(values) > 1 and not last):
        raise BenchError(f"{source}: expected one {name}, got {len(values)}")
    value = float(values[-1])
    if not math.isfinite(value):
        raise BenchError(f"{source}: {name} is not finite")
    return value


def model_run(testbench, parameters_path, folder, plusargs=()):
    from dacsmoothingfilter import model

    folder.mkdir(parents=True, exist_ok=True)
    try:
        return model.run(testbench, str(parameters_path), str(folder), list(plusargs))
    except Exception as error:
        raise BenchError(f"{testbench} in {folder}: {error}") from error


def agreement(folder, header, netlist, parameters_path):
    deck = prepare_deck(ROOT / "benches" / "agreement.sp", header, netlist, ROOT, folder / "agreement.sp")
    run_ngspice(deck, folder)
    transistor_db = attenuation.file_attenuation_db(folder / "agreement.txt")

    wave = folder / "tones" / "tones.txt"
    plusargs = [
        f"f1={REFERENCE_HZ:g}",
        f"f2={IMAGE_HZ:g}",
        f"amplitude={TONE_DIFFERENTIAL_V:g}",
        f"stop={TONES_STOP:g}",
        f"wave={wave}",
    ]
    model_run("tb_tones", parameters_path, folder / "tones", plusargs)
    model_db = attenuation.file_attenuation_db(wave)
    print(f"attenuation_db = {model_db:.4f}")
    print(f"attenuation_transistor_db = {transistor_db:.4f}")
    print(f"attenuation_error_db = {abs(model_db - transistor_db):.4f}")


def calibration_cases(folder, parameters_path):
    for index, (name, plusargs) in enumerate(CASES):
        source = f"{name} ({' '.join(plusargs)})"
        figures = model_run("tb_calibration", parameters_path, folder / f"case{index}", plusargs)
        # after an en pulse the second calibration is the one judged
        recalibrated = name == "recal_offset_mv"
        print(f"{name} = {single(figures, 'offset_mv', source, last=recalibrated):.4f}")
        if recalibrated:
            print(f"recal_done_us = {single(figures, 'done_us', source, last=True):.4f}")


def main():
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    nominal = not os.environ.get("SIGNOFF_SEED", "")

    parameters = block_parameters(folder, header, netlist)
    parameters_path = folder / "model_params.txt"
    write_parameters(parameters, parameters_path)

    figures = model_run("tb_calibration", parameters_path, folder / "calibration")
    print(f"offset_mv = {single(figures, 'offset_mv', 'tb_calibration'):.4f}")
    print(f"untrimmed_mv = {single(figures, 'untrimmed_mv', 'tb_calibration'):.4f}")

    if nominal:
        agreement(folder, header, netlist, parameters_path)
        calibration_cases(folder, parameters_path)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError, ImportError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
