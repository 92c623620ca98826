"""Tests of the hit encoder generator's switch-level check on every flag word."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

_spec = importlib.util.spec_from_file_location("hit_encoder", Path(__file__).resolve().parents[1] / "xschem/hit_encoder.py")
encoder = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(encoder)


def _devices():
    return [device for gate in encoder.gates() for device in gate.devices()]


def test_expected_outputs_of_known_words():
    want = encoder.expected([0x0000, 0x0001, 0x8000, 0x0420, 0x4000, 0xFFFF])
    assert list(want["hit"]) == [False, True, True, True, True, True]
    assert list(want["multi"]) == [False, False, False, True, False, True]
    lowest = sum(want[f"hit_addr[{bit}]"].astype(int) << bit for bit in range(4))
    assert list(lowest) == [0, 0, 15, 5, 14, 0]


def test_drawn_gates_are_right_for_every_word():
    assert encoder.check(_devices()) == 1 << 16


def test_one_swapped_gate_input_is_caught():
    devices = _devices()
    target = next(device for device in devices if device[0].startswith("Maddr0") and device[3] == "ob8_1")
    swapped = [(*device[:3], "ub8_1", *device[4:]) if device is target else device for device in devices]
    with pytest.raises(ValueError, match="hit_addr\\[0\\]"):
        encoder.check(swapped)


def test_missing_pull_up_floats():
    devices = [device for device in _devices() if device[0] != "Mhit_p2"]
    with pytest.raises(ValueError, match="hit floats"):
        encoder.check(devices)


def test_device_of_the_wrong_type_shorts():
    devices = [(name, "pmos" if name == "Mhit_n0" else kind, *rest) for name, kind, *rest in _devices()]
    with pytest.raises(ValueError, match="hit is pulled both ways"):
        encoder.check(devices)


def test_series_devices_are_widened_by_their_stack():
    gate = encoder.Gate("t", "out", ("s", "a", ("p", "b", "c")))
    gate.n, gate.p = 1.0, 2.0
    widths = {(kind[0], net): width for _, kind, _, net, _, width in gate.devices()}
    assert widths[("n", "a")] == widths[("n", "b")] == widths[("n", "c")] == 2.0
    assert widths[("p", "a")] == 2.0 and widths[("p", "b")] == widths[("p", "c")] == 4.0


def test_netlist_reader_checks_a_written_netlist(tmp_path):
    path = tmp_path / "hit_encoder.spice"
    path.write_text(encoder.spice(encoder.gates()))
    assert encoder.check(encoder.read_netlist(path)) == 1 << 16


def test_netlist_reader_refuses_garbled_input(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(ValueError, match="no .subckt hit_encoder"):
        encoder.read_netlist(path)
    path.write_text(".subckt hit_encoder a b\nR1 a b 1k\n.ends\n")
    with pytest.raises(ValueError, match="not a drawn transistor"):
        encoder.read_netlist(path)


def test_evaluate_sees_every_word():
    level = encoder.evaluate(_devices(), np.arange(1 << 16))
    assert level["hit"].sum() == (1 << 16) - 1
