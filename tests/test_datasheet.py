"""Tests of the datasheet generator and the frame picture."""

import json
import shutil
from pathlib import Path

import pytest

from lissar import datasheet, frame_plot, provenance

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RUN = CASES / "datasheet_run"


def generate(tmp_path, run=RUN, pending=CASES / "datasheet_pending", extra=()):
    out = tmp_path / "doc" / "datasheet.md"
    code = datasheet.main(["--run", f"datasheet_case={run}", "--configs", str(CASES), "--pending", str(pending),
                           "--out", str(out), "--command", "test", *extra])
    return code, out


def copied_run(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    shutil.copy(provenance.stamp_path(RUN), provenance.stamp_path(run))
    return run


def restamp(run, **changes):
    """Stamp a run folder as a finished run of its present files, with the given keys changed."""
    stamp = json.loads(provenance.stamp_path(run).read_text())
    for name in provenance.RESULTS:
        stamp[name] = provenance.digest(run / name)
    stamp.update(changes)
    provenance.stamp_path(run).write_text(json.dumps(stamp))


def results(text):
    """Cells of the results table by row name."""
    section = text.split("## Results", 1)[1].split("The rows measure", 1)[0]
    rows = {}
    for line in section.splitlines():
        cells = datasheet.split_cells(line)
        if cells and cells[0].startswith("`"):
            rows[cells[0].strip("`")] = cells
    return rows


# signoff's files

def test_table_is_read_with_its_header():
    print("reading the typed spec table")
    rows = datasheet.parse_table((RUN / "spec" / "table.md").read_text())
    assert len(rows) == 7
    assert rows[0]["Row"] == "closed-loop gain of the residue transfer"
    assert rows[0]["Worst"] == "0.953" and rows[0]["Where"] == "ss_hot"
    assert rows[4]["Status"] == "not measured"


def test_garbled_table_line_fails():
    print("refusing a table row that lost a cell")
    with pytest.raises(datasheet.DatasheetError, match="line 4"):
        datasheet.parse_table((CASES / "datasheet_table_garbled.md").read_text())


def test_table_without_its_header_or_with_a_word_for_a_figure_fails():
    print("refusing a table with no header, and a worst figure that is no number")
    lines = (RUN / "spec" / "table.md").read_text().splitlines()
    with pytest.raises(datasheet.DatasheetError, match="header"):
        datasheet.parse_table("\n".join(lines[1:]))
    with pytest.raises(datasheet.DatasheetError, match="Worst"):
        datasheet.parse_table("\n".join(lines[:3] + [lines[3].replace("104.02 | deg", "high | deg", 1)]))


def test_values_are_read_as_numbers():
    print("reading the typed values")
    values = datasheet.parse_values((RUN / "spec" / "values.csv").read_text())
    assert len(values) == 14
    assert values[1] == ("gain", "ss_hot", pytest.approx(0.953), "", "schematic")
    assert values[8][4] == "layout"


def test_garbled_values_fail():
    print("refusing a value that is no number, a short line and a wrong header")
    with pytest.raises(datasheet.DatasheetError, match="line 3"):
        datasheet.parse_values((CASES / "datasheet_values_garbled.csv").read_text())
    with pytest.raises(datasheet.DatasheetError, match="fields"):
        datasheet.parse_values("row,where,value,unit,netlist\ngain,tt,0.95\n")
    with pytest.raises(datasheet.DatasheetError, match="header"):
        datasheet.parse_values("row,value\ngain,0.95\n")
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        datasheet.parse_values("row,where,value,unit,netlist\ngain,tt,nan,,schematic\n")


def test_pending_list_and_its_keys():
    print("reading the pending list and matching its keys")
    pending = datasheet.parse_pending((CASES / "datasheet_pending").read_text())
    assert len(pending) == 3
    assert datasheet.pending_reason(pending, "datasheet_case", "error").startswith("tool:")
    assert datasheet.pending_reason(pending, "datasheet_case", "sndr_stretch") == "the real-number model is not built yet"
    assert datasheet.pending_reason(pending, "datasheet_case", "error_typical") is None
    assert datasheet.pending_reason(pending, "other", "error") is None


def test_garbled_pending_line_fails():
    print("refusing a pending row without its reason")
    with pytest.raises(datasheet.DatasheetError, match="line 2"):
        datasheet.parse_pending((CASES / "datasheet_pending_garbled").read_text())


def test_rows_with_the_same_words_are_joined_in_order():
    print("joining two table rows with the same words to their rows in order")
    rows = datasheet.spec_rows(datasheet.load_configuration(CASES / "datasheet_case.toml"), "datasheet_case")
    table = datasheet.parse_table((RUN / "spec" / "table.md").read_text())
    datasheet.attach(rows, table, datasheet.parse_values((RUN / "spec" / "values.csv").read_text()), "case")
    by_name = {row.name: row for row in rows}
    assert by_name["error_typical"].table["Status"] == "met on the schematic"
    assert by_name["error"].table["Status"] == "not measured"
    assert by_name["gain_max"].table["Worst"] == "1.004"
    assert by_name["sndr"].table is None
    assert [row.name for row in rows][:4] == ["gain", "margin", "margin_stretch", "gain_max"]


def test_table_row_of_another_configuration_fails():
    print("refusing a table row that no [[spec]] row has")
    rows = datasheet.spec_rows(datasheet.load_configuration(CASES / "datasheet_case.toml"), "datasheet_case")
    table = datasheet.parse_table(datasheet.markdown_table(datasheet.TABLE_HEADER,
                                                           [("loop area", "at most 1", "2", "", "tt", "2", "2", "met")]))
    with pytest.raises(datasheet.DatasheetError, match="loop area"):
        datasheet.attach(rows, table, [], "case")


def test_limits_in_words():
    print("writing each kind of limit")
    row = datasheet.Row("r", "b.f", "", "dB", False, (64, None), "c")
    assert datasheet.limit_text(row) == "at least 64 dB"
    row.limit = (None, -70)
    assert datasheet.limit_text(row) == "at most -70 dB"
    row.limit = (0.93, 0.99)
    assert datasheet.limit_text(row) == "0.93 to 0.99 dB"
    row.limit = (None, None)
    assert datasheet.limit_text(row) == "none, reported"


# Ports

def test_ports_of_the_tree():
    print("reading the ports of the analog top and of the logic")
    analog = datasheet.analog_ports(datasheet.ANALOG_TOP.read_text())
    assert analog[:5] == ["inp", "inn", "vref", "clk", "clk_logic"] and analog[-2:] == ["vdd", "vss"]
    assert len(analog) == 37
    control = datasheet.control_ports(datasheet.CONTROL.read_text())
    assert (("output", 15, "msb") in control) and (("input", 1, "rst_n") in control)
    outputs = {name for direction, _, name in control if direction == "output"}
    rows = datasheet.analog_pin_rows(analog, outputs)
    assert ("msb14 to msb0", "input", datasheet.CONTROL_INPUT) in rows


def test_port_without_words_fails():
    print("refusing a port the datasheet cannot describe")
    text = ".subckt lissar_analog inp inn vref clk\n+ trim vdd vss\n.ends\n"
    with pytest.raises(datasheet.DatasheetError, match="trim"):
        datasheet.analog_pin_rows(datasheet.analog_ports(text), set())
    with pytest.raises(datasheet.DatasheetError, match="port"):
        datasheet.control_ports("module lissar_ctrl (\n    input logic clk,\n    inout wire pad\n);\nendmodule\n")


# The whole generator

def test_datasheet_from_a_typed_run(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(datasheet, "SPECTRUM", tmp_path / "model_spectrum.png")
    code, out = generate(tmp_path, extra=["--allow-missing-plot"])
    printed = capsys.readouterr()
    print(printed.out)
    assert code == 0, printed.err
    assert "datasheet: wrote" in printed.out and "datasheet_case: 7 rows" in printed.out

    text = out.read_text()
    assert text.startswith("# lissar datasheet\n")
    assert "generated by `test`" in text and "SIGNOFF OPEN" in text
    rows = results(text)
    assert rows["gain"][1:] == ["at least 0.93", "0.953", "ss_hot", "schematics, sampler extracted", "met"]
    assert rows["error_typical"][4:] == ["extracted layout", "met"]
    assert rows["power"][4] == "schematics"
    assert "commit d40e44af437f" in text and "Not for release" not in text
    assert rows["error"][5].startswith("pending: tool:")
    assert rows["sndr"][5] == "pending: the real-number model is not built yet"
    assert rows["gain_max"][5] == "unmet on the schematic"
    assert rows["margin_stretch"][5] == "unmet on the schematic (stretch, gates nothing)"
    assert "| logic, routed, from OpenSTA with simulated activity | 20.2 uW |" in text
    assert "| rest of the analog top, from VDD | 7.3 uW |" in text
    assert "| asleep: total | 49.4 uW |" in text
    assert "| total | 71.4 uW |" in text
    assert "read with no load on clk_logic" in text and "0.52 uW for 30 fF at 1.2 V" in text
    assert "model_spectrum.png` was not there" in text
    link = text.split("![Outputs of lissar_ctrl over one frame](", 1)[1].split(")", 1)[0]
    assert (out.parent / link).resolve() == datasheet.TIMING.resolve()


def test_rows_absent_from_a_partial_run_are_not_measured(tmp_path, monkeypatch):
    print("dropping rows from the run: they must read as not measured, never as met")
    monkeypatch.setattr(datasheet, "SPECTRUM", datasheet.LAYOUT)
    run = copied_run(tmp_path)
    table = (run / "spec" / "table.md").read_text().splitlines()
    (run / "spec" / "table.md").write_text("\n".join(table[:3]) + "\n")
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ngain,tt,0.957,,schematic\n")
    restamp(run)
    code, out = generate(tmp_path, run=run)
    assert code == 0
    rows = results(out.read_text())
    assert rows["gain"][5] == "met"
    for name in ("margin", "gain_max", "power", "error_typical"):
        assert rows[name][5] == "not measured in this run", rows[name]
    assert rows["error"][5].startswith("pending:")


@pytest.mark.parametrize("lost", ["spec/table.md", "spec/values.csv"])
def test_missing_run_file_fails_and_writes_nothing(tmp_path, lost, capsys):
    print(f"removing {lost} from the run")
    run = copied_run(tmp_path)
    (run / lost).unlink()
    code, out = generate(tmp_path, run=run, extra=["--allow-missing-plot"])
    assert code == 1
    assert "missing" in capsys.readouterr().err
    assert not out.exists() and not out.with_suffix(".md.partial").exists()


@pytest.mark.parametrize("file, garbled", [("spec/table.md", "datasheet_table_garbled.md"),
                                           ("spec/values.csv", "datasheet_values_garbled.csv")])
def test_garbled_run_file_fails_and_keeps_the_old_datasheet(tmp_path, file, garbled):
    print(f"garbling {file}")
    run = copied_run(tmp_path)
    shutil.copy(CASES / garbled, run / file)
    out = tmp_path / "doc" / "datasheet.md"
    out.parent.mkdir()
    out.write_text("old datasheet\n")
    code, _ = generate(tmp_path, run=run, extra=["--allow-missing-plot"])
    assert code == 1
    assert out.read_text() == "old datasheet\n"


def test_garbled_pending_list_or_report_fails(tmp_path):
    print("garbling the pending list, then report.json")
    code, out = generate(tmp_path, pending=CASES / "datasheet_pending_garbled", extra=["--allow-missing-plot"])
    assert code == 1 and not out.exists()
    run = copied_run(tmp_path)
    (run / "report.json").write_text('{"name": "datasheet_case", "verdict": ')
    code, out = generate(tmp_path, run=run, extra=["--allow-missing-plot"])
    assert code == 1 and not out.exists()


def test_missing_spectrum_fails_unless_allowed(tmp_path, monkeypatch, capsys):
    print("taking the spectrum away without --allow-missing-plot")
    monkeypatch.setattr(datasheet, "SPECTRUM", tmp_path / "model_spectrum.png")
    code, out = generate(tmp_path)
    assert code == 1 and not out.exists()
    assert "model_spectrum.png" in capsys.readouterr().err


# Provenance of the run

def test_run_from_a_dirty_tree_is_refused_or_marked(tmp_path, monkeypatch, capsys):
    print("stamping the run as made from a tree with uncommitted changes")
    monkeypatch.setattr(datasheet, "SPECTRUM", datasheet.LAYOUT)
    run = copied_run(tmp_path)
    restamp(run, changed=["spice/buffer.sp"])
    code, out = generate(tmp_path, run=run)
    assert code == 1 and not out.exists()
    assert "uncommitted changes to spice/buffer.sp" in capsys.readouterr().err
    code, out = generate(tmp_path, run=run, extra=["--allow-dirty"])
    assert code == 0
    assert out.read_text().split("\n", 2)[2].startswith("**Not for release.**")


@pytest.mark.parametrize("damage", ["no stamp", "unfinished", "rerun since", "garbled"])
def test_run_without_a_matching_stamp_is_refused(tmp_path, monkeypatch, capsys, damage):
    print(f"run folder with its stamp damaged: {damage}")
    monkeypatch.setattr(datasheet, "SPECTRUM", datasheet.LAYOUT)
    run = copied_run(tmp_path)
    stamp = provenance.stamp_path(run)
    if damage == "no stamp":
        stamp.unlink()
    elif damage == "unfinished":
        text = json.loads(stamp.read_text())
        del text["finished"]
        stamp.write_text(json.dumps(text))
    elif damage == "rerun since":
        values = run / "spec" / "values.csv"
        values.write_text(values.read_text().replace("0.957", "0.958"))
    else:
        stamp.write_text('{"commit": ')
    code, out = generate(tmp_path, run=run)
    assert code == 1 and not out.exists()
    assert "datasheet failed" in capsys.readouterr().err


def test_stamp_records_the_tree_and_the_results(tmp_path):
    print("stamping a run folder of this tree")
    run = tmp_path / "signoff" / "lissar"
    (run / "spec").mkdir(parents=True)
    provenance.begin(run)
    for name in provenance.RESULTS:
        (run / name).write_text(name + "\n")
    provenance.end(run, 0)
    stamp = provenance.check(run)
    assert len(stamp["commit"]) == 40 and stamp["exit"] == 0
    (run / "spec" / "table.md").write_text("another run\n")
    with pytest.raises(provenance.ProvenanceError, match="another run has written"):
        provenance.check(run)


# Frame picture

def test_frame_events_of_the_control_logic():
    print("simulating one frame of lissar_ctrl in Icarus")
    times, values, start, events = frame_plot.frame_events()
    table = {edge: text for edge, _, _, text in events}
    for edge, text in table.items():
        print(f"  {edge}: {text}")
    assert table["rise 0"] == "trk, trk_top, cr_on and buf_on rise; valid falls"
    assert table["rise 2"] == "trk and trk_top fall"
    assert table["fall 2"] == "hold and dac_en rise; buf_on falls; msb and lsb return to mid-scale"
    assert table["rise 3 to 10"] == "cmp_clk rises"
    assert table["rise 11"] == "valid rises; cr_on falls; data takes the new word"
    assert table["fall 11"].startswith("hold and dac_en fall; ph toggles")
    words = [step["data"] for time, step in zip(times, values) if time > start + 11.5 * frame_plot.PERIOD_NS]
    assert words[0] == int(frame_plot.PATTERN, 2)


def test_frame_picture_is_written(tmp_path):
    print("drawing the frame")
    assert frame_plot.main(["--out", str(tmp_path / "frame.png")]) == 0
    assert (tmp_path / "frame.png").read_bytes()[:4] == b"\x89PNG"


def test_garbled_or_unknown_wave_fails():
    print("refusing an unknown value and a short line in the printout")
    good = "wave 1.000 0 0 0 0 0 0 0 0 0 0 0000 0 00"
    assert frame_plot.parse_waves(good)[0] == [1.0]
    with pytest.raises(frame_plot.FrameError, match="unknown or garbled"):
        frame_plot.parse_waves(good.replace(" 0 0 0 0 0 0 0 0 0 0 ", " 0 x 0 0 0 0 0 0 0 0 "))
    with pytest.raises(frame_plot.FrameError, match="fields"):
        frame_plot.parse_waves("wave 1.000 0 0 0")
    with pytest.raises(frame_plot.FrameError, match="no waveform"):
        frame_plot.parse_waves("frame_timing: finished\n")


def test_edges_are_named_from_rise_zero():
    print("naming clock edges, and refusing a move between edges")
    assert frame_plot.edge_name(0.0) == "rise 0"
    assert frame_plot.edge_name(2.5 * frame_plot.PERIOD_NS) == "fall 2"
    assert frame_plot.edge_name(11 * frame_plot.PERIOD_NS) == "rise 11"
    with pytest.raises(frame_plot.FrameError):
        frame_plot.edge_name(3.0)


def test_pattern_must_be_eight_bits():
    with pytest.raises(frame_plot.FrameError):
        frame_plot.bench_text("1011")


def test_row_without_a_limit_is_reported_not_unmet():
    row = datasheet.Row("offset", "c.offset", "", "LSB", True, (None, None), "c",
                        table={"Status": "measured on the schematic (stretch)", "Worst": "0"})
    assert datasheet.status_text(row, {}) == "reported, no limit"


def test_bench_cells_of_decks_and_commands():
    print("cells of a deck bench, a command bench with cells and one without")
    configuration = datasheet.load_configuration(CASES / "datasheet_case.toml")
    configuration["bench"].append({"name": "logic", "command": "python3 -m lissar.logic"})
    assert datasheet.bench_cells(configuration, "loop") == {"sampler", "ota"}
    assert datasheet.bench_cells(configuration, "converter") == {"sampler", "ota"}
    assert datasheet.bench_cells(configuration, "logic") == set()
