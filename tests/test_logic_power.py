"""Tests of the logic power's OpenSTA parser and one run of it."""

from pathlib import Path

import pytest

from lissar import logic_power

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_report_is_read_by_group_and_kind():
    print("reading a complete power table")
    power = logic_power.read_report(case("logic_power_report.txt"))
    assert power["total"] == pytest.approx(4.410903e-05)
    assert power["internal"] == pytest.approx(4.003146e-05)
    assert power["switching"] == pytest.approx(4.040191e-06)
    assert power["leakage"] == pytest.approx(3.737646e-08)
    assert power["sequential"] == pytest.approx(3.688069e-05)
    assert power["combinational"] == pytest.approx(2.932153e-06)
    assert power["clock"] == pytest.approx(4.296186e-06)
    assert power["macro"] == 0 and power["pad"] == 0


@pytest.mark.parametrize("name", ["logic_power_report_garbled.txt", "logic_power_report_no_total.txt"])
def test_broken_report_fails(name):
    print("refusing", name)
    with pytest.raises(logic_power.LogicPowerError):
        logic_power.read_report(case(name))


@pytest.mark.parametrize("old, new", [
    ("2.932153e-06   6.6%", "-NaN   6.6%"),
    ("1.715871e-09", "inf"),
    ("1.345449e-08", "-1.345449e-08"),
    ("Sequential  ", "Registers   "),
    ("100.0%\n", "100.0%\n\n"),
])
def test_report_with_a_bad_field_fails(old, new):
    print(f"refusing a table with {old.strip()!r} turned into {new.strip()!r}")
    text = case("logic_power_report.txt")
    assert text.count(old) == 1
    with pytest.raises(logic_power.LogicPowerError):
        logic_power.read_report(text.replace(old, new))


def test_rows_that_do_not_add_up_fail():
    print("refusing a total that is not the sum of the groups")
    text = case("logic_power_report.txt").replace("4.410903e-05 100.0%", "5.410903e-05 100.0%")
    with pytest.raises(logic_power.LogicPowerError):
        logic_power.read_report(text)


def test_empty_or_doubled_report_fails():
    print("refusing an empty output and one with two tables")
    text = case("logic_power_report.txt")
    with pytest.raises(logic_power.LogicPowerError):
        logic_power.read_report("")
    with pytest.raises(logic_power.LogicPowerError):
        logic_power.read_report(text + text)


def test_annotation_counts_are_read():
    print("reading the activity annotation")
    text = case("logic_power_report.txt")
    assert logic_power.unannotated_pins(text) == 0
    assert logic_power.unannotated_pins(text.replace("unannotated     0", "unannotated    12")) == 12
    with pytest.raises(logic_power.LogicPowerError):
        logic_power.unannotated_pins(text.replace("vcd           656\n", ""))
    with pytest.raises(logic_power.LogicPowerError):
        logic_power.unannotated_pins(text.replace("vcd           656", "vcd           0"))


def test_words_are_counted():
    print("reading the testbench's words")
    text = "logic_power_tb: word 1 is 127\nlogic_power_tb: word 2 is 128\nlogic_power_tb: finished\n"
    assert logic_power.words(text, 2) == [127, 128]
    with pytest.raises(logic_power.LogicPowerError):
        logic_power.words(text, 3)
    with pytest.raises(logic_power.LogicPowerError):
        logic_power.words(text.replace("finished", "stopped"), 2)


def test_logic_power_from_opensta(tmp_path):
    print("synthesising lissar_ctrl and reporting its power over two conversions")
    power = logic_power.logic_power_uw(tmp_path, conversions=2)
    assert 0 < power["total"] < 1000
    assert power["total"] == pytest.approx(power["internal"] + power["switching"] + power["leakage"], rel=1e-3)
