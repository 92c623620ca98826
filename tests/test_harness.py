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
    assert ".option klu\n" in deck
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


def _fake_ngspice(table, se_fires=True, stop=True, echo_shift=0.0, echo_codes=None, low=0.0):
    """A stand-in for the sweep process: flags of each code from table, se rising 1 ns after the edge."""
    import numpy as np

    def ngspice(folder, deck):
        assert "alter vtrim_0 dc" in deck
        folder.mkdir(parents=True, exist_ok=True)
        time = np.linspace(0.0, harness.FIRST_EDGE + harness.SWEEP_NS * 1e-9, 200)
        edge = harness.FIRST_EDGE
        when = edge + (harness.SWEEP_NS - 0.2) * 1e-9
        lines = []
        for code in sorted(table) if echo_codes is None else echo_codes:
            word = table[code]
            columns = {"clk": np.where(time > edge, 1.2, 0.0),
                       "xdut.se": np.where((time > edge + 1e-9) & se_fires, 1.2, 0.0)}
            for i in range(16):
                columns[f"match[{i}]"] = np.where(time > edge + 1.2e-9, 1.2 if (word >> i) & 1 else low, 0.0)
            rows = [" time " + " ".join(f'"{name}"' for name in columns)]
            rows += [" ".join(f"{value:.8e}" for value in [moment] + [columns[name][k] for name in columns])
                     for k, moment in enumerate(time)]
            (folder / harness.sweep_file(code)).write_text("\n".join(rows) + "\n")
            echoed = [float(np.interp(when, time, columns[f"match[{i}]"])) + echo_shift for i in range(16)]
            lines.append(f"sweep {code} flags " + " ".join(f"{value:g}" for value in echoed))
            if word == 0 and stop:
                lines.append(f"sweep passes at {code}")
                break
        return "\n".join(lines) + "\nngspice-45 done\n", 10.0
    return ngspice


@pytest.fixture
def corner_files(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))


def test_sweep_stops_at_first_pass_and_controller_adds_guard(monkeypatch, tmp_path, corner_files):
    table = {0: 0xFFFF, 1: 0x0104, 2: 0x0000, 3: 0x0000}
    monkeypatch.setattr(harness, "ngspice", _fake_ngspice(table))
    code, first_pass, cpu = harness.trimmed_code(tmp_path, 1.2, 27, lambda text: None)
    assert (code, first_pass, cpu) == (5, 2, 10.0)
    sweep = __import__("json").loads((tmp_path / "sweep.json").read_text())
    assert sweep == {"0": 0xFFFF, "1": 0x0104, "2": 0}


def test_sweep_passes_on_flags_just_below_ground(monkeypatch, tmp_path, corner_files):
    table = {0: 0xFFFF, 1: 0x0000}
    monkeypatch.setattr(harness, "ngspice", _fake_ngspice(table, low=-8.4e-9))
    table, cpu = harness.sweep(tmp_path, 1.2, 27, lambda text: None)
    assert table == {0: 0xFFFF, 1: 0x0000}


def test_sweep_with_no_pass_fails(monkeypatch, tmp_path, corner_files):
    table = {code: 0x0001 for code in range(16)}
    monkeypatch.setattr(harness, "ngspice", _fake_ngspice(table))
    with pytest.raises(harness.RunError):
        harness.trimmed_code(tmp_path, 1.2, 27, lambda text: None)


def test_sweep_without_sense_enable_fails(monkeypatch, tmp_path, corner_files):
    table = {code: 0x0000 for code in range(16)}
    monkeypatch.setattr(harness, "ngspice", _fake_ngspice(table, se_fires=False))
    with pytest.raises(harness.RunError):
        harness.trimmed_code(tmp_path, 1.2, 27, lambda text: None)


@pytest.mark.parametrize("fault", ["ran past the pass", "stopped early", "gap", "echo disagrees",
                                   "failed measure", "no output"])
def test_sweep_process_faults_fail(monkeypatch, tmp_path, corner_files, fault):
    table = {0: 0xFFFF, 1: 0x8000, 2: 0x0000, 3: 0x0000}
    fake = {"ran past the pass": dict(stop=False),
            "stopped early": dict(echo_codes=[0]),
            "gap": dict(echo_codes=[0, 2]),
            "echo disagrees": dict(echo_shift=0.01),
            "failed measure": dict(echo_shift=-1000.0),
            "no output": dict(echo_codes=[])}[fault]
    monkeypatch.setattr(harness, "ngspice", _fake_ngspice(table, **fake))
    with pytest.raises(harness.RunError):
        harness.sweep(tmp_path, 1.2, 27, lambda text: None)


def test_sweep_echo_garbled():
    with pytest.raises(harness.RunError):
        harness.sweep_echoes("sweep 0 flags 1.2 1.2\n")
    with pytest.raises(harness.RunError):
        harness.sweep_echoes("sweep 0 flags " + " ".join(["1.2"] * 15 + ["x"]) + "\n")
    with pytest.raises(harness.RunError):
        harness.sweep_echoes("sweep passes at 1\nsweep passes at 2\n")
    echoes, stopped = harness.sweep_echoes("sweep 3 flags " + " ".join(["0"] * 16) + "\nsweep passes at 3\n")
    assert (list(echoes), stopped) == ([3], 3)


def test_sweep_deck_alters_codes_in_order_and_stops_on_low_flags():
    run = Run(cycles=[Cycle("search", KEY)], code=0, supply="trim_vdd", temp="trim_temp", words=trim_words(),
              saves=["xdut.se"], stop_ns=harness.SWEEP_NS)
    deck = harness.sweep_deck_text(run, "header.spice", "cells.spice", 1.2, 6.6e-9)
    assert deck.count("tran 50p 6.8000e-09 0 0.5n uic") == 16
    assert "Vtrim_3 n_trim_3 0 DC {0}" in deck
    # code 5 sets bits 0 and 2
    block = deck[deck.index("* code 5\n"):deck.index("* code 6\n")]
    assert "alter vtrim_0 dc = 1.2\nalter vtrim_1 dc = 0\nalter vtrim_2 dc = 1.2\nalter vtrim_3 dc = 0" in block
    assert "wrdata sweep_05.dat" in block
    assert 'meas tran flag_15 find v("match[15]") at=6.6000e-09' in block
    assert "(flag_7 gt 0.36)" in block
    assert "let flag_3 = -1000\n" in block and "(flag_3 lt -500)" in block
    assert "echo sweep passes at 5\n  quit" in block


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


def test_miss_columns_cover_ten_columns_and_both_stacks():
    columns = [harness.miss_columns(seed) for seed in range(1, 6)]
    assert columns[0] == (15, 14)
    for one, zero in columns:
        assert (KEY >> one) & 1 == 1 and (KEY >> zero) & 1 == 0
    assert len({column for pair in columns for column in pair}) == 10
    assert harness.miss_columns(9) == harness.miss_columns(1)
    for seed in (0, -1, 1.0, "1", True, None):
        with pytest.raises(harness.RunError):
            harness.miss_columns(seed)


@pytest.mark.parametrize("given, header, expected", [("", ".option seed=1 reltol=1e-4 method=gear\n", 1),
                                                     ("3", ".option seed=3 reltol=1e-4\n", 3),
                                                     ("4", "* no seed here\n", 4)])
def test_seed_from_signoff_or_header(monkeypatch, tmp_path, given, header, expected):
    (tmp_path / "header.spice").write_text(header)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_SEED", given)
    assert harness.seed() == expected


@pytest.mark.parametrize("given, header", [("", "* no seed here\n"), ("2", ".option seed=3\n"), ("x", "* none\n"),
                                           ("", ".option seed=0\n")])
def test_seed_missing_or_conflicting_fails(monkeypatch, tmp_path, given, header):
    (tmp_path / "header.spice").write_text(header)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_SEED", given)
    with pytest.raises(harness.RunError):
        harness.seed()


def test_macro_ports_follow_the_macro_port_order():
    ports = harness.macro_ports()
    assert len(ports) == 67
    assert ports[:4] == ["clk", "search", "write", "din[15]"]
    assert ports[19:35] == [f"mask[{i}]" for i in range(14, -1, -1)] + ["addr[3]"]
    assert ports[37:43] == ["addr[0]", "trim[3]", "trim[2]", "trim[1]", "trim[0]", "sleep"]
    assert ports[43] == "match[15]" and ports[58] == "match[0]"
    assert ports[59:] == ["hit", "hit_addr[3]", "hit_addr[2]", "hit_addr[1]", "hit_addr[0]", "multi", "vdd", "0"]
    assert harness.macro_ports("flag_{}")[43] == "flag_15"


def fake_spice(outcomes):
    """An ngspice stand-in: each call takes the next outcome, a StepStop's CPU or a run's CPU, and keeps the deck."""
    decks = []

    def run(folder, deck, allowed=()):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(deck)
        (folder / "ngspice.log").write_text("log\n")
        decks.append(deck)
        kind, cpu = outcomes.pop(0)
        if kind == "stop":
            raise harness.StepStop("ngspice: 'timestep too small'", cpu)
        (folder / "wave.dat").write_text("time clk\n0 0\n1e-9 1.2\n")
        return "ngspice-45 done\n", cpu
    return run, decks


def test_stopped_transient_runs_again_at_the_step_limit(monkeypatch, tmp_path, corner_files):
    run_spice, decks = fake_spice([("stop", 30.0), ("run", 100.0)])
    monkeypatch.setattr(harness, "ngspice", run_spice)
    run = Run(cycles=[Cycle()], code=0, reltol="1e-3", chgtol="1e-13")
    result = harness.simulate(run, tmp_path / "function")
    assert result.cpu_s == 130.0 and result.reruns == 1
    assert "tran 50p 1.2000e-08 0 0.5n uic" in decks[0] and ".option chgtol=1e-13" in decks[0]
    assert "tran 50p 1.2000e-08 0 0.05n uic" in decks[1] and "chgtol" not in decks[1]
    assert (tmp_path / "function" / "ngspice.stopped.log").exists()


def test_a_second_stop_fails(monkeypatch, tmp_path, corner_files):
    run_spice, _ = fake_spice([("stop", 30.0), ("stop", 40.0)])
    monkeypatch.setattr(harness, "ngspice", run_spice)
    with pytest.raises(harness.StepStop):
        harness.simulate(Run(cycles=[Cycle()], code=0), tmp_path / "search")


def test_a_stop_at_the_step_limit_is_not_run_again(monkeypatch, tmp_path, corner_files):
    run_spice, decks = fake_spice([("stop", 30.0), ("run", 100.0)])
    monkeypatch.setattr(harness, "ngspice", run_spice)
    with pytest.raises(harness.StepStop):
        harness.simulate(Run(cycles=[Cycle()], code=0, max_step_ns=0.05), tmp_path / "modes")
    assert len(decks) == 1


def test_ngspice_stop_carries_its_cpu(tmp_path, monkeypatch):
    script = tmp_path / "ngspice"
    script.write_text("#!/bin/sh\necho 'doAnalyses: TRAN:  Timestep too small; time = 3.2e-08'\n"
                      "echo 'tran simulation(s) aborted'\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:{__import__('os').environ['PATH']}")
    with pytest.raises(harness.StepStop) as stop:
        harness.ngspice(tmp_path / "run", "* deck\n.end\n")
    assert stop.value.cpu_s >= 0.0
    script.write_text("#!/bin/sh\necho 'Error: unknown subckt'\n")
    with pytest.raises(harness.RunError) as error:
        harness.ngspice(tmp_path / "run", "* deck\n.end\n")
    assert not isinstance(error.value, harness.StepStop)
