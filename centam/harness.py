"""Transistor-level macro runs: deck writing, ngspice, waveform read-back, trim sweep."""

import json
import os
import re
import subprocess
from dataclasses import dataclass, field, replace
from pathlib import Path

from centam import measure
from centam.replay import replay

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "netlist"

KEY = 0xA5C3
WORDS = 16
BITS = 16
PERIOD = 10e-9
FIRST_EDGE = 2e-9
EDGE = 50e-12
INPUT_DELAY = 1e-9
SWEEP_NS = 4.8     # one search, read just before the clock falls
SOLVER = "klu"

# the blocks above the leaf cells, included as they are; cam_core is a leaf from its extracted layout
UPPER = ["centam"]


def state_node(row, col, name):
    """A core cell's storage node in the extracted netlist, which labels each cell's q and qb."""
    return f"xdut.xcore.xcell[{WORDS * row + col}]_{name}"


class RunError(Exception):
    """An ngspice run that failed or left no usable waveforms."""


class StepStop(RunError):
    """ngspice stopped a transient with 'timestep too small'; cpu_s is what the stopped run took."""

    def __init__(self, message, cpu_s):
        super().__init__(message)
        self.cpu_s = cpu_s


def trim_words():
    """The words the trim controller writes: word i misses KEY in bit i alone."""
    return [KEY ^ (1 << i) for i in range(WORDS)]


def bits(word):
    return [(word >> i) & 1 for i in range(BITS)]


def hits(words, key):
    """Expected flag word of a search."""
    return sum(1 << i for i, word in enumerate(words) if word == key)


@dataclass
class Cycle:
    op: str = "idle"          # search, write, clear or idle
    din: int = 0
    addr: int = 0
    mask: int = 0             # bits 0 to 14; column 15 is always compared
    clock: bool = True        # False leaves clk low through this cycle
    sleep: bool = False       # sleep level from the previous cycle's low phase


@dataclass
class Run:
    """One transient of the macro with cells set by initial condition where given."""

    cycles: list
    code: int
    supply: str = "vdd"            # a parameter name from the header
    temp: str | None = None        # a parameter name for .temp, None keeps the header's
    words: list | None = None      # initial condition of the core
    clock_high_after: int | None = None   # edge after which clk stays high
    clock_high_ns: float = 0.0
    tail_ns: float = 0.0
    saves: list = field(default_factory=list)
    reltol: str | None = None      # looser tolerance for long logic-level runs
    chgtol: str | None = None      # charge floor of the truncation-error test, for runs judged by counts
    stop_ns: float | None = None   # cut the run short after the first edge
    max_step_ns: float = 0.5
    valid: int | None = None       # valid bits by initial condition; all set when words are given
    top: str = "centam"            # the subcircuit under test, with the macro's ports
    includes: list = field(default_factory=list)   # files that define it, when not the macro

    def edges(self):
        return [FIRST_EDGE + k * PERIOD for k in range(len(self.cycles))]

    def stop(self):
        if self.stop_ns is not None:
            return FIRST_EDGE + self.stop_ns * 1e-9
        end = FIRST_EDGE + len(self.cycles) * PERIOD
        if self.clock_high_after is not None:
            end += self.clock_high_ns * 1e-9
        return end + self.tail_ns * 1e-9


def _pwl(changes, name):
    """A PWL source from (time, level expression) pairs with 50 ps edges."""
    points = []
    level = changes[0][1]
    points.append(f"0 {{{level}}}")
    for time, new in changes[1:]:
        if new == level:
            continue
        points.append(f"{time:.4e} {{{level}}} {time + EDGE:.4e} {{{new}}}")
        level = new
    return f"V{name} n_{name} 0 PWL({' '.join(points)})"


def _clock(run):
    changes = [(0.0, "0")]
    for k, edge in enumerate(run.edges()):
        if not run.cycles[k].clock:
            continue
        changes.append((edge, "supply"))
        if run.clock_high_after is not None and k == run.clock_high_after:
            edge_fall = edge + PERIOD / 2 + run.clock_high_ns * 1e-9
        else:
            edge_fall = edge + PERIOD / 2
        changes.append((edge_fall, "0"))
        if run.clock_high_after is not None and k > run.clock_high_after:
            raise RunError("no cycle may follow the clock-high hold")
    return _pwl(changes, "clk")


def _input_changes(run, value_of, delay=INPUT_DELAY):
    changes = [(0.0, value_of(run.cycles[0]))]
    for k, cycle in enumerate(run.cycles[1:], start=1):
        changes.append((FIRST_EDGE + (k - 1) * PERIOD + delay, value_of(cycle)))
    return changes


# sleep moves in the low phase of the cycle before, once restore is over
SLEEP_DELAY = 0.75 * PERIOD
WAKE_OUTPUTS = ["hit"] + [f"hit_addr[{i}]" for i in range(4)] + ["multi"]


def valid_node(row, name):
    """A valid bit's storage node (v or vb) in the macro's schematic."""
    return f"xdut.xva[{row}].{name}"


def level(bit):
    return "supply" if bit else "0"


def macro_ports(flag="match[{}]"):
    """The macro's nets in its port order; flag names the net of each match output."""
    return (["clk", "search", "write"] + [f"din[{i}]" for i in reversed(range(BITS))]
            + [f"mask[{i}]" for i in reversed(range(BITS - 1))]
            + [f"addr[{i}]" for i in reversed(range(4))] + [f"trim[{i}]" for i in reversed(range(4))] + ["sleep"]
            + [flag.format(i) for i in reversed(range(WORDS))]
            + ["hit"] + [f"hit_addr[{i}]" for i in reversed(range(4))] + ["multi", "vdd", "0"])


def _circuit(run, header, netlist, title, trim_dc=False):
    """Bench, macro and initial conditions of a run. With trim_dc the trim pins have DC sources that alter can set."""
    lines = [title,
             f".include {header}",
             f".include {netlist}"]
    lines += [f".include {NETLIST / name}.spice" for name in UPPER]
    lines += [f".include {Path(path).resolve()}" for path in run.includes]
    lines.append(f".param supply = {{{run.supply}}}")
    if SOLVER:
        lines.append(f".option {SOLVER}")
    if run.reltol:
        lines.append(f".option reltol={run.reltol}")
    if run.chgtol:
        lines.append(f".option chgtol={run.chgtol}")
    if run.temp:
        lines.append(f".temp {{{run.temp}}}")

    # supplies: the macro alone on vdd, bench buffers and loads on vbench
    lines.append("Vdd vdd 0 {supply}")
    lines.append("Vbench vbench 0 {supply}")

    # inputs through kit buffers
    lines.append(_clock(run))
    lines.append("Xbclk clk n_clk vbench 0 sg13g2_buf_4")
    pins = {"search": lambda c: level(c.op in ("search", "clear")), "write": lambda c: level(c.op in ("write", "clear"))}
    for i in range(BITS):
        pins[f"din[{i}]"] = lambda c, i=i: level((c.din >> i) & 1)
    for i in range(BITS - 1):
        pins[f"mask[{i}]"] = lambda c, i=i: level((c.mask >> i) & 1)
    for i in range(4):
        pins[f"addr[{i}]"] = lambda c, i=i: level((c.addr >> i) & 1)
        pins[f"trim[{i}]"] = lambda c, i=i: level((run.code >> i) & 1)
    for pin, value_of in pins.items():
        name = pin.replace("[", "_").replace("]", "")
        if trim_dc and pin.startswith("trim"):
            lines.append(f"V{name} n_{name} 0 DC {{{value_of(run.cycles[0])}}}")
        else:
            lines.append(_pwl(_input_changes(run, value_of), name))
        lines.append(f"Xb{name} {pin} n_{name} vbench 0 sg13g2_buf_1")

    lines.append(_pwl(_input_changes(run, lambda c: level(c.sleep), SLEEP_DELAY), "sleep"))
    lines.append("Xbsleep sleep n_sleep vbench 0 sg13g2_buf_1")

    # flag and wake output loads
    for i in range(WORDS):
        lines.append(f"Xload{i} flag_out{i} match[{i}] vbench 0 sg13g2_buf_2")
        lines.append(f"Cload{i} match[{i}] 0 20f")
    for k, pin in enumerate(WAKE_OUTPUTS):
        lines.append(f"Xwload{k} wake_out{k} {pin} vbench 0 sg13g2_buf_2")
        lines.append(f"Cwload{k} {pin} 0 20f")

    lines.append("Xdut " + " ".join(macro_ports()) + f" {run.top}")

    if run.words is not None:
        for row, word in enumerate(run.words):
            for col in range(BITS):
                q = (word >> col) & 1
                lines.append(f".ic v({state_node(row, col, 'q')})={{{level(q)}}} "
                             f"v({state_node(row, col, 'qb')})={{{level(1 - q)}}}")
    valid = run.valid if run.valid is not None else (0xFFFF if run.words is not None else None)
    if valid is not None:
        for row in range(WORDS):
            bit = (valid >> row) & 1
            lines.append(f".ic v({valid_node(row, 'v')})={{{level(bit)}}} v({valid_node(row, 'vb')})={{{level(1 - bit)}}}")

    return lines


def _quoted(run):
    names = ["clk"] + [f"match[{i}]" for i in range(WORDS)] + WAKE_OUTPUTS + list(run.saves)
    return " ".join(f'"{name}"' for name in names)


def _tran(run):
    return f"tran 50p {run.stop():.4e} 0 {run.max_step_ns:g}n uic"


def deck_text(run, header, netlist):
    """The ngspice deck of one macro run."""
    lines = _circuit(run, header, netlist, f"* centam macro run, code {run.code}")
    quoted = _quoted(run)
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              f"save {quoted} vdd#branch",
              _tran(run),
              f"wrdata wave.dat {quoted} vdd#branch",
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def sweep_file(code):
    return f"sweep_{code:02d}.dat"


def sweep_deck_text(run, header, netlist, trim_supply, when):
    """One ngspice process that runs the search of run at codes 0 to 15 and quits after the first code
    whose flags are all below 0.3 trim_supply.

    Each code writes its waveforms to sweep_CC.dat and echoes its flag measures as
    'sweep CC flags v0 .. v15'.
    """
    lines = _circuit(run, header, netlist, "* centam trim sweep, codes 0 to 15 in one process", trim_dc=True)
    quoted = _quoted(run)
    low = 0.3 * trim_supply
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              f"save {quoted}"]
    for code in range(16):
        lines.append(f"* code {code}")
        lines += [f"alter vtrim_{bit} dc = {trim_supply if (code >> bit) & 1 else 0}" for bit in range(4)]
        lines += [_tran(run), f"wrdata {sweep_file(code)} {quoted}"]
        # A failed measure keeps the value it was given, so each starts far below any node voltage
        # and a low flag can still undershoot ground slightly.
        for i in range(WORDS):
            lines += [f"let flag_{i} = {UNMEASURED:g}",
                      f'meas tran flag_{i} find v("match[{i}]") at={when:.4e}']
        lines.append(f"echo sweep {code} flags " + " ".join(f"$&flag_{i}" for i in range(WORDS)))
        lines.append("let high = " + " + ".join(f"(flag_{i} gt {low:.4g})" for i in range(WORDS)))
        lines.append("let failed = " + " + ".join(f"(flag_{i} lt {UNMEASURED / 2:g})" for i in range(WORDS)))
        lines += ["if high + failed eq 0",
                  f"  echo sweep passes at {code}",
                  "  quit",
                  "end",
                  "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def spiceinit():
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {pdk / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    return "\n".join(lines) + "\n"


@dataclass
class Result:
    wave: dict
    cpu_s: float             # both runs when the first was stopped
    folder: Path
    reruns: int = 0


# ngspice reports these with varying case and still exits 0 after an aborted transient
STEP_STOP = "timestep too small"
# the step limit under which every macro transient here has run through
RERUN_STEP_NS = 0.05
LOG_FAILURES = ("timestep too small", "simulation(s) aborted", "simulation interrupted", "singular matrix",
                "error:")


def check_log(text, folder=".", allowed=()):
    """Raises RunError when an ngspice log shows an aborted or failed analysis.

    allowed takes out lines that a deck expects, such as the interruption by its own stop."""
    lowered = text.lower()
    for line in allowed:
        lowered = lowered.replace(line.lower(), "")
    for bad in LOG_FAILURES:
        if bad in lowered:
            raise RunError(f"ngspice: '{bad}' in {folder}/ngspice.log")


def _inputs(header, netlist):
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise RunError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner header and the cells")
    return Path(header).resolve(), Path(netlist).resolve()


def ngspice(folder, deck, allowed=()):
    """Runs deck in folder and returns the log text and the CPU seconds it took."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(deck)
    # The CPU time is this process's own, from wait4, so that runs made side by side are not mixed.
    with open(folder / "ngspice.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    code = process.returncode
    cpu = usage.ru_utime
    text = (folder / "ngspice.log").read_text(errors="replace")
    if code != 0:
        raise RunError(f"ngspice failed in {folder} (exit {code}); see ngspice.log")
    try:
        check_log(text, folder, allowed)
    except RunError as error:
        if STEP_STOP in text.lower():
            raise StepStop(str(error), cpu) from None
        raise
    return text, cpu


def simulate(run, folder, header=None, netlist=None):
    """Writes and runs one deck in folder and reads its waveforms back.

    A transient that ngspice stops with 'timestep too small' is run once more from the start with
    the step held to RERUN_STEP_NS and the default charge floor (doc/notes/timestep-too-small.md).
    """
    header, netlist = _inputs(header, netlist)
    folder = Path(folder)
    wave_file = folder / "wave.dat"
    if wave_file.exists():
        wave_file.unlink()
    spent, reruns = 0.0, 0
    try:
        text, cpu = ngspice(folder, deck_text(run, header, netlist))
    except StepStop as stop:
        if run.max_step_ns <= RERUN_STEP_NS and not run.chgtol:
            raise
        log(f"{folder.name}: ngspice stopped with 'timestep too small' after {stop.cpu_s:.1f} s of CPU; "
            f"running it again at a {RERUN_STEP_NS:g} ns step limit")
        (folder / "ngspice.log").rename(folder / "ngspice.stopped.log")
        (folder / "deck.sp").rename(folder / "deck.stopped.sp")
        spent, reruns = stop.cpu_s, 1
        run = replace(run, max_step_ns=RERUN_STEP_NS, chgtol=None)
        text, cpu = ngspice(folder, deck_text(run, header, netlist))
    try:
        wave = measure.read_wrdata(wave_file)
    except measure.MeasureError as error:
        raise RunError(f"{folder}: {error}") from None
    return Result(wave, cpu + spent, folder, reruns)


def flags(result, when, vdd):
    wave = result.wave
    return measure.flag_word(wave["time"], [wave[f"match[{i}]"] for i in range(WORDS)], when, vdd)


def outputs(result, when, vdd):
    """The flags and the wake outputs at time when, as (flag word, wake word)."""
    wave = result.wave
    wake = [measure.logic_level(measure.value_at(wave["time"], wave[pin], when), vdd) for pin in WAKE_OUTPUTS]
    address = sum(bit << i for i, bit in enumerate(wake[1:5]))
    return flags(result, when, vdd), measure.wake_word(wake[0], address, wake[5])


def expected_outputs(flag_word):
    """(flag word, wake word) that the pins must show for a flag word."""
    return flag_word, measure.wake_word(*measure.wake_outputs(flag_word))


def sample_time(run, k):
    """Flags are read just before the edge after cycle k's own evaluate ends."""
    return FIRST_EDGE + (k + 1) * PERIOD - 0.2e-9


# trim sweep and replay

SWEEP_ECHO = re.compile(r"^sweep (\d+) flags(.*)$", re.MULTILINE)
SWEEP_PASS = re.compile(r"^sweep passes at (\d+)\s*$", re.MULTILINE)
# wrdata rounds to eight digits, so its value and the deck's own measure differ by far less than this
ECHO_TOLERANCE = 1e-3
UNMEASURED = -1000.0


def sweep_echoes(text):
    """The flag measures that the sweep deck echoed, by code, and the code it stopped at, if any."""
    echoes = {}
    for match in SWEEP_ECHO.finditer(text):
        code = int(match.group(1))
        try:
            values = [float(field) for field in match.group(2).split()]
        except ValueError:
            raise RunError(f"sweep code {code}: garbled flag measures '{match.group(2).strip()}'") from None
        if len(values) != WORDS:
            raise RunError(f"sweep code {code}: {len(values)} flag measures, expected {WORDS}")
        if code in echoes:
            raise RunError(f"sweep code {code} was echoed twice")
        echoes[code] = values
    passes = [int(code) for code in SWEEP_PASS.findall(text)]
    if len(passes) > 1:
        raise RunError(f"the sweep stopped more than once: {passes}")
    return echoes, (passes[0] if passes else None)


def sweep_words(folder, text, edge, trim_supply):
    """Flag words by code from one sweep process, each cross-checked with the deck's own measures.

    The codes must run from 0 without a gap, every code before the last must fail, and the last must
    pass, unless it is code 15.
    """
    folder = Path(folder)
    echoes, stopped = sweep_echoes(text)
    codes = sorted(echoes)
    if not codes or codes != list(range(len(codes))):
        raise RunError(f"sweep codes {codes} do not run from 0 without a gap")
    when = edge + (SWEEP_NS - 0.2) * 1e-9

    table = {}
    for code in codes:
        wave = measure.read_wrdata(folder / sweep_file(code))
        measure.first_crossing(wave["time"], wave["xdut.se"], trim_supply / 2, "rise", after=edge)
        levels = [wave[f"match[{i}]"] for i in range(WORDS)]
        for i, echoed in enumerate(echoes[code]):
            value = measure.value_at(wave["time"], levels[i], when)
            if abs(echoed - value) > ECHO_TOLERANCE:
                raise RunError(f"sweep code {code}: match[{i}] measured {echoed} V in the deck, "
                               f"{value:.4f} V in {sweep_file(code)}")
        table[code] = measure.flag_word(wave["time"], levels, when, trim_supply)

    last = codes[-1]
    early = [code for code in codes[:-1] if table[code] == 0]
    if early:
        raise RunError(f"the sweep ran past a passing code ({early[0]})")
    if table[last] == 0 and stopped != last:
        raise RunError(f"code {last} passes but the deck did not stop there")
    if table[last] != 0 and (stopped is not None or last != 15):
        raise RunError(f"the sweep stopped at code {last}, which fails with flags {table[last]:04x}")
    return table


def sweep(folder, trim_supply, trim_temp, log, header=None, netlist=None):
    """One short search of KEY per code, cells holding the trim words, from code 0 to the first pass, all in
    one ngspice process.

    Returns the flag words by code and the CPU time.
    """
    header, netlist = _inputs(header, netlist)
    folder = Path(folder) / "sweep"
    run = Run(cycles=[Cycle("search", KEY)], code=0, supply="trim_vdd", temp="trim_temp",
              words=trim_words(), saves=["xdut.se"], stop_ns=SWEEP_NS)
    edge = run.edges()[0]
    if folder.exists():
        for old in folder.glob("sweep_*.dat"):
            old.unlink()
    text, cpu = ngspice(folder, sweep_deck_text(run, header, netlist, trim_supply, edge + (SWEEP_NS - 0.2) * 1e-9))
    try:
        table = sweep_words(folder, text, edge, trim_supply)
    except measure.MeasureError as error:
        raise RunError(f"{folder}: {error}") from None
    for code, word in table.items():
        log(f"sweep code {code}: flags {word:04x}")
    log(f"sweep of {len(table)} codes: {cpu:.1f} s CPU")
    return table, cpu


def alongside(work, *args):
    """Starts work(*args) in a thread beside the caller's own runs and returns its future."""
    from concurrent.futures import ThreadPoolExecutor
    pool = ThreadPoolExecutor(max_workers=1)
    future = pool.submit(work, *args)
    pool.shutdown(wait=False)
    return future


def trimmed_code(folder, trim_supply, trim_temp, log):
    """The code that the trim controller fuses from a transistor sweep."""
    table, cpu = sweep(folder, trim_supply, trim_temp, log)
    (Path(folder) / "sweep.json").write_text(json.dumps({str(k): v for k, v in table.items()}))
    outcome = replay(table, Path(folder) / "replay")
    if outcome.fail or outcome.code is None:
        raise RunError(f"trim controller failed on the sweep {table}")
    first_pass = min((code for code, word in table.items() if word == 0), default=None)
    return outcome.code, first_pass, cpu


# corner settings from signoff's environment

@dataclass
class Corner:
    name: str
    vdd: float
    trim_vdd: float
    trim_temp: float
    folder: Path


def corner():
    try:
        return Corner(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                      float(os.environ["SIGNOFF_TRIM_VDD"]), float(os.environ["SIGNOFF_TRIM_TEMP"]),
                      Path(os.environ["SIGNOFF_DIR"]))
    except (KeyError, ValueError) as error:
        raise RunError(f"signoff's corner settings are missing or garbled: {error}") from None


HEADER_SEED = re.compile(r"^\.option\b.*\bseed\s*=\s*(\S+)", re.MULTILINE | re.IGNORECASE)


def seed():
    """The mismatch seed of this run.

    A sample run gets SIGNOFF_SEED. A nominal run leaves it empty, but its header still sets
    .option seed=1, so the header is read as well and the two must agree.
    """
    given = os.environ.get("SIGNOFF_SEED", "").strip()
    header = os.environ.get("SIGNOFF_HEADER")
    try:
        found = HEADER_SEED.findall(Path(header).read_text()) if header else []
    except OSError as error:
        raise RunError(f"cannot read the corner header: {error}") from None
    values = set(found + ([given] if given else []))
    if len(values) != 1:
        raise RunError(f"no single seed: SIGNOFF_SEED {given!r}, header {found}")
    value = values.pop()
    if not value.isdigit() or int(value) < 1:
        raise RunError(f"the seed {value!r} is not a positive integer")
    return int(value)


def miss_columns(seed):
    """Two columns for one-bit misses, one where KEY has a 1 and one where it has a 0.

    Seeds 1 to 8 take different columns, from the far end of the array inwards.
    """
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise RunError(f"the seed must be a positive integer, not {seed!r}")
    ones = [bit for bit in reversed(range(BITS)) if (KEY >> bit) & 1]
    zeros = [bit for bit in reversed(range(BITS)) if not (KEY >> bit) & 1]
    return ones[(seed - 1) % len(ones)], zeros[(seed - 1) % len(zeros)]


def report(name, value):
    print(f"{name} = {value}", flush=True)


def log(text):
    print(f"# {text}", flush=True)


def bench(main):
    """Runs a bench body; any failure exits non-zero with no figure printed after it."""
    import sys
    try:
        main()
    except (RunError, measure.MeasureError, Exception) as error:  # noqa: BLE001
        print(f"bench failed: {type(error).__name__}: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
