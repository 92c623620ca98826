import numpy as np
import pytest

from centam import cosim, harness
from centam.harness import RunError


def _ends(vdd=1.2, **levels):
    """Result outputs of the controller holding the given levels at the end of a run."""
    time = np.linspace(0, 1e-9, 11)
    wave = {"time": time}
    for name in cosim.RESULTS:
        wave[cosim._analog(name)] = np.full_like(time, vdd * levels.get(name, 0))
    return wave


def test_result_reads_fuse_code_and_fail_at_the_end():
    bits = {"fuse_code[2]": 1, "done": 1, "finished": 1}
    assert cosim.result(_ends(**bits), 1.2) == (4, False)
    # the stop comes with finished part-way up
    bits["finished"] = 0.6
    assert cosim.result(_ends(**bits), 1.2) == (4, False)
    bits = {"fuse_code[0]": 1, "fuse_code[1]": 1, "done": 1, "finished": 1, "fail": 1}
    assert cosim.result(_ends(**bits), 1.2) == (3, True)


def test_result_refuses_an_unfinished_or_undecided_run():
    with pytest.raises(RunError):
        cosim.result(_ends(done=1), 1.2)
    with pytest.raises(RunError):
        cosim.result(_ends(finished=1), 1.2)
    wave = _ends(done=1, finished=1)
    wave["n_fuse_code_3"][:] = 0.6
    with pytest.raises(Exception):
        cosim.result(wave, 1.2)


def test_only_the_expected_stop_is_allowed_in_the_log():
    harness.check_log("tran simulation interrupted\n", allowed=(cosim.STOPPED,))
    with pytest.raises(RunError):
        harness.check_log("tran simulation interrupted\n")
    with pytest.raises(RunError):
        harness.check_log("tran simulation interrupted\ntimestep too small\n", allowed=(cosim.STOPPED,))


def _waves(vdd=1.2, edges=24, late=None):
    """Pins that change 0.3 ns after each clk edge, and latches that take the value before the edge,
    or the new one at edge number late (a hold failure)."""
    time = np.linspace(0, (edges + 1) * 10e-9, (edges + 1) * 1000 + 1)
    clk = np.where(((time - 2e-9) % 10e-9 < 5e-9) & (time >= 2e-9), vdd, 0.0)
    wave = {"time": time, "clk": clk}
    for index, name in enumerate(cosim.OUTPUTS):
        # a pattern that changes at every edge, different for every pin
        cycle = np.floor((time - 2.3e-9) / 10e-9)
        pin = ((cycle + index) % 3 == 0) * vdd
        wave[name] = pin
        taken = np.floor((time - 2e-9) / 10e-9)
        latched = ((taken - 1 + index) % 3 == 0) * vdd
        if late is not None and index == 5:
            latched = np.where(taken == late, ((taken + index) % 3 == 0) * vdd, latched)
        wave[cosim.LATCHED[name]] = latched
    return wave


def test_latch_check_passes_a_clean_run_and_counts_a_hold_slip():
    errors, checked = cosim.latch_errors(_waves(), 1.2, lambda text: None)
    assert errors == 0 and checked >= 20
    messages = []
    errors, _ = cosim.latch_errors(_waves(late=10), 1.2, messages.append)
    assert errors == 1
    assert cosim.OUTPUTS[5] in messages[0]


def test_latch_check_needs_enough_edges_and_clear_levels():
    with pytest.raises(RunError):
        cosim.latch_errors(_waves(edges=6), 1.2, lambda text: None)
    wave = _waves()
    wave[cosim.LATCHED["search"]] = np.full_like(wave["time"], 0.6)
    with pytest.raises(Exception):
        cosim.latch_errors(wave, 1.2, lambda text: None)


def test_deck_bridges_use_one_threshold_and_plain_vector_names(tmp_path):
    deck = cosim.deck_text("header.spice", "cells.spice", 1.2, tmp_path / "controller.vvp")
    assert "in_low=0.6000 in_high=0.6000" in deck
    vectors = [line for line in deck.splitlines() if line.startswith("A")]
    assert len(vectors) == 3
    for line in vectors:
        assert "[" not in line.split("]")[0][line.index("[") + 1:]
    assert "t_rise=50p t_fall=50p" in deck
    assert "Xbdin_15 din[15] n_din_15 vbench 0 sg13g2_buf_1" in deck


def test_controller_delays_fail_for_an_unknown_corner():
    with pytest.raises(RunError):
        cosim.controller_delays("nokit")


def test_controller_wrapper_compiles(tmp_path):
    image = cosim.compile_controller(tmp_path, 0.376, 0.349)
    assert image.exists()


# the macro's new pins in the deck

PORTS = (["clk", "search", "write"] + [f"din[{i}]" for i in range(15, -1, -1)] + [f"mask[{i}]" for i in range(14, -1, -1)]
         + [f"addr[{i}]" for i in range(3, -1, -1)] + [f"trim[{i}]" for i in range(3, -1, -1)] + ["sleep"]
         + [f"match_{i}" for i in range(15, -1, -1)] + ["hit"] + [f"hit_addr[{i}]" for i in range(3, -1, -1)]
         + ["multi", "vdd", "0"])


def _deck_lines(tmp_path):
    return cosim.deck_text("header.spice", "cells.spice", 1.2, tmp_path / "controller.vvp").splitlines()


def test_macro_takes_every_port_in_order(tmp_path):
    lines = [line for line in _deck_lines(tmp_path) if line.startswith("Xdut ")]
    assert len(lines) == 1
    assert lines[0].split()[1:] == PORTS + ["centam"]


def test_mask_and_sleep_are_tied_low_through_kit_buffers(tmp_path):
    lines = _deck_lines(tmp_path)
    assert "Vlow n_low 0 0" in lines
    for pin in [f"mask[{i}]" for i in range(15)] + ["sleep"]:
        drivers = [line.split() for line in lines if line.startswith("Xb") and line.split()[1] == pin]
        assert len(drivers) == 1, pin
        assert drivers[0][2:] == ["n_low", "vbench", "0", "sg13g2_buf_1"], pin
    # column 15 has no mask pin
    assert not any("mask[15]" in line for line in lines)


def test_encoder_outputs_are_loaded_like_the_flags(tmp_path):
    lines = _deck_lines(tmp_path)
    for pin in ["hit", "multi"] + [f"hit_addr[{i}]" for i in range(4)]:
        loads = [line.split() for line in lines if line.startswith("Xload") and line.split()[2] == pin]
        assert len(loads) == 1 and loads[0][3:] == ["vbench", "0", "sg13g2_buf_2"], pin
        caps = [line.split() for line in lines if line.startswith("Cload") and line.split()[1] == pin]
        assert len(caps) == 1 and caps[0][2:] == ["0", "20f"], pin


def test_every_macro_pin_is_driven_or_loaded(tmp_path):
    lines = _deck_lines(tmp_path)
    others = [line.split() for line in lines if not line.startswith("Xdut ")]
    for pin in PORTS[:-2]:
        assert any(pin in fields for fields in others), pin


def test_deck_names_the_controller_image_by_file_name_alone(tmp_path):
    # ngspice lowercases the deck's text, so a folder with capitals must not reach sim_args
    image = tmp_path / "Run_Folder" / "controller.vvp"
    deck = cosim.deck_text("header.spice", "cells.spice", 1.2, image)
    line = next(line for line in deck.splitlines() if line.startswith(".model controller"))
    assert 'sim_args=["controller.vvp"]' in line
    assert "Run_Folder" not in deck


def test_macro_keeps_the_default_truncation_error_factor(tmp_path):
    # without xtrtol ngspice runs the whole macro at trtol 1 because of the bridges
    lines = _deck_lines(tmp_path)
    control = lines.index(".control")
    settings = [line for line in lines[control:] if line.startswith("set xtrtol")]
    assert settings == ["set xtrtol=7"]
    assert lines.index(settings[0]) < next(k for k, line in enumerate(lines) if line.startswith("tran "))
