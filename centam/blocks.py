"""Block runs that give the real-number model its parameters at one supply and temperature."""

import math
import re
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from centam import measure
from centam.harness import (KEY, NETLIST, SOLVER, WAKE_OUTPUTS, WORDS, Cycle, Run, RunError, _circuit, _inputs, _quoted,
                            _tran, ngspice)

# the search path is timed at these two codes and taken as linear in between
LOW_CODE = 0
HIGH_CODE = 15
PATH_NS = 4.8
# the replica column; its search line starts the model's clock
REPLICA_COLUMN = 15

# latch capture grid: 13 latches with their own ml ramps, one clear miss and two hits for the flag delays
GRID = 13
CLEAR_MISS = GRID
CLEAR_MISS_NS = 1.0
COARSE_PS = (-60.0, 360.0)


@dataclass
class ModelParameters:
    """The model's parameters in its own units: ns, V, uA, fF."""

    VDD: float
    T_CQ: float
    T_SL: float
    T_REP0: float
    T_STEP: float
    T_SE: float
    T_CAPTURE: float
    T_FLAG_FALL: float
    T_FLAG_RISE: float
    T_ENCODE: float
    I_MISS: float
    C_ML: float
    V_TRIP: float
    V_DROOP: float

    def overrides(self):
        """Parameter overrides for an instance of centam_model."""
        return ", ".join(f".{item.name}({getattr(self, item.name):.6g})" for item in fields(self))

    def t_se(self, code):
        return self.T_CQ + self.T_SL + self.T_REP0 + code * self.T_STEP + self.T_SE

    def lines(self):
        return [f"{item.name} = {getattr(self, item.name):.6g}" for item in fields(self)]


# the search path: the macro without its write path

def search_path_text(macro_text):
    """The macro's subcircuit without bl_driver and wl_decoder, bit lines tied high and word lines low.

    The instances are taken from the macro's own netlist, so the path follows every change to it.
    """
    joined = re.sub(r"\n\+", " ", macro_text)
    body = re.search(r"^\.subckt centam (.*?)$(.*?)^\.ends", joined, re.MULTILINE | re.DOTALL)
    if not body:
        raise RunError("the macro netlist has no .subckt centam")
    ports, lines = body.group(1), body.group(2).strip().splitlines()

    kept = []
    dropped = {"decoder": 0, "bit line drivers": 0, "core": 0}
    for line in lines:
        line = " ".join(line.split())
        if not line:
            continue
        name = line.split()[0].lower()
        if name.startswith("xdec"):
            dropped["decoder"] += 1
            continue
        if name.startswith("xbl["):
            dropped["bit line drivers"] += 1
            continue
        if name == "xcore":
            dropped["core"] += 1
            line = re.sub(r"(?<!\S)(bl|blb)\[\d+\](?!\S)", "vdd", line)
        # word lines lose their decoder: the core, the valid bits and the sleep clamps see them low
        line = re.sub(r"(?<!\S)wl\[\d+\](?!\S)", "vss", line)
        kept.append(line)
    if dropped != {"decoder": 1, "bit line drivers": WORDS, "core": 1}:
        raise RunError(f"the macro netlist does not hold one decoder, {WORDS} bit line drivers and one core: {dropped}")
    return "\n".join([f".subckt centam_search_path {ports}"] + kept + [".ends"]) + "\n"


def path_words():
    """Word 0 matches KEY, and word i misses it in bit i alone."""
    return [KEY] + [KEY ^ (1 << i) for i in range(1, WORDS)]


def path_file(code):
    return f"path_{code:02d}.dat"


def path_deck_text(run, header, netlist, supply_value):
    lines = _circuit(run, header, netlist, "* centam search path, codes 0 and 15 in one process", trim_dc=True)
    quoted = _quoted(run)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"save {quoted}"]
    for code in (LOW_CODE, HIGH_CODE):
        lines += [f"alter vtrim_{bit} dc = {supply_value if (code >> bit) & 1 else 0}" for bit in range(4)]
        lines += [_tran(run), f"wrdata {path_file(code)} {quoted}", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass
class PathTimes:
    t_cq: float         # clk pin to sen
    t_sl: float         # sen to the replica column's search line
    t_rep: dict         # search line to rml at the trip level, by code
    t_se: dict          # rml at the trip level to se, by code
    miss_delay: float   # replica column's search line to the slowest one-bit miss at the trip level
    miss_slope: float   # that matchline's slope at the trip level, V/s
    rml_slope: float    # rml's slope at the trip level at code 0, V/s
    droop: float        # full-match matchline below the supply at se, highest code


def _slope(t, v, when):
    """dv/dt around when, from the samples 20 ps either side."""
    return (measure.value_at(t, v, when + 20e-12) - measure.value_at(t, v, when - 20e-12)) / 40e-12


def path_times(waves, edge, vdd, v_trip, key=KEY):
    """Delays of the search path from the waveforms of the two codes (times in seconds)."""
    column = REPLICA_COLUMN
    line = f"xdut.sl[{column}]" if (key >> column) & 1 else f"xdut.slb[{column}]"
    t_rep, t_se = {}, {}
    first = None
    for code in (LOW_CODE, HIGH_CODE):
        if code not in waves:
            raise RunError(f"no search path waveforms for code {code}")
        wave = waves[code]
        t = wave["time"]
        start = measure.first_crossing(t, wave["clk"], vdd / 2, "rise", after=edge - 0.5e-9)
        sen = measure.first_crossing(t, wave["xdut.sen"], vdd / 2, "rise", after=start)
        sl = measure.first_crossing(t, wave[line], vdd / 2, "rise", after=start)
        rml = measure.first_crossing(t, wave["xdut.rml"], v_trip, "fall", after=start)
        se = measure.first_crossing(t, wave["xdut.se"], vdd / 2, "rise", after=start)
        t_rep[code] = rml - sl
        t_se[code] = se - rml
        if first is None:
            first = (t, wave, start, sen, sl, rml)
        if code == HIGH_CODE:
            droop = vdd - measure.value_at(t, wave["xdut.ml[0]"], se)

    t, wave, start, sen, sl, rml = first
    crosses = [measure.first_crossing(t, wave[f"xdut.ml[{word}]"], v_trip, "fall", after=start)
               for word in range(1, WORDS)]
    slowest = int(np.argmax(crosses))
    miss_slope = -_slope(t, wave[f"xdut.ml[{slowest + 1}]"], crosses[slowest])
    rml_slope = -_slope(t, wave["xdut.rml"], rml)
    if miss_slope <= 0 or rml_slope <= 0:
        raise RunError(f"matchline or rml does not fall at the trip level ({miss_slope:.3g}, {rml_slope:.3g} V/s)")
    return PathTimes(sen - start, sl - sen, t_rep, t_se, crosses[slowest] - sl, miss_slope, rml_slope, droop)


def run_path(folder, supply, temp, supply_value, v_trip, log, header=None, netlist=None):
    header, netlist = _inputs(header, netlist)
    folder = Path(folder) / "path"
    folder.mkdir(parents=True, exist_ok=True)
    path_netlist = folder / "search_path.spice"
    path_netlist.write_text(search_path_text((NETLIST / "centam.spice").read_text()))
    for old in folder.glob("path_*.dat"):
        old.unlink()
    saves = ["xdut.sen", f"xdut.sl[{REPLICA_COLUMN}]", f"xdut.slb[{REPLICA_COLUMN}]", "xdut.rml", "xdut.se"]
    saves += [f"xdut.ml[{word}]" for word in range(WORDS)]
    run = Run(cycles=[Cycle("search", KEY)], code=0, supply=supply, temp=temp, words=path_words(), saves=saves,
              stop_ns=PATH_NS, top="centam_search_path", includes=[path_netlist])
    text, cpu = ngspice(folder, path_deck_text(run, header, netlist, supply_value))
    waves = {code: measure.read_wrdata(folder / path_file(code)) for code in (LOW_CODE, HIGH_CODE)}
    times = path_times(waves, run.edges()[0], supply_value, v_trip)
    log(f"search path: {cpu:.1f} s CPU")
    return times, cpu


# sense latch and compare stack: trip point and stack current

def dc_deck_text(header, netlist, supply, temp):
    lines = ["* centam sense latch trip point and one compare stack's current",
             f".include {header}", f".include {netlist}",
             f".param supply = {{{supply}}}"]
    if temp:
        lines.append(f".temp {{{temp}}}")
    lines += ["Vdd vdd 0 {supply}",
              "Vhigh high 0 {supply}",
              "Vlow low 0 0",
              # the latch open (se low) with its precharge off
              "Vml ml 0 {supply}",
              "xlatch ml high low 0 0 match vdd 0 sense_latch",
              # The word line is held high with bl low, so the dc solution cannot leave the cell
              # half-way between its states; q is 0 and the sl stack conducts.
              "Vstack mlcell 0 {supply}",
              "xcell mlcell high low low high high vdd 0 cam_cell",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "dc vml 0 $&supply 2m",
              "wrdata trip.dat v(ml) v(xlatch.sense)",
              "dc vstack 0 $&supply 2m",
              "wrdata stack.dat v(mlcell) i(vstack)",
              "quit", ".endc", ".end"]
    # ngspice needs the sweep end as a number in the dc line
    return "\n".join(lines) + "\n"


def trip_level(ml, sense, vdd):
    """ml at which the latch's input inverter crosses half supply on a dc sweep."""
    ml = np.asarray(ml, dtype=float)
    sense = np.asarray(sense, dtype=float)
    order = np.argsort(ml)
    crossings = measure.crossings(ml[order], sense[order], vdd / 2, "fall")
    if len(crossings) != 1:
        raise measure.MeasureError(f"the input inverter crosses half supply {len(crossings)} times on the sweep")
    return float(crossings[0])


def stack_current(ml, current, vdd, v_trip):
    """The constant current that takes a matchline from vdd to v_trip in the same time as the stack.

    The discharge time is C times the integral of dv / I(v), so this is a harmonic mean over the swing.
    """
    ml = np.asarray(ml, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    order = np.argsort(ml)
    ml, current = ml[order], current[order]
    inside = (ml >= v_trip) & (ml <= vdd)
    if inside.sum() < 5:
        raise measure.MeasureError(f"fewer than five points between {v_trip} and {vdd} V")
    if np.any(current[inside] <= 0):
        raise measure.MeasureError("the stack carries no current over the swing")
    integral = np.trapezoid(1.0 / current[inside], ml[inside])
    return float((ml[inside][-1] - ml[inside][0]) / integral)


def run_dc(folder, supply, temp, supply_value, log, header=None, netlist=None):
    header, netlist = _inputs(header, netlist)
    folder = Path(folder) / "dc"
    deck = dc_deck_text(header, netlist, supply, temp).replace("$&supply", f"{supply_value:.6g}")
    text, cpu = ngspice(folder, deck)
    trip = measure.read_wrdata(folder / "trip.dat")
    stack = measure.read_wrdata(folder / "stack.dat")
    v_trip = trip_level(trip["v(ml)"], trip["v(xlatch.sense)"], supply_value)
    i_miss = stack_current(stack["v(mlcell)"], stack["i(vstack)"], supply_value, v_trip)
    log(f"latch trip {v_trip * 1e3:.1f} mV, stack current {i_miss * 1e6:.1f} uA, {cpu:.1f} s CPU")
    return v_trip, i_miss, cpu


# latch capture time and flag delays

EDGE_NS = 2.0
RML_START_NS = 0.3       # after each evaluate starts
CAPTURE_NS = 10.0        # second evaluate, one period after the first


def _ramp_down(start, slope, vdd):
    """PWL points of a fall from vdd to 0 at slope (V/s) starting at start (s)."""
    return f"{start:.5e} {{supply}} {start + vdd / slope:.5e} 0"


def capture_deck_text(header, netlist, supply, temp, vdd, v_trip, delays, se_delay, miss_slope, rml_slope):
    """Two evaluates of se_gen and 16 sense latches. In the second, grid latch k's ml crosses v_trip
    delays[k] before the expected se (se_delay after rml crosses v_trip), latch 13 crosses 1 ns before it,
    and latches 14 and 15 hold hits after a miss in the first."""
    if len(delays) != GRID:
        raise RunError(f"{len(delays)} capture delays, expected {GRID}")
    period = CAPTURE_NS * 1e-9
    first = EDGE_NS * 1e-9
    second = first + period
    lines = ["* centam sense latch capture time and flag delays",
             f".include {header}", f".include {netlist}",
             f".param supply = {{{supply}}}",
             f".option {SOLVER}"]
    if temp:
        lines.append(f".temp {{{temp}}}")
    lines += ["Vdd vdd 0 {supply}", "Vbench vbench 0 {supply}"]

    # phases: evaluate from each edge for half a period
    phase = []
    for edge in (first, second):
        phase += [f"{edge:.5e} 0 {edge + 50e-12:.5e} {{supply}}",
                  f"{edge + period / 2:.5e} {{supply}} {edge + period / 2 + 50e-12:.5e} 0"]
    lines.append(f"Vphase n_phase 0 PWL(0 0 {' '.join(phase)})")
    lines.append("Xpre pre_b n_phase vbench 0 sg13g2_buf_4")
    lines.append("Xseen se_en n_phase vbench 0 sg13g2_buf_1")

    # rml falls at the path's slope in each evaluate and is pulled back up in restore
    rml_points = ["0 {supply}"]
    for edge in (first, second):
        start = edge + RML_START_NS * 1e-9
        rml_points.append(_ramp_down(start, rml_slope, vdd))
        up = edge + period / 2 + 0.2e-9
        rml_points.append(f"{up:.5e} 0 {up + 0.2e-9:.5e} {{supply}}")
    lines.append(f"Vrml rml 0 PWL({' '.join(rml_points)})")
    lines.append("xse rml pre_b se_en se vdd 0 se_gen")
    flags = " ".join(f"match{word}" for word in reversed(range(WORDS)))
    lines.append(f"xwire se pre_b sen wen 0 0 rml {flags} 0 wire_loads")
    lines.append("Vsen sen 0 0")
    lines.append("Vwen wen 0 0")

    # matchlines: the grid latches and the clear miss hit first and then cross; 14 and 15 miss, then hit
    rml_cross = second + RML_START_NS * 1e-9 + (vdd - v_trip) / rml_slope
    se_expected = rml_cross + se_delay
    for word in range(WORDS):
        points = ["0 {supply}"]
        if word <= CLEAR_MISS:
            lead = delays[word] * 1e-12 if word < GRID else CLEAR_MISS_NS * 1e-9
            cross = se_expected - lead
            points.append(_ramp_down(cross - (vdd - v_trip) / miss_slope, miss_slope, vdd))
        else:
            points.append(_ramp_down(first + 0.1e-9, miss_slope, vdd))
            up = first + period / 2 + 0.2e-9
            points.append(f"{up:.5e} 0 {up + 0.2e-9:.5e} {{supply}}")
        lines.append(f"Vml{word} ml{word} 0 PWL({' '.join(points)})")
        lines.append(f"xlatch{word} ml{word} pre_b se 0 0 match{word} vdd 0 sense_latch")
        lines.append(f"xload{word} out{word} match{word} vbench 0 sg13g2_buf_2")
        lines.append(f"Cload{word} match{word} 0 20f")

    saves = " ".join(["v(se)"] + [f"v(match{word})" for word in range(WORDS)] + [f"v(ml{word})" for word in range(WORDS)])
    stop = second + period / 2
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"save {saves.replace('v(', '').replace(')', '')}",
              f"tran 20p {stop:.5e} 0 50p",
              f"wrdata capture.dat {saves}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", second, rml_cross


@dataclass
class Capture:
    t_capture: float       # least se delay after the trip crossing that reads a miss, s
    t_flag_fall: float
    t_flag_rise: float
    delays: list           # measured se delay after each grid latch's crossing, s
    misses: list           # whether each grid latch read a miss


def capture_result(wave, second, vdd, v_trip):
    t = wave["time"]
    se = measure.first_crossing(t, wave["v(se)"], vdd / 2, "rise", after=second)
    read = se + 2e-9
    delays, misses = [], []
    for word in range(GRID):
        cross = measure.first_crossing(t, wave[f"v(ml{word})"], v_trip, "fall", after=second)
        delays.append(se - cross)
        misses.append(measure.logic_level(measure.value_at(t, wave[f"v(match{word})"], read), vdd) == 0)
    order = np.argsort(delays)
    delays = [delays[i] for i in order]
    misses = [misses[i] for i in order]
    # the latches must read hits below one delay and misses from it on
    if not misses[-1]:
        raise measure.MeasureError(f"the latch with se {delays[-1] * 1e12:.0f} ps after its crossing reads a hit")
    first_miss = next(i for i, miss in enumerate(misses) if miss)
    if not all(misses[first_miss:]):
        raise measure.MeasureError("the grid latches read misses and hits out of order: "
                                   + " ".join(f"{d * 1e12:.0f}:{int(m)}" for d, m in zip(delays, misses)))
    if first_miss == 0:
        raise measure.MeasureError(f"every grid latch reads a miss, down to {delays[0] * 1e12:.0f} ps")

    fall = measure.first_crossing(t, wave[f"v(match{CLEAR_MISS})"], vdd / 2, "fall", after=se)
    rises = [measure.first_crossing(t, wave[f"v(match{word})"], vdd / 2, "rise", after=se)
             for word in range(CLEAR_MISS + 1, WORDS)]
    return Capture(delays[first_miss], fall - se, max(rises) - se, delays, misses)


def run_capture(folder, supply, temp, vdd, v_trip, times, log, header=None, netlist=None):
    """Capture time on a coarse grid of se delays and then on a fine grid below the first miss."""
    header, netlist = _inputs(header, netlist)
    se_delay = times.t_se[LOW_CODE]
    cpu = 0.0
    low, high = COARSE_PS
    result = None
    for name in ("coarse", "fine"):
        delays = list(np.linspace(low, high, GRID))
        deck, second, _ = capture_deck_text(header, netlist, supply, temp, vdd, v_trip, delays, se_delay,
                                            times.miss_slope, times.rml_slope)
        run_folder = Path(folder) / f"capture_{name}"
        (run_folder / "capture.dat").unlink(missing_ok=True)
        text, seconds = ngspice(run_folder, deck)
        cpu += seconds
        result = capture_result(measure.read_wrdata(run_folder / "capture.dat"), second, vdd, v_trip)
        index = result.misses.index(True)
        log(f"capture {name}: hit below {result.delays[index - 1] * 1e12:.1f} ps, "
            f"miss from {result.delays[index] * 1e12:.1f} ps")
        # Refine between the last hit and the first miss. The grid is placed against the expected se, which
        # differs from the actual one by the same amount for every latch, so the refined grid is placed
        # from the intended delays of those two latches, with a little room either side.
        intended = sorted(delays)
        step = (high - low) / (GRID - 1)
        low = intended[index - 1] - step / 4
        high = intended[index] + step / 4
    return result, cpu


# encoder delay: flag edges through the hit encoder to the wake pins

ENCODE_PERIOD_NS = 3.0
ENCODE_RELTOL = "2e-4"
# time after the flags for the encoder to settle and for the read before the next edge
ENCODE_SETTLE_NS = 1.5
# both ends of the array together, which raises multi
PAIR = (1 << (WORDS - 1)) | 1


def encode_events():
    """Flag words of the encoder run: all low, every word's flag alone in turn (so each flag rises and falls
    once and every address bit moves both ways), all low, the pair and all low again."""
    return [0] + [1 << word for word in range(WORDS)] + [0, PAIR, 0]


def _node(name):
    return name.replace("[", "").replace("]", "")


def instance(netlist_text, cell, name, nets):
    """An instance line of cell with its ports taken by name from the cell's .subckt line in netlist_text,
    so that the deck follows a redrawn block. nets maps each port to a net."""
    joined = re.sub(r"\n\+", " ", netlist_text)
    found = re.findall(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", joined, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise RunError(f"{len(found)} .subckt lines of {cell} in the netlist, expected one")
    ports = found[0].split()
    missing = [port for port in ports if port not in nets]
    if missing:
        raise RunError(f"{cell} has ports {missing} that the deck does not drive")
    return f"{name} {' '.join(nets[port] for port in ports)} {cell}"


def encode_deck_text(header, netlist, supply, temp, vdd, v_trip, events, se_delay, miss_slope, rml_slope,
                     period=ENCODE_PERIOD_NS * 1e-9):
    """se_gen, 16 sense latches and the hit encoder, with the flag and wake pin loads of the macro benches,
    one evaluate an event.

    A word that misses in an event has its matchline cross v_trip 1 ns before the expected se, and a word
    that hits holds its matchline at the supply. Returns the deck and the clock edges."""
    cells = Path(netlist).read_text()
    edges = [EDGE_NS * 1e-9 + k * period for k in range(len(events))]
    # The Sparse solver: with KLU ngspice found a singular matrix at a PSP noise node at the ff process's
    # trim conditions. reltol 2e-4 moved T_ENCODE by 0.2 % at most (doc/notes/verification-cost.md)
    lines = ["* centam hit encoder delay after the flags",
             f".include {header}", f".include {netlist}",
             f".option reltol={ENCODE_RELTOL}",
             f".param supply = {{{supply}}}"]
    if temp:
        lines.append(f".temp {{{temp}}}")
    lines += ["Vdd vdd 0 {supply}", "Vbench vbench 0 {supply}"]

    # phases, and rml falling at the path's slope in each evaluate
    phase, rml_points = [], ["0 {supply}"]
    for edge in edges:
        phase += [f"{edge:.5e} 0 {edge + 50e-12:.5e} {{supply}}",
                  f"{edge + period / 2:.5e} {{supply}} {edge + period / 2 + 50e-12:.5e} 0"]
        rml_points.append(_ramp_down(edge + RML_START_NS * 1e-9, rml_slope, vdd))
        up = edge + period / 2 + 0.2e-9
        rml_points.append(f"{up:.5e} 0 {up + 0.2e-9:.5e} {{supply}}")
    lines.append(f"Vphase n_phase 0 PWL(0 0 {' '.join(phase)})")
    lines.append("Xpre pre_b n_phase vbench 0 sg13g2_buf_4")
    lines.append("Xseen se_en n_phase vbench 0 sg13g2_buf_1")
    lines.append(f"Vrml rml 0 PWL({' '.join(rml_points)})")
    lines.append("xse rml pre_b se_en se vdd 0 se_gen")
    flags = " ".join(f"match{word}" for word in reversed(range(WORDS)))
    lines.append(f"xwire se pre_b sen wen 0 0 rml {flags} 0 wire_loads")
    lines += ["Vsen sen 0 0", "Vwen wen 0 0"]

    # matchlines and latches
    # A word that misses in the next event too keeps its matchline low through restore, so only the
    # latches whose flag changes switch and the run stays short.
    lead = (vdd - v_trip) / rml_slope + se_delay - CLEAR_MISS_NS * 1e-9
    for word in range(WORDS):
        points = ["0 {supply}"]
        low = False
        for k, (edge, event) in enumerate(zip(edges, events)):
            if (event >> word) & 1:
                continue
            if not low:
                cross = edge + RML_START_NS * 1e-9 + lead
                points.append(_ramp_down(cross - (vdd - v_trip) / miss_slope, miss_slope, vdd))
            low = k + 1 < len(events) and not (events[k + 1] >> word) & 1
            if not low:
                up = edge + period / 2 + 0.2e-9
                points.append(f"{up:.5e} 0 {up + 0.2e-9:.5e} {{supply}}")
        lines.append(f"Vml{word} ml{word} 0 PWL({' '.join(points)})")
        lines.append(instance(cells, "sense_latch", f"xlatch{word}",
                              {"ml": f"ml{word}", "pre_b": "pre_b", "se": "se", "clr": "0", "frst": "0",
                               "match": f"match{word}", "vdd": "vdd", "vss": "0"}))
        lines.append(f"xload{word} out{word} match{word} vbench 0 sg13g2_buf_2")
        lines.append(f"Cload{word} match{word} 0 20f")

    # encoder and wake pin loads
    nets = {f"match[{word}]": f"match{word}" for word in range(WORDS)}
    nets.update({name: _node(name) for name in WAKE_OUTPUTS})
    nets.update({"vdd": "vdd", "vss": "0"})
    lines.append(instance(cells, "hit_encoder", "xenc", nets))
    for k, name in enumerate(WAKE_OUTPUTS):
        lines.append(f"xwload{k} wake_out{k} {_node(name)} vbench 0 sg13g2_buf_2")
        lines.append(f"Cwload{k} {_node(name)} 0 20f")

    saves = " ".join(["v(se)"] + [f"v(match{word})" for word in range(WORDS)]
                     + [f"v({_node(name)})" for name in WAKE_OUTPUTS])
    stop = edges[-1] + period
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"save {saves.replace('v(', '').replace(')', '')}",
              f"tran 20p {stop:.5e} 0 0.5n",
              f"wrdata encode.dat {saves}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", edges


@dataclass
class Encode:
    t_encode: float     # longest delay from the last flag edge of an event to its last wake output edge, s
    delays: list        # that delay in each timed event, s
    worst: int          # the event that gave it


def encode_result(wave, edges, events, vdd):
    """Delay from the flags to hit, hit_addr and multi in each event, with every output checked at its end.

    An event is timed after its se, from the last half-supply crossing of the flags that change to the last
    half-supply crossing of any wake output before the next edge. The first event, from power-up, is only
    checked."""
    if len(edges) != len(events) or len(events) < 2:
        raise measure.MeasureError(f"{len(edges)} edges for {len(events)} events")
    t = wave["time"]
    flag_waves = [wave[f"v(match{word})"] for word in range(WORDS)]
    wake_waves = [wave[f"v({_node(name)})"] for name in WAKE_OUTPUTS]
    delays = []
    for k, (edge, event) in enumerate(zip(edges, events)):
        end = edges[k + 1] if k + 1 < len(edges) else float(t[-1])
        read = end - 0.2e-9
        flags = measure.flag_word(t, flag_waves, read, vdd)
        levels = [measure.logic_level(measure.value_at(t, output, read), vdd) for output in wake_waves]
        seen = (levels[0], sum(bit << i for i, bit in enumerate(levels[1:5])), levels[5])
        if flags != event or seen != measure.wake_outputs(event):
            raise measure.MeasureError(f"event {k}: flags {flags:04x}, hit, hit_addr and multi {seen}, "
                                       f"expected {event:04x} and {measure.wake_outputs(event)}")
        if k == 0:
            continue

        changed = event ^ events[k - 1]
        if not changed:
            raise measure.MeasureError(f"event {k} changes no flag")
        se = measure.first_crossing(t, wave["v(se)"], vdd / 2, "rise", after=edge, before=end)
        flag_edge = max(measure.last_crossing(t, flag_waves[word], vdd / 2, after=se, before=end)
                        for word in range(WORDS) if (changed >> word) & 1)
        moves = [measure.crossings(t, output, vdd / 2, direction)
                 for output in wake_waves for direction in ("rise", "fall")]
        moves = np.concatenate(moves)
        moves = moves[(moves >= se) & (moves <= end)]
        if len(moves) == 0:
            raise measure.MeasureError(f"event {k}: no wake output moved")
        delays.append(float(moves.max()) - flag_edge)
    worst = int(np.argmax(delays))
    return Encode(delays[worst], delays, worst + 1)


def encode_period(se_after_edge, flag_delay):
    """The event period of the encoder run: se, the flags and the encoder's settling inside one period, in
    whole half nanoseconds and never below ENCODE_PERIOD_NS, so that slow flags still settle before the
    read."""
    if not (se_after_edge > 0 and flag_delay > 0):
        raise RunError(f"se {se_after_edge} s and flag delay {flag_delay} s cannot size the encoder run")
    needed = se_after_edge + flag_delay + ENCODE_SETTLE_NS * 1e-9
    return max(ENCODE_PERIOD_NS * 1e-9, math.ceil(needed / 0.5e-9 - 1e-6) * 0.5e-9)


def run_encode(folder, supply, temp, vdd, v_trip, times, capture, log, header=None, netlist=None):
    header, netlist = _inputs(header, netlist)
    folder = Path(folder) / "encode"
    folder.mkdir(parents=True, exist_ok=True)
    events = encode_events()
    se_after = RML_START_NS * 1e-9 + (vdd - v_trip) / times.rml_slope + times.t_se[LOW_CODE]
    period = encode_period(se_after, max(capture.t_flag_rise, capture.t_flag_fall))
    deck, edges = encode_deck_text(header, netlist, supply, temp, vdd, v_trip, events, times.t_se[LOW_CODE],
                                   times.miss_slope, times.rml_slope, period)
    (folder / "encode.dat").unlink(missing_ok=True)
    text, cpu = ngspice(folder, deck)
    result = encode_result(measure.read_wrdata(folder / "encode.dat"), edges, events, vdd)
    log(f"encoder: {min(result.delays) * 1e12:.1f} to {result.t_encode * 1e12:.1f} ps after the flags, "
        f"longest at event {result.worst} (flags {events[result.worst - 1]:04x} to {events[result.worst]:04x}), "
        f"{period * 1e9:.1f} ns a step, {cpu:.1f} s CPU")
    return result, cpu


# all together

def model_parameters(folder, supply, temp, supply_value, log, header=None, netlist=None):
    """The model's parameters at one supply and temperature, from the block runs, and their CPU time."""
    folder = Path(folder) / "blocks"
    v_trip, i_miss, cpu_dc = run_dc(folder, supply, temp, supply_value, log, header, netlist)
    times, cpu_path = run_path(folder, supply, temp, supply_value, v_trip, log, header, netlist)
    capture, cpu_capture = run_capture(folder, supply, temp, supply_value, v_trip, times, log, header, netlist)
    encode, cpu_encode = run_encode(folder, supply, temp, supply_value, v_trip, times, capture, log, header,
                                    netlist)

    # The detector slows as rml's slope falls with the code, so the step is taken from the search line
    # to se, and t_se is exact at codes 0 and 15.
    ns = 1e9
    c_ml = i_miss * times.miss_delay / (supply_value - v_trip)
    total = {code: times.t_rep[code] + times.t_se[code] for code in (LOW_CODE, HIGH_CODE)}
    step = (total[HIGH_CODE] - total[LOW_CODE]) / (HIGH_CODE - LOW_CODE)
    parameters = ModelParameters(
        VDD=supply_value, T_CQ=times.t_cq * ns, T_SL=times.t_sl * ns,
        T_REP0=times.t_rep[LOW_CODE] * ns, T_STEP=step * ns, T_SE=times.t_se[LOW_CODE] * ns,
        T_CAPTURE=capture.t_capture * ns, T_FLAG_FALL=capture.t_flag_fall * ns, T_FLAG_RISE=capture.t_flag_rise * ns,
        T_ENCODE=encode.t_encode * ns,
        I_MISS=i_miss * 1e6, C_ML=c_ml * 1e15, V_TRIP=v_trip, V_DROOP=times.droop)
    for line in parameters.lines():
        log(f"model {line}")
    if not all(math.isfinite(getattr(parameters, item.name)) for item in fields(parameters)):
        raise RunError(f"a model parameter is not finite: {parameters}")
    return parameters, cpu_dc + cpu_path + cpu_capture + cpu_encode
