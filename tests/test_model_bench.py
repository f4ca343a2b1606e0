import pytest

import model_bench
from model_bench import BenchError, parse_parameters, prepare_deck, write_parameters

OTA_NAMES = model_bench.DECK_PARAMETERS["ota"]

# a deck's log with ngspice's own lines around the echoed parameters
OTA_LOG = """
Circuit: ota gain and offset of int1, int2 and int3 for the model
Doing analysis at TEMP = -20.000000 and TNOM = 27.000000
No. of Data Rows : 1
vos1 = 0.00189851
vos3 = -0.000301608
vos2 = -1.4E-03
supply              =  1.080000e+00
a1 = 4709.02
a2 = 4639.87
a3 = 4378.7
"""


def test_deck_output():
    values = parse_parameters(OTA_LOG, "ota.sp", OTA_NAMES)
    assert values == {
        "vos1": 0.00189851,
        "vos3": -0.000301608,
        "vos2": -1.4e-3,
        "a1": 4709.02,
        "a2": 4639.87,
        "a3": 4378.7,
    }


def test_missing_parameter():
    text = OTA_LOG.replace("a2 = 4639.87\n", "")
    with pytest.raises(BenchError, match="a2 not printed"):
        parse_parameters(text, "ota.sp", OTA_NAMES)


def test_empty_value():
    # echo of a vector that a failed run never made
    text = OTA_LOG.replace("vos1 = 0.00189851", "vos1 = ")
    with pytest.raises(BenchError, match="vos1"):
        parse_parameters(text, "ota.sp", OTA_NAMES)


def test_garbled_value():
    text = OTA_LOG.replace("a3 = 4378.7", "a3 = 4378.7.1")
    with pytest.raises(BenchError, match="not a number"):
        parse_parameters(text, "ota.sp", OTA_NAMES)


def test_value_not_finite():
    text = OTA_LOG.replace("a1 = 4709.02", "a1 = nan")
    with pytest.raises(BenchError, match="not finite"):
        parse_parameters(text, "ota.sp", OTA_NAMES)


def test_repeated_parameter():
    with pytest.raises(BenchError, match="twice"):
        parse_parameters(OTA_LOG + "vos3 = 0.001\n", "ota.sp", OTA_NAMES)


def test_deck_that_prints_nothing():
    with pytest.raises(BenchError, match="no parameter"):
        parse_parameters("No. of Data Rows : 1\n", "settling.sp", model_bench.DECK_PARAMETERS["settling"])


def test_simulator_line_of_the_same_form():
    text = OTA_LOG + "TEMP = 27.000000 and TNOM = 27.000000\n"
    assert parse_parameters(text, "ota.sp", OTA_NAMES)["a3"] == 4378.7



def test_parameter_from_two_decks():
    parameters = {"vcmp": 1e-4}
    with pytest.raises(BenchError, match="another deck"):
        model_bench.merge(parameters, {"vcmp": 2e-4}, "comparator.sp")


def test_prepared_deck(tmp_path):
    source = tmp_path / "block.sp"
    source.write_text("block deck\n* signoff header and netlist\n.include $ROOT/netlist/branch.spice\n.end\n")
    target = prepare_deck(source, "/run/header.spice", "/run/cells.spice", "/project", tmp_path / "run.sp")
    assert target.read_text().splitlines() == [
        "block deck",
        ".include /run/header.spice",
        ".include /run/cells.spice",
        ".include /project/netlist/branch.spice",
        ".end",
    ]


def test_deck_without_placeholder(tmp_path):
    source = tmp_path / "block.sp"
    source.write_text("block deck\n.include $ROOT/netlist/branch.spice\n.end\n")
    with pytest.raises(BenchError, match="second line"):
        prepare_deck(source, "h", "n", "/project", tmp_path / "run.sp")


def test_parameter_file(tmp_path):
    path = tmp_path / "model_params.txt"
    write_parameters({"a1": 4709.02, "vos1": -0.0012}, path)
    assert path.read_text() == "a1 4709.02\nvos1 -0.0012\n"


def test_every_block_deck_has_the_placeholder():
    for name in model_bench.DECK_PARAMETERS:
        lines = (model_bench.ROOT / "model" / "decks" / f"{name}.sp").read_text().splitlines()
        assert lines[1] == model_bench.PLACEHOLDER
    lines = (model_bench.ROOT / "benches" / "agreement.sp").read_text().splitlines()
    assert lines[1] == model_bench.PLACEHOLDER


def test_start_still_drifting():
    model_bench.check_start(1.2e-3, "settling.sp")
    with pytest.raises(BenchError, match="still drifts"):
        model_bench.check_start(9.7e-2, "settling.sp")
    with pytest.raises(BenchError, match="still drifts"):
        model_bench.check_start(-6e-3, "settling1.sp")


def test_deck_without_nodesets(tmp_path):
    deck = tmp_path / "ota.sp"
    deck.write_text("ota deck\n.option rshunt=1e12\n.nodeset v(a)=1\n.NODESET v(b)=0.5\n.end\n")
    retry = model_bench.without_nodesets(deck)
    assert retry.read_text().splitlines() == ["ota deck", ".option rshunt=1e12", ".end"]
    with pytest.raises(BenchError, match="no .nodeset"):
        model_bench.without_nodesets(retry)
