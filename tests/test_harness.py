import pytest

from centam import harness
from centam.harness import KEY, Cycle, Run, hits, trim_words


def test_trim_words_miss_key_in_one_bit_each():
    words = trim_words()
    assert len(words) == 16
    for i, word in enumerate(words):
        assert word ^ KEY == 1 << i
    assert bin(KEY).count("1") == 8


def test_hits_marks_equal_words_only():
    words = [0x1234, 0xABCD, 0x1234] + [0] * 13
    assert hits(words, 0x1234) == 0b101
    assert hits(words, 0xABCD) == 0b010
    assert hits(words, 0x1235) == 0
    assert hits(trim_words(), KEY) == 0
    assert hits(trim_words(), KEY ^ (1 << 15)) == 1 << 15


def test_pwl_edges_are_50_ps_and_skip_repeats():
    text = harness._pwl([(0.0, "0"), (2e-9, "supply"), (3e-9, "supply"), (7e-9, "0")], "x")
    assert text.startswith("Vx n_x 0 PWL(0 {0} ")
    assert "2.0000e-09 {0} 2.0500e-09 {supply}" in text
    assert "7.0000e-09 {supply} 7.0500e-09 {0}" in text
    assert "3.0000e-09" not in text


def test_inputs_change_one_ns_after_the_previous_edge():
    run = Run(cycles=[Cycle("search", KEY), Cycle("write", 0xFFFF, 3)], code=5)
    changes = harness._input_changes(run, lambda cycle: harness.level(cycle.op == "write"))
    assert changes == [(0.0, "0"), (harness.FIRST_EDGE + harness.INPUT_DELAY, "supply")]


def test_deck_sets_code_cells_and_clock_hold():
    words = trim_words()
    run = Run(cycles=[Cycle("search", KEY)], code=0b1010, words=words, clock_high_after=0, clock_high_ns=50)
    deck = harness.deck_text(run, "header.spice", "cells.spice")
    assert "Vtrim_1 n_trim_1 0 PWL(0 {supply})" in deck
    assert "Vtrim_0 n_trim_0 0 PWL(0 {0})" in deck
    # word 0 misses KEY in bit 0 only: KEY bit 0 is 1, so the cell stores 0
    assert ".ic v(xdut.xcore.xcell[0]_q)={0} v(xdut.xcore.xcell[0]_qb)={supply}" in deck
    assert ".ic v(xdut.xcore.xcell[1]_q)={supply}" in deck
    # clk falls 50 ns late
    assert "5.7000e-08 {supply} 5.7050e-08 {0}" in deck
    assert run.stop() == pytest.approx(harness.FIRST_EDGE + harness.PERIOD + 50e-9)


def test_cycle_after_clock_hold_is_refused():
    run = Run(cycles=[Cycle("search", KEY), Cycle("idle")], code=0, clock_high_after=0, clock_high_ns=50)
    with pytest.raises(harness.RunError):
        harness.deck_text(run, "header.spice", "cells.spice")


def test_missing_signoff_settings_fail(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TRIM_VDD", "SIGNOFF_TRIM_TEMP", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(harness.RunError):
        harness.corner()
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "one point two")
    monkeypatch.setenv("SIGNOFF_TRIM_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_TRIM_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp")
    with pytest.raises(harness.RunError):
        harness.corner()


def test_simulate_without_header_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(harness.RunError):
        harness.simulate(Run(cycles=[Cycle()], code=0), tmp_path)


def _fake_simulate(table, se_fires=True):
    """A stand-in for ngspice: flags of each code from table, se rising 1 ns after the edge."""
    import numpy as np

    def simulate(run, folder, header=None, netlist=None):
        time = np.linspace(0.0, run.stop(), 200)
        edge = run.edges()[0]
        wave = {"time": time, "clk": np.where(time > edge, 1.2, 0.0)}
        wave["xdut.se"] = np.where((time > edge + 1e-9) & se_fires, 1.2, 0.0)
        word = table[run.code]
        for i in range(16):
            wave[f"match[{i}]"] = np.where(time > edge + 1.2e-9, 1.2 * ((word >> i) & 1), 0.0)
        return harness.Result(wave, 1.0, folder)
    return simulate


def test_sweep_stops_at_first_pass_and_controller_adds_guard(monkeypatch, tmp_path):
    table = {0: 0xFFFF, 1: 0x0104, 2: 0x0000, 3: 0x0000}
    monkeypatch.setattr(harness, "simulate", _fake_simulate(table))
    code, first_pass, cpu = harness.trimmed_code(tmp_path, 1.2, 27, lambda text: None)
    assert (code, first_pass) == (5, 2)
    assert sorted(int(key) for key in __import__("json").loads((tmp_path / "sweep.json").read_text())) == [0, 1, 2]


def test_sweep_with_no_pass_fails(monkeypatch, tmp_path):
    table = {code: 0x0001 for code in range(16)}
    monkeypatch.setattr(harness, "simulate", _fake_simulate(table))
    with pytest.raises(harness.RunError):
        harness.trimmed_code(tmp_path, 1.2, 27, lambda text: None)


def test_sweep_without_sense_enable_fails(monkeypatch, tmp_path):
    table = {code: 0x0000 for code in range(16)}
    monkeypatch.setattr(harness, "simulate", _fake_simulate(table, se_fires=False))
    with pytest.raises(harness.measure.MeasureError):
        harness.trimmed_code(tmp_path, 1.2, 27, lambda text: None)


def test_aborted_transient_in_log_fails():
    # as ngspice 45 printed it at ss: capital T, exit code 0
    text = ('doAnalyses: TRAN:  Timestep too small; time = 3.98527e-07, timestep = 6.25e-22: trouble with node "clk"\n'
            "\ntran simulation(s) aborted\n\nNo. of Data Rows : 4752\nngspice-45 done\n")
    with pytest.raises(harness.RunError):
        harness.check_log(text)


def test_clean_log_passes():
    harness.check_log("Circuit: * centam macro run, code 5\nNo. of Data Rows : 4752\nngspice-45 done\n")


def test_error_line_in_log_fails():
    with pytest.raises(harness.RunError):
        harness.check_log("Error: unknown subckt: xdut\n")
