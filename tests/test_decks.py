import tomllib
from pathlib import Path

ROOT = Path(__file__).parent.parent


def circuit(name):
    """Element and dot lines up to the shared top, comments and the title left out; the calibration
    deck adds its time-step sources after it, which draw no mismatch."""
    lines = (ROOT / "benches" / name).read_text().splitlines()[1:]
    body = lines[: lines.index(".include $ROOT/benches/calibration_top.spice") + 1]
    return [line for line in body if line.strip() and not line.startswith("*")]


def configuration(path):
    with open(ROOT / path, "rb") as file:
        return tomllib.load(file)


# signoff draws mismatch in the order of instances, so sample k of the untrimmed record is the
# calibration bench's sample k only with the same circuit, cells and options


def test_untrimmed_deck_is_the_calibration_circuit():
    assert circuit("untrimmed.sp") == circuit("calibration.sp")
    top = (ROOT / "benches" / "calibration_top.spice").read_text().splitlines()
    assert any(line.startswith("xip ") for line in top)
    assert ".include $ROOT/benches/filter_tolerance.spice" in top


def test_records_simulate_what_the_sign_off_simulates():
    sign_off = configuration("signoff/dacsmoothingfilter.toml")
    records = configuration("records/records.toml")
    for key in ("include", "library", "cell", "spice"):
        assert records[key] == sign_off[key], key
