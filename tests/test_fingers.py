import pytest

from dacsmoothingfilter.fingers import merge, number

FINGER = "X{} {} g {} b sg13_lv_nmos ad=0.5p pd=3u as=0.25p ps=1.5u w=2u l=0.13u"


def test_parallel_fingers_in_either_order_become_one():
    lines = [FINGER.format(0, "d", "s"), FINGER.format(1, "s", "d"), "Cw0 d s 1e-15", FINGER.format(2, "d", "s")]
    merged = merge(lines)
    assert merged[1] == "Cw0 d s 1e-15"
    fields = dict(field.split("=") for field in merged[0].split()[6:])
    assert merged[0].split()[:6] == ["X0", "d", "g", "s", "b", "sg13_lv_nmos"]
    assert number(fields["w"]) == pytest.approx(6e-6)
    # X1 is written the other way round, so its as and ps lie on d and its ad and pd on s
    assert number(fields["ad"]) * 1e12 == pytest.approx(1.25)
    assert number(fields["as"]) * 1e12 == pytest.approx(1.0)
    assert number(fields["pd"]) == pytest.approx(7.5e-6)
    assert number(fields["ps"]) == pytest.approx(6.0e-6)
    assert fields["ng"] == "3"
    assert len(merged) == 2


def test_other_length_gate_or_net_stays_apart():
    lines = [
        FINGER.format(0, "d", "s"),
        FINGER.format(1, "d", "s").replace("l=0.13u", "l=0.2u"),
        FINGER.format(2, "d", "s").replace(" g ", " h "),
        FINGER.format(3, "d", "t"),
    ]
    assert len(merge(lines)) == 4


def test_shorted_dummy_is_dropped():
    lines = ["X0 t t t t sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=1u l=0.3u", FINGER.format(1, "d", "s")]
    merged = merge(lines)
    assert len(merged) == 1 and merged[0].startswith("X1 ")


@pytest.mark.parametrize("line", ["X0 d g s b sg13_lv_nmos w=1u l=0.13u", "X0 d g s b sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1q l=0.1u"])
def test_garbled_device_raises(line):
    with pytest.raises(ValueError):
        merge([line])


def test_schematic_sets_drain_and_source():
    schematic = ["xm1 d g s b sg13_lv_nmos w=4u l=0.13u ng=2 as=1p ad=0.5p ps=3u pd=1.5u"]
    lines = [FINGER.format(0, "s", "d"), FINGER.format(1, "d", "s")]
    merged = merge(lines, schematic)
    fields = merged[0].split()
    assert fields[1:5] == ["d", "g", "s", "b"]
    values = dict(field.split("=") for field in fields[6:])
    # both fingers carry ad=0.5p and as=0.25p as Magic gave them, whichever way round
    assert (number(values["ad"]) + number(values["as"])) * 1e12 == pytest.approx(1.5)


@pytest.mark.parametrize("schematic", [[], ["xm1 d g s b sg13_lv_nmos w=4u l=0.13u ng=2 as=1p ad=1p ps=3u pd=3u"]])
def test_reversed_finger_keeps_its_junctions_on_their_nets(schematic):
    lines = [
        "X0 d g s b sg13_lv_nmos ad=0.4p pd=2u as=0.1p ps=1u w=2u l=0.13u",
        "X1 s g d b sg13_lv_nmos ad=0.2p pd=4u as=0.8p ps=8u w=2u l=0.13u",
    ]
    fields = merge(lines, schematic)[0].split()
    assert fields[1:5] == ["d", "g", "s", "b"]
    values = dict(field.split("=") for field in fields[6:])
    assert number(values["ad"]) * 1e12 == pytest.approx(1.2)
    assert number(values["as"]) * 1e12 == pytest.approx(0.3)
    assert number(values["pd"]) == pytest.approx(10e-6)
    assert number(values["ps"]) == pytest.approx(5e-6)


def test_schematic_order_with_the_first_finger_reversed():
    schematic = ["xm1 d g s b sg13_lv_nmos w=4u l=0.13u ng=2 as=1p ad=1p ps=3u pd=3u"]
    lines = [
        "X0 s g d b sg13_lv_nmos ad=0.2p pd=4u as=0.8p ps=8u w=2u l=0.13u",
        "X1 d g s b sg13_lv_nmos ad=0.4p pd=2u as=0.1p ps=1u w=2u l=0.13u",
    ]
    fields = merge(lines, schematic)[0].split()
    assert fields[:5] == ["X0", "d", "g", "s", "b"]
    values = dict(field.split("=") for field in fields[6:])
    assert number(values["ad"]) * 1e12 == pytest.approx(1.2)
    assert number(values["as"]) * 1e12 == pytest.approx(0.3)
