"""Tests of the datasheet generator's readers and tables on small cases with known answers."""
import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
RUN = "run T, test case"

_spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(datasheet)
SheetError = datasheet.SheetError


def build(folder=CASES / "run"):
    return datasheet.Build(folder, CASES / "core", CASES / "config.toml", RUN)


def copied(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "run", folder)
    return folder


def columns(markdown):
    """A Markdown table as {first cell: {header: cell}}."""
    lines = [line for line in markdown.splitlines() if line.startswith("|")]
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    rows = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        rows[cells[0]] = dict(zip(header, cells))
    return rows


# corner columns

def test_pin_figures_land_in_their_corner_columns():
    text = datasheet.pins_block(build())
    assert RUN in text
    assert "control and sl_driver from their schematics" in text
    rows = columns(text)
    assert rows["din[15:0] hold"]["ss (1.08 V, -40 C)"] == "-284.7 ps"
    assert rows["din[15:0] hold"]["ff (1.32 V, 85 C)"] == "-341.5 ps"
    assert rows["search, write setup"]["ss (1.08 V, -40 C)"] == "331.5 ps"
    assert rows["worst hold"]["ss (1.08 V, -40 C)"] == "12.5 ps"
    assert rows["worst hold"]["ff (1.32 V, 85 C)"] == "-227.7 ps"


def test_search_time_lands_in_its_corner_column():
    values = datasheet.read_values(CASES / "run" / "spec" / "values.csv")
    worst = datasheet.worst_by_corner(values, "search_time", "case", max)
    cells = {corner: datasheet.quantity(value, unit) for corner, (value, _, unit) in worst.items()}
    rows = columns(datasheet.corner_table("figure", ["tt", "ss", "ff"], [("search time", cells)]))
    assert rows["search time"] == {"figure": "search time", "tt": "1.303 ns", "ss": "2.258 ns", "ff": "0.908 ns"}


def test_wake_time_lands_in_its_corner_and_a_missing_corner_fails():
    values = datasheet.read_values(CASES / "run" / "spec" / "values.csv")
    cells = datasheet.corner_cells(values, "wake_time", ["ss", "tt"], "case")
    assert cells == {"ss": "2.324 ns", "tt": "1.380 ns"}
    with pytest.raises(SheetError, match="no wake_time at ff"):
        datasheet.corner_cells(values, "wake_time", ["tt", "ff"], "case")
    with pytest.raises(SheetError, match="no value of row wake_peak"):
        datasheet.corner_cells(values, "wake_peak", ["tt"], "case")
    with pytest.raises(SheetError, match="2 values of match_margin at tt"):
        datasheet.corner_cells(values, "match_margin", ["tt"], "case")


def test_worst_sample_is_picked_in_either_order():
    values = datasheet.read_values(CASES / "run" / "spec" / "values.csv")
    worst = datasheet.worst_by_corner(values, "match_margin", "case", min)
    # the lower sample comes second at tt and first at ss
    assert worst["tt"] == (535.5, 2, "mV")
    assert worst["ss"] == (479.9, 2, "mV")


def test_a_corner_without_its_figure_fails():
    with pytest.raises(SheetError, match="ff"):
        datasheet.corner_table("figure", ["tt", "ss", "ff"], [("search time", {"tt": "1 ns", "ss": "2 ns"})])


# missing files and figures

def test_a_missing_figure_fails(tmp_path):
    folder = copied(tmp_path)
    log = folder / "spec" / "pins" / "ff" / "command.log"
    log.write_text("".join(line for line in log.read_text().splitlines(True) if not line.startswith("hold_trim_ps")))
    with pytest.raises(SheetError, match="hold_trim_ps"):
        datasheet.pins_block(build(folder))


def test_a_missing_file_fails(tmp_path):
    folder = copied(tmp_path)
    (folder / "spec" / "pins" / "ss" / "header.spice").unlink()
    with pytest.raises(SheetError, match="cannot read"):
        datasheet.pins_block(build(folder))


def test_a_missing_bench_fails():
    with pytest.raises(SheetError, match="search bench is not in this run"):
        build().corners("search")


def test_a_missing_row_fails():
    values = datasheet.read_values(CASES / "run" / "spec" / "values.csv")
    with pytest.raises(SheetError, match="se_slack"):
        datasheet.worst_by_corner(values, "se_slack", "case", min)


# garbled lines

def test_a_garbled_values_line_fails():
    with pytest.raises(SheetError, match="line 3 is garbled"):
        datasheet.read_values(CASES / "values_garbled.csv")


def test_a_garbled_log_line_fails():
    with pytest.raises(SheetError, match="setup_op_ps = 33 1.5"):
        datasheet.read_printed(CASES / "command_garbled.log")


def test_a_figure_printed_twice_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("hold_ps = -1.0\nhold_ps = -2.0\n")
    with pytest.raises(SheetError, match="twice"):
        datasheet.read_printed(log)


# trim deck log

def test_trim_delays_are_read_per_code():
    settled, first = datasheet.read_trim_delays(CASES / "trim_run.log")
    assert settled[0] == pytest.approx(300e-12)
    assert settled[9] - settled[8] == pytest.approx(60e-12)
    assert settled[15] == pytest.approx(1130e-12)
    assert first[15] - settled[15] == pytest.approx(1e-12)


def test_a_missing_code_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("".join(line for line in (CASES / "trim_run.log").read_text().splitlines(True)
                           if not line.startswith("delay_settled_c7_")))
    with pytest.raises(SheetError, match=r"settled delay at codes \[7\]"):
        datasheet.read_trim_delays(log)


def test_a_garbled_delay_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text((CASES / "trim_run.log").read_text().replace("delay_first_c4_ps = 521", "delay_first_c4_ps = nan"))
    with pytest.raises(SheetError, match="garbled"):
        datasheet.read_trim_delays(log)


# flag timing

def test_flag_timing_from_a_known_wave():
    # edges at 2, 12 and 22 ns; the fast change after the first edge is left out
    wave = datasheet.read_wave(CASES / "flags_wave.dat", ["clk"] + [f"match[{word}]" for word in range(16)])
    timing = datasheet.flag_timing(wave, 1.2)
    assert timing.period == pytest.approx(10e-9, abs=1e-15)
    assert timing.earliest == pytest.approx(1.20e-9, abs=1e-14)
    assert timing.latest == pytest.approx(1.30e-9, abs=1e-14)
    assert timing.searches == 2


def test_traced_search_is_the_edge_before_the_fall():
    wave = datasheet.read_wave(CASES / "flags_wave.dat", ["clk"] + [f"match[{word}]" for word in range(16)])
    assert datasheet.traced_edge(wave, 1.2, 5) == pytest.approx(12e-9, abs=1e-14)
    assert datasheet.traced_edge(wave, 1.2, 3) == pytest.approx(22e-9, abs=1e-14)
    with pytest.raises(SheetError, match="falls 0 times"):
        datasheet.traced_edge(wave, 1.2, 0)


# netlists, conditions, sign-off rows

def test_netlist_words():
    extracted = datasheet.read_cells(CASES / "cells_extracted.spice")
    assert datasheet.netlist_words(extracted) == (
        "extracted cam_core with the other blocks from their schematics", "extracted core")
    schematic = datasheet.read_cells(CASES / "run" / "spec" / "pins" / "ss" / "cells.spice")
    assert datasheet.netlist_words(schematic) == ("control and sl_driver from their schematics", "schematic")


def test_conditions_take_the_last_temperature(tmp_path):
    header = tmp_path / "run.sp"
    header.write_text(".temp -40\n.param vdd=1.08\n.temp 27\n")
    assert datasheet.read_conditions(header) == datasheet.Conditions(1.08, 27.0)
    header.write_text(".temp 27\n")
    with pytest.raises(SheetError, match="vdd"):
        datasheet.read_conditions(header)


def test_row_statuses():
    statuses = datasheet.row_statuses(build())
    assert statuses["search_time"][0] == "met"
    assert statuses["pin_hold"] == ("missed", "12.5 ps (at most 0) at ss; 2 values from -227.7 to 12.5")
    assert statuses["model_search_time"] == ("pending", "the model is not built yet")
    assert statuses["standby_leakage"] == ("missed (stretch)", "2.8704 uA (at most 2) at ff")


def test_a_row_without_status_fails(tmp_path):
    folder = copied(tmp_path)
    report = folder / "report.json"
    report.write_text(report.read_text().replace("stretch row standby_leakage", "stretch row other_row"))
    with pytest.raises(SheetError, match="standby_leakage"):
        datasheet.row_statuses(build(folder))


def test_later_figures_only_when_present(tmp_path):
    text = datasheet.later_block(build(), "model")
    assert text == f"search.model_error_pct (row model_search_time): not in {RUN}."

    folder = copied(tmp_path)
    values = folder / "spec" / "values.csv"
    values.write_text(values.read_text() + "model_search_time,ss,7.31,%,schematic\n")
    rows = columns(datasheet.later_block(build(folder), "model"))
    assert rows["model_search_time"]["where"] == "ss"
    assert rows["model_search_time"]["value"] == "7.3 %"
    assert rows["model_search_time"]["netlist"] == "model against the extracted core"


# standby current

def test_standby_rows_keep_awake_and_asleep_apart():
    rows = columns(datasheet.table(["figure", "bench", "corner", "value", "netlist"], datasheet.standby_rows(build())))
    awake = rows["supply current, clk stopped low, awake"]
    asleep = rows["supply current, clk stopped low, sleep high"]
    assert awake["value"] == "11.406 uA"
    assert asleep["value"] == "2.870 uA"
    assert awake["corner"] == asleep["corner"] == "ff (1.32 V, 85 C)"
    assert awake["netlist"] == "extracted core"


def test_a_missing_awake_figure_fails(tmp_path):
    folder = copied(tmp_path)
    log = folder / "spec" / "standby" / "ff" / "command.log"
    log.write_text("".join(line for line in log.read_text().splitlines(True) if not line.startswith("awake_")))
    with pytest.raises(SheetError, match="awake_leakage_ua"):
        datasheet.standby_rows(build(folder))


# markers

def test_blocks_replace_their_markers_only():
    text = datasheet.replace_blocks((CASES / "sheet.md").read_text(), {"first": "| a |\n|---|\n| 1 |", "second": "B"})
    assert "old table" not in text
    assert "<!-- generated: first -->\n| a |\n|---|\n| 1 |\n<!-- end: first -->" in text
    assert "<!-- generated: second -->\nB\n<!-- end: second -->" in text
    assert text.startswith("# Sheet\n\nText before.") and text.endswith("Text after.\n")


def test_a_missing_or_unpaired_marker_fails():
    text = (CASES / "sheet.md").read_text()
    with pytest.raises(SheetError, match="third"):
        datasheet.replace_blocks(text, {"first": "A", "second": "B", "third": "C"})
    with pytest.raises(SheetError, match="second"):
        datasheet.replace_blocks(text, {"first": "A"})
    with pytest.raises(SheetError, match="do not pair up"):
        datasheet.replace_blocks(text.replace("<!-- end: second -->", ""), {"first": "A", "second": "B"})


def test_clock_edges_take_picosecond_scatter_and_refuse_a_skipped_edge():
    time = np.linspace(0, 40e-9, 40001)
    edges = [2e-9, 12e-9 + 1.2e-12, 22e-9, 32e-9 - 0.8e-12]
    clk = np.zeros_like(time)
    for edge in edges:
        clk[(time >= edge) & (time < edge + 5e-9)] = 1.2
    found, period = datasheet.clock_edges(time, clk, 1.2)
    assert len(found) == 4
    assert period == pytest.approx(10e-9, abs=2e-12)
    late = clk.copy()
    late[(time >= 12e-9) & (time < 12.05e-9)] = 0.0
    with pytest.raises(datasheet.SheetError):
        datasheet.clock_edges(time, late, 1.2)
