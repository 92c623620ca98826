"""The trim controller in Icarus, through d_cosim, trimming the transistor macro."""

import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from centam import liberty, measure
from centam.harness import (BITS, FIRST_EDGE, NETLIST, PERIOD, SOLVER, UPPER, WORDS, Cycle, Run, RunError, _clock,
                            _inputs, _pwl, macro_ports, ngspice)

ROOT = Path(__file__).resolve().parents[1]
SOURCES = (ROOT / "rtl" / "trim_controller.sv", ROOT / "tb" / "cosim_controller.sv")
TIMEOUT_S = 120

# The controller sees start at edge 2, clears at edge 3, writes at edges 4 to 19 and searches from edge
# 20. A pass at code c is read at edge 22 + c, so 40 edges cover every code and the run stops at done.
EDGES = 40
START_EDGE = 2

# kit flip-flop that drives each controller output, its clock slew and load (a kit buf_1 and wiring)
FLIP_FLOP = "sg13g2_dfrbp_1"
CLOCK_SLEW_NS = 0.1
LOAD_PF = 0.01
BRIDGE_EDGE = "50p"
BRIDGE_DELAY = "10p"

OUTPUTS = (["search", "write"] + [f"din[{i}]" for i in reversed(range(BITS))]
           + [f"addr[{i}]" for i in reversed(range(4))] + [f"trim[{i}]" for i in reversed(range(4))])
RESULTS = [f"fuse_code[{i}]" for i in reversed(range(4))] + ["done", "fail", "finished"]
# macro pins held low while the controller runs, and the outputs loaded like the flags
TIED_LOW = [f"mask[{i}]" for i in reversed(range(BITS - 1))] + ["sleep"]
LOADED = ["hit"] + [f"hit_addr[{i}]" for i in reversed(range(4))] + ["multi"]
# the node where the macro holds each pin's value through evaluate
LATCHED = {"search": "xdut.xctl.sq", "write": "xdut.xctl.wq"}
LATCHED.update({f"din[{i}]": f"xdut.q[{i}]" for i in range(BITS)})
LATCHED.update({f"addr[{i}]": f"xdut.a[{i}]" for i in range(4)})
LATCHED.update({f"trim[{i}]": f"xdut.t[{i}]" for i in range(4)})

# The transient stops on finished, so ngspice reports exactly this once.
STOPPED = "tran simulation interrupted"
# ngspice's default truncation error factor
TRTOL = 7


def _digital(name):
    return "d_" + name.replace("[", "_").replace("]", "")


def _analog(name):
    return "n_" + name.replace("[", "_").replace("]", "")


def controller_delays(process):
    """Rise and fall clock-to-output delay (ns) of the kit flip-flop at the Liberty corner of process."""
    try:
        text = liberty.liberty_path(process).read_text()
        return liberty.clock_to_q(text, FLIP_FLOP, "Q", "CLK", CLOCK_SLEW_NS, LOAD_PF)
    except (OSError, liberty.LibertyError) as error:
        raise RunError(f"clock-to-output of {FLIP_FLOP} at {process}: {error}") from None


def compile_controller(folder, rise_ns, fall_ns):
    if shutil.which("iverilog") is None:
        raise RunError("iverilog is not on PATH")
    image = Path(folder) / "controller.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), "-s", "cosim_controller",
               f"-Pcosim_controller.RISE_NS={rise_ns:.4f}", f"-Pcosim_controller.FALL_NS={fall_ns:.4f}",
               *map(str, SOURCES)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise RunError(f"iverilog could not run: {error}") from None
    if result.returncode != 0:
        raise RunError(f"iverilog exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    return image


def deck_text(header, netlist, supply_value, image):
    """The macro at the trim conditions, its pins driven by the controller through bridges and kit buffers."""
    run = Run(cycles=[Cycle("idle")] * EDGES, code=0)
    edges = run.edges()
    lines = ["* centam trim controller through d_cosim on the transistor macro",
             f".include {header}", f".include {netlist}"]
    lines += [f".include {NETLIST / name}.spice" for name in UPPER]
    lines += [".param supply = {trim_vdd}", ".temp {trim_temp}"]
    if SOLVER:
        lines.append(f".option {SOLVER}")
    lines += [".option reltol=1e-3", "Vdd vdd 0 {supply}", "Vbench vbench 0 {supply}"]

    # clock through a kit buffer to the pin, and from the pin to the controller
    lines.append(_clock(run))
    lines.append("Xbclk clk n_clk vbench 0 sg13g2_buf_4")

    # reset for the first edge, start for one edge
    half = PERIOD / 2
    lines.append(_pwl([(0.0, "0"), (FIRST_EDGE + half, "supply")], "rst"))
    start = edges[START_EDGE] - half
    lines.append(_pwl([(0.0, "0"), (start, "supply"), (start + PERIOD, "0")], "start"))

    # bridges: one input and one output vector each
    threshold = supply_value / 2
    # XSPICE vectors take no brackets in node names, so the flags are match_0 to match_15 here
    inputs = ["clk", "n_rst", "n_start"] + [f"match_{i}" for i in reversed(range(WORDS))]
    digital_in = ["d_clk", "d_rst", "d_start"] + [_digital(f"match[{i}]") for i in reversed(range(WORDS))]
    # One threshold, so that a crossing never passes through unknown: a 0-x-1 edge is two posedges in Icarus.
    lines.append(f"Ain [{' '.join(inputs)}] [{' '.join(digital_in)}] bridge_in")
    lines.append(f".model bridge_in adc_bridge in_low={threshold:.4f} in_high={threshold:.4f} "
                 f"rise_delay={BRIDGE_DELAY} fall_delay={BRIDGE_DELAY}")
    digital_out = [_digital(name) for name in OUTPUTS + RESULTS]
    lines.append(f"Acontroller [{' '.join(digital_in)}] [{' '.join(digital_out)}] controller")
    # ngspice lowercases the deck's text, quoted strings included, so a path with capitals in it is lost;
    # the deck runs in the image's own folder and names it by file name alone
    lines.append(f'.model controller d_cosim simulation="ivlng" sim_args=["{Path(image).name}"]')
    analog_out = [_analog(name) for name in OUTPUTS + RESULTS]
    lines.append(f"Aout [{' '.join(digital_out)}] [{' '.join(analog_out)}] bridge_out")
    lines.append(f".model bridge_out dac_bridge out_low=0 out_high={supply_value:.4f} "
                 f"t_rise={BRIDGE_EDGE} t_fall={BRIDGE_EDGE}")

    # macro pins through kit buffers
    for name in OUTPUTS:
        lines.append(f"Xb{_analog(name)[2:]} {name} {_analog(name)} vbench 0 sg13g2_buf_1")
    lines.append("Vlow n_low 0 0")
    for name in TIED_LOW:
        lines.append(f"Xb{_analog(name)[2:]} {name} n_low vbench 0 sg13g2_buf_1")

    # output loads
    for i in range(WORDS):
        lines.append(f"Xload{i} flag_out{i} match_{i} vbench 0 sg13g2_buf_2")
        lines.append(f"Cload{i} match_{i} 0 20f")
    for name in LOADED:
        lines.append(f"Xload{_analog(name)[2:]} {_analog(name)}_out {name} vbench 0 sg13g2_buf_2")
        lines.append(f"Cload{_analog(name)[2:]} {name} 0 20f")
    lines.append("Xdut " + " ".join(macro_ports("match_{}")) + " centam")

    saves = ["clk"] + [_analog(name) for name in RESULTS] + OUTPUTS + [LATCHED[name] for name in OUTPUTS]
    quoted = " ".join(f'"{name}"' for name in saves)
    stop = edges[-1] + half
    # ngspice cuts trtol from 7 to 1 for the whole circuit once it holds an XSPICE 'A' device; the bridges
    # and the controller are event-driven, so the macro keeps the step control of every other bench
    # (doc/notes/verification-cost.md)
    lines += [".control", "set num_threads=1", f"set xtrtol={TRTOL}", "set wr_singlescale", "set wr_vecnames",
              f"save {quoted}",
              f"stop when v(n_finished) > {threshold:.4f}",
              f"tran 50p {stop:.4e} 0 0.1n uic",
              f"wrdata wave.dat {quoted}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass
class Outcome:
    code: int
    fail: bool
    edges: int
    latch_errors: int
    cpu_s: float


def result(wave, vdd):
    """fuse_code and fail at the end of a run that stopped on finished."""
    time = wave["time"]
    end = time[-1]
    # The stop comes while finished is still rising, 1 ns after the others settled.
    if measure.value_at(time, wave[_analog("finished")], end) < vdd / 2:
        raise RunError(f"the controller did not finish within {EDGES} edges")
    level = {name: measure.logic_level(measure.value_at(time, wave[_analog(name)], end), vdd)
             for name in RESULTS if name != "finished"}
    if not level["done"]:
        raise RunError("the run stopped on finished with done low")
    code = sum(level[f"fuse_code[{i}]"] << i for i in range(4))
    return code, bool(level["fail"])


def latch_errors(wave, vdd, log, hold_ns=2.0, first=START_EDGE):
    """Pin values that the macro latched differently from what the pin held at the clk rising edge, counted
    from edge first on, while the controller is out of reset."""
    time = wave["time"]
    edges = measure.crossings(time, wave["clk"], vdd / 2, "rise")[first:]
    errors = 0
    checked = 0
    for edge in edges:
        after = edge + hold_ns * 1e-9
        if after > time[-1]:
            break
        for name in OUTPUTS:
            driven = measure.logic_level(measure.value_at(time, wave[name], edge), vdd)
            held = measure.logic_level(measure.value_at(time, wave[LATCHED[name]], after), vdd)
            if driven != held:
                errors += 1
                log(f"edge at {edge * 1e9:.2f} ns: {name} was {driven} at the pin, the macro holds {held}")
        checked += 1
    if checked < 17:
        raise RunError(f"only {checked} clk edges to check in the cosimulation")
    return errors, checked


def run(folder, process, trim_vdd, log, header=None, netlist=None):
    header, netlist = _inputs(header, netlist)
    folder = Path(folder) / "cosim"
    folder.mkdir(parents=True, exist_ok=True)
    rise, fall = controller_delays(process)
    log(f"controller outputs: {FLIP_FLOP} clock to Q {rise * 1e3:.0f} ps rise, {fall * 1e3:.0f} ps fall ({process})")
    image = compile_controller(folder, rise, fall)
    (folder / "wave.dat").unlink(missing_ok=True)
    text, cpu = ngspice(folder, deck_text(header, netlist, trim_vdd, image), allowed=(STOPPED,))
    if text.lower().count(STOPPED) != 1:
        raise RunError(f"the cosimulation did not stop on finished ({folder}/ngspice.log)")
    wave = measure.read_wrdata(folder / "wave.dat")
    code, fail = result(wave, trim_vdd)
    errors, checked = latch_errors(wave, trim_vdd, log)
    log(f"cosimulation: fuse code {code}, fail {int(fail)}, {checked} edges checked, {cpu:.1f} s CPU")
    return Outcome(code, fail, checked, errors, cpu)
