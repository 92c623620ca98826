from pathlib import Path

import numpy as np
import pytest

from centam.measure import MeasureError
from centam.timing import (Boundary, NetlistError, captured_new, expand_bus, instances, pin_skew, subckt,
                           undriven, worst)

CASES = Path(__file__).parent / "cases"
TOP = (CASES / "pins_top.spice").read_text()
CELLS = (CASES / "pins_cells.spice").read_text()
VDD = 1.2
NS = 1e-9
PS = 1e-12
T = np.arange(0, 20001) * PS


def pwl(*points):
    times, values = zip(*points)
    return np.interp(T, np.array(times) * NS, values)


# clk rises through half supply at 10 ns; data rises through it at 9.7 ns and falls at 10.2 ns,
# each over 200 ps, so a threshold at full supply would move both crossings by 100 ps
CLK = pwl((0, 0), (9.975, 0), (10.025, VDD), (20, VDD))
DATA = pwl((0, 0), (9.6, 0), (9.8, VDD), (10.1, VDD), (10.3, 0), (20, 0))


# netlist wiring

def test_bus_names():
    assert expand_bus("a[3:0]") == ["a[3]", "a[2]", "a[1]", "a[0]"]
    assert expand_bus("a[0:1]") == ["a[0]", "a[1]"]
    assert expand_bus("din[7]") == ["din[7]"]
    assert expand_bus("clk") == ["clk"]
    with pytest.raises(NetlistError):
        expand_bus("a[3")


def test_subckt_ports_and_directions():
    driver = subckt(CELLS, "sl_driver")
    assert driver.ports == ["din", "clk", "sen", "q", "sl", "slb", "vdd", "vss"]
    assert driver.directions["q"] == "O" and driver.directions["din"] == "I"
    control = subckt(CELLS, "control")
    assert control.directions["addr[0]"] == "I" and control.directions["a[0]"] == "O"
    top = subckt(TOP, "top")
    assert [port for port in top.ports if top.directions[port] == "I"] == ["clk", "search", "din[1]", "din[0]",
                                                                           "addr[0]"]


def test_instances_follow_the_top():
    top = subckt(TOP, "top")
    drivers = instances(top, subckt(CELLS, "sl_driver"))
    assert [driver.name for driver in drivers] == ["xsl[1]", "xsl[0]"]
    assert drivers[1].net("din") == "din[0]" and drivers[1].net("q") == "q[0]"
    control, = instances(top, subckt(CELLS, "control"))
    assert control.net("pre_b") == "pre_b"
    assert control.line() == "xctl clk search addr[0] ck pre_b sen a[0] vdd vss control"
    with pytest.raises(NetlistError):
        control.net("wen")
    assert undriven([control] + drivers, ["clk", "search", "din[1]", "din[0]", "addr[0]", "vdd", "vss"]) == []
    assert undriven(drivers, ["din[1]", "din[0]", "vdd", "vss"]) == ["ck", "sen"]


@pytest.mark.parametrize("how", ["missing", "twice", "no ends", "no pininfo", "pininfo mismatch",
                                 "bad direction", "stray continuation"])
def test_garbled_cells_fail(how):
    text = CELLS
    if how == "missing":
        text = text.replace(".subckt sl_driver", ".subckt sl_drive")
    elif how == "twice":
        text += text
    elif how == "no ends":
        text = text.rstrip().rpartition(".ends")[0]
    elif how == "no pininfo":
        text = text.replace("*.PININFO din:I", "* din:I")
    elif how == "pininfo mismatch":
        text = text.replace("slb:O", "slbar:O")
    elif how == "bad direction":
        text = text.replace("q:O", "q:X")
    elif how == "stray continuation":
        text = "+ vdd vss\n" + text
    with pytest.raises(NetlistError):
        subckt(text, "sl_driver")


def test_instance_with_wrong_port_count_fails():
    top = subckt(TOP.replace("xsl[0] din[0] ck sen", "xsl[0] din[0] ck"), "top")
    with pytest.raises(NetlistError):
        instances(top, subckt(CELLS, "sl_driver"))
    with pytest.raises(NetlistError):
        instances(subckt(TOP, "top"), subckt(CELLS.replace("sl_driver", "other"), "other"))


# pin skew

def test_skew_of_each_data_edge():
    assert pin_skew(T, CLK, DATA, VDD, 10 * NS, "rise", 5 * NS) == pytest.approx(-300 * PS, abs=0.01 * PS)
    assert pin_skew(T, CLK, DATA, VDD, 10 * NS, "fall", 5 * NS) == pytest.approx(200 * PS, abs=0.01 * PS)


def test_skew_needs_one_crossing_of_each():
    with pytest.raises(MeasureError):
        pin_skew(T, CLK, DATA, VDD, 3 * NS, "rise", 5 * NS)
    with pytest.raises(MeasureError):
        pin_skew(T, CLK, np.zeros_like(T), VDD, 10 * NS, "fall", 5 * NS)
    two_edges = pwl((0, 0), (4.975, 0), (5.025, VDD), (6, VDD), (6.05, 0), (9.975, 0), (10.025, VDD), (20, VDD))
    with pytest.raises(MeasureError):
        pin_skew(T, two_edges, DATA, VDD, 10 * NS, "rise", 5 * NS)
    with pytest.raises(MeasureError):
        pin_skew(T, CLK, DATA, VDD, 10 * NS, "up", 5 * NS)
    with pytest.raises(MeasureError):
        pin_skew(T, CLK, DATA[:-1], VDD, 10 * NS, "rise", 5 * NS)
    with pytest.raises(MeasureError):
        pin_skew(T, CLK, DATA, "1.2", 10 * NS, "rise", 5 * NS)


# capture decision

def test_capture_of_new_and_old_values():
    assert captured_new(T, DATA, 9.9 * NS, VDD, 0, 1) is True
    assert captured_new(T, DATA, 9.9 * NS, VDD, 1, 0) is False
    assert captured_new(T, DATA, 15 * NS, VDD, 1, 0) is True
    assert captured_new(T, DATA, 15 * NS, VDD, 0, 1) is False


def test_capture_fails_when_undecided():
    with pytest.raises(MeasureError):
        captured_new(T, DATA, 9.7 * NS, VDD, 0, 1)
    with pytest.raises(MeasureError):
        captured_new(T, DATA, 9.9 * NS, VDD, 1, 1)
    with pytest.raises(MeasureError):
        captured_new(T, DATA, 25 * NS, VDD, 0, 1)
    with pytest.raises(MeasureError):
        captured_new(T, DATA, None, VDD, 0, 1)
    with pytest.raises(MeasureError):
        captured_new(T, np.full_like(T, np.nan), 9.9 * NS, VDD, 0, 1)


# bisection

def bisect(boundary_ps, delay_ps, trials=10):
    """A latch whose new value is taken when data changes before boundary_ps, pins skewed by delay_ps."""
    boundary = Boundary(-0.5 * NS, 0.5 * NS)
    for _ in range(trials):
        offset = boundary.offset()
        boundary.record(bool(offset < boundary_ps * PS), offset + delay_ps * PS)
    return boundary


@pytest.mark.parametrize("boundary_ps, delay_ps", [(123.4, 30.0), (-200.0, 0.0), (-37.7, -12.5)])
def test_bisection_finds_a_known_boundary(boundary_ps, delay_ps):
    boundary = bisect(boundary_ps, delay_ps)
    assert boundary.late - boundary.early == pytest.approx(1 * NS / 1024)
    setup, hold = boundary.result()
    edge_ps = boundary_ps + delay_ps
    assert 0.0 <= setup / PS + edge_ps <= 1.0
    assert 0.0 <= hold / PS - edge_ps <= 1.0


def test_bisection_outside_the_window_fails():
    with pytest.raises(MeasureError, match="ends too early"):
        bisect(600.0, 0.0).result()
    with pytest.raises(MeasureError, match="starts too late"):
        bisect(-600.0, 0.0).result()
    with pytest.raises(MeasureError):
        bisect(100.0, 0.0, trials=0).result()


def test_bisection_rejects_garbled_trials():
    boundary = Boundary(-0.5 * NS, 0.5 * NS)
    with pytest.raises(MeasureError):
        boundary.record(1, 0.0)
    with pytest.raises(MeasureError):
        boundary.record(True, float("nan"))
    with pytest.raises(MeasureError):
        boundary.record(True, "10p")
    with pytest.raises(MeasureError):
        Boundary(0.5 * NS, -0.5 * NS)


# worst of a group

def test_worst_in_both_orders():
    assert worst([12.0, 90.0]) == 90.0
    assert worst([90.0, 12.0]) == 90.0
    assert worst([-40.0, -5.0]) == -5.0
    assert worst([-5.0, -40.0]) == -5.0


@pytest.mark.parametrize("values", [[], [1.0, None], [1.0, "2"], [float("nan")], None])
def test_worst_of_garbled_values_fails(values):
    with pytest.raises(MeasureError):
        worst(values)


def test_continuation_after_a_comment_line():
    text = CELLS.replace("+ vdd vss", "* supplies last\n+ vdd vss")
    assert subckt(text, "sl_driver").ports[-2:] == ["vdd", "vss"]


def test_pininfo_continued_on_a_comment_line():
    text = CELLS.replace("*.PININFO din:I", "*.PININFO\n*+ din:I")
    cell = subckt(text, "sl_driver")
    assert cell.directions["din"] == "I"
    assert cell.directions == subckt(CELLS, "sl_driver").directions
    with pytest.raises(NetlistError):
        subckt("*+ din:I\n" + CELLS, "sl_driver")
