"""Writes the datasheet's generated tables (doc/datasheet.md) and plots (doc/plots) from a signoff build folder."""

import argparse
import csv
import json
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from centam import measure  # noqa: E402

SHEET = ROOT / "doc" / "datasheet.md"
PLOTS = ROOT / "doc" / "plots"
CONFIG = ROOT / "signoff" / "centam.toml"
BUILD = ROOT / "build" / "signoff" / "centam"

WORDS = 16
CODES = 16
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
KIT_PREFIX = "sg13g2_"
DIGITS = {"ns": 3, "ps": 1, "mV": 1, "mW": 3, "uA": 3, "um2": 1, "pJ": 2, "flags": 0, "codes": 0, "%": 1,
          "failures": 0, "outputs": 0, "violations": 0}

# Figures that later runs add. Each is written only when the build folder has it.
LATER = {
    "model": ["search.model_error_pct", "search.model_wake_error_pct"],
    "cosim": ["cosim.code_difference"],
    "controller": ["controller.failures", "controller.reset_unknowns"],
    "flow": ["flow.route_violations", "flow.setup_slack_ns", "flow.hold_slack_ns"],
}
# what a later figure is taken from, by figure or by bench
LATER_SOURCE = {
    "search.model_error_pct": "model against the extracted core",
    "search.model_wake_error_pct": "model against the extracted core",
    "cosim": "controller RTL in Icarus on the extracted core and on the model",
    "controller": "controller RTL around the model in Icarus",
    "flow": "controller netlist from the OpenROAD flow",
}

PIN_GROUPS = [("din", "din[15:0]"), ("op", "search, write"), ("addr", "addr[3:0]"), ("trim", "trim[3:0]")]


class SheetError(Exception):
    """A file or figure that the sheet needs and the build folder does not give."""


@dataclass(frozen=True)
class Value:
    row: str
    corner: str
    sample: int | None
    value: float
    unit: str


@dataclass(frozen=True)
class Conditions:
    vdd: float
    temp: float


@dataclass(frozen=True)
class FlagTiming:
    period: float      # clk period of the run
    earliest: float    # first flag change after a clk rising edge
    latest: float      # last flag change after a clk rising edge, the search time
    searches: int


# files

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise SheetError(f"cannot read {path}: {error.strerror}") from None


def read_json(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise SheetError(f"{path} is not JSON: {error}") from None


def read_printed(path):
    """The "name = number" figures of a bench log; '#' lines are the bench's own notes."""
    figures = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = re.fullmatch(rf"(\w+)\s*=\s*({NUMBER})", line)
        if not match:
            raise SheetError(f"{path} line {number} is not 'name = number': {line!r}")
        name = match.group(1)
        if name in figures:
            raise SheetError(f"{path} prints {name} twice")
        figures[name] = float(match.group(2))
    return figures


def printed(path, names):
    """The named figures of a bench log, every one of which must be there."""
    figures = read_printed(path)
    missing = [name for name in names if name not in figures]
    if missing:
        raise SheetError(f"{path} has no {', '.join(missing)}")
    return {name: figures[name] for name in names}


def read_notes(path, label, pattern):
    """Matches of pattern in the '# label ...' lines of a bench log, in order."""
    found = []
    for number, line in enumerate(read_text(path).splitlines(), 1):
        line = line.strip()
        if not line.startswith(f"# {label} "):
            continue
        match = re.fullmatch(pattern, line)
        if not match:
            raise SheetError(f"{path} line {number} is garbled: {line!r}")
        found.append(match.groups())
    return found


def read_crossings(path):
    crossings = {}
    for name, value in read_notes(path, "crossing", rf"# crossing (\S+) = ({NUMBER}) ps"):
        if name in crossings:
            raise SheetError(f"{path} gives the crossing of {name} twice")
        crossings[name] = float(value) * 1e-12
    if not crossings:
        raise SheetError(f"{path} has no '# crossing' lines")
    return crossings


def read_sweep(path):
    """Flag word at each code of a bench's trim sweep, from code 0 up."""
    words = {}
    for code, word in read_notes(path, "sweep code", r"# sweep code (\d+): flags ([0-9a-fA-F]{4})"):
        if int(code) in words:
            raise SheetError(f"{path} gives the sweep at code {code} twice")
        words[int(code)] = int(word, 16)
    if not words or sorted(words) != list(range(len(words))):
        raise SheetError(f"{path} has no sweep from code 0 up (codes {sorted(words)})")
    return [words[code] for code in range(len(words))]


def read_values(path):
    """Rows of signoff's values.csv: one figure per row and place (corner or corner and sample)."""
    lines = read_text(path).splitlines()
    table = list(csv.reader(lines))
    if not table or table[0] != ["row", "where", "value", "unit", "netlist"]:
        raise SheetError(f"{path} does not start with the header row,where,value,unit,netlist")
    values = []
    seen = set()
    for number, fields in enumerate(table[1:], 2):
        if not fields:
            continue
        if len(fields) != 5:
            raise SheetError(f"{path} line {number} has {len(fields)} fields, not 5: {lines[number - 1]!r}")
        row, where, text, unit, _ = fields
        place = re.fullmatch(r"(\w+)(?: sample (\d+))?", where)
        if not re.fullmatch(r"\w+", row) or not place or not re.fullmatch(NUMBER, text) or not unit:
            raise SheetError(f"{path} line {number} is garbled: {lines[number - 1]!r}")
        key = (row, where)
        if key in seen:
            raise SheetError(f"{path} gives {row} at {where} twice")
        seen.add(key)
        sample = int(place.group(2)) if place.group(2) else None
        values.append(Value(row, place.group(1), sample, float(text), unit))
    return values


def row_values(values, row, source):
    """Each corner's values of one row, samples in a list; the row must have one."""
    found = {}
    for value in values:
        if value.row == row:
            found.setdefault(value.corner, []).append(value)
    if not found:
        raise SheetError(f"{source} has no value of row {row}")
    return found


def read_conditions(path):
    """Supply and temperature of a run from its header; a later .temp wins, as in ngspice."""
    text = read_text(path)
    vdd = re.findall(rf"^\.param\s+vdd\s*=\s*({NUMBER})\s*$", text, re.MULTILINE)
    temp = re.findall(rf"^\.temp\s+({NUMBER})\s*$", text, re.MULTILINE)
    if not vdd or not temp:
        raise SheetError(f"{path} sets no {'vdd' if not vdd else 'temperature'}")
    return Conditions(float(vdd[-1]), float(temp[-1]))


def read_cells(path):
    """The cells a bench simulated, each marked True when it comes from an extracted layout."""
    lines = read_text(path).splitlines()
    if not lines or not re.fullmatch(r"\* The cells of bench \w+", lines[0].strip()):
        raise SheetError(f"{path} does not start with '* The cells of bench NAME'")
    cells = {}
    for line in lines[1:]:
        match = re.fullmatch(r"\* (\w+)(, extracted by Magic)?", line.strip())
        if match:
            cells[match.group(1)] = bool(match.group(2))
    if not cells:
        raise SheetError(f"{path} names no cell")
    return cells


def netlist_words(cells):
    """How a bench's own blocks were simulated: long form for a table's lead, short form for a column."""
    own = sorted(name for name in cells if not name.startswith(KIT_PREFIX))
    extracted = [name for name in own if cells[name]]
    drawn = [name for name in own if not cells[name]]
    if extracted:
        return f"extracted {join(extracted)} with the other blocks from their schematics", "extracted core"
    return f"{join(drawn)} from their schematics", "schematic"


def read_config(path):
    """Corners and [[spec]] rows of a signoff configuration and the file it includes."""
    def load(file):
        try:
            return tomllib.loads(read_text(file))
        except tomllib.TOMLDecodeError as error:
            raise SheetError(f"{file} is not TOML: {error}") from None

    config = load(path)
    parts = [config]
    if "include" in config:
        parts.append(load(ROOT / config["include"]))
    corners = [corner for part in parts for corner in part.get("corner", [])]
    rows = {spec["name"]: spec for part in parts for spec in part.get("spec", [])}
    if not corners or not rows:
        raise SheetError(f"{path} gives no corners or no rows")
    return [corner["name"] for corner in corners], rows


# waveforms

def read_wave(path, names):
    try:
        return measure.read_wrdata(path, names)
    except measure.MeasureError as error:
        raise SheetError(str(error)) from None


def clock_edges(time, clk, vdd):
    edges = measure.crossings(time, clk, vdd / 2, "rise")
    if len(edges) < 2:
        raise SheetError(f"{len(edges)} clk rising edges, at least two are needed")
    steps = np.diff(edges)
    period = float(np.median(steps))
    # Interpolated crossings of a PWL clock scatter by about a picosecond at reltol 1e-3, far below
    # anything a 10 ns period could be mistaken for.
    if np.max(np.abs(steps - period)) > 5e-12:
        raise SheetError(f"clk is not periodic: edges {steps.min():.4e} to {steps.max():.4e} s apart")
    return edges, period


def flag_timing(wave, vdd):
    """Earliest and latest flag change after each clk rising edge but the first, from one run."""
    time = wave["time"]
    edges, period = clock_edges(time, wave["clk"], vdd)
    moves = np.sort(np.concatenate([measure.crossings(time, wave[f"match[{word}]"], vdd / 2, edge)
                                    for word in range(WORDS) for edge in ("rise", "fall")]))

    # The first search starts from initial conditions, so it is left out, as in the search bench.
    first, last = [], []
    for index in range(1, len(edges)):
        end = edges[index + 1] if index + 1 < len(edges) else time[-1]
        inside = moves[(moves > edges[index]) & (moves < end)]
        if len(inside):
            first.append(inside[0] - edges[index])
            last.append(inside[-1] - edges[index])
    if not first:
        raise SheetError("no flag moved after any clk rising edge but the first")
    return FlagTiming(period, float(min(first)), float(max(last)), len(first))


def traced_edge(wave, vdd, word):
    """The clk edge of the one search after the first in which match[word] falls."""
    time = wave["time"]
    edges, _ = clock_edges(time, wave["clk"], vdd)
    falls = measure.crossings(time, wave[f"match[{word}]"], vdd / 2, "fall")
    falls = falls[falls > edges[1]]
    if len(falls) != 1:
        raise SheetError(f"match[{word}] falls {len(falls)} times after the second clk edge, expected once "
                         "(the traced search)")
    return float(edges[edges < falls[0]][-1])


def clock_frequency(path, vdd):
    wave = read_wave(path, ["clk"])
    _, period = clock_edges(wave["time"], wave["clk"], vdd)
    return 1 / period


# text

def join(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def number(value, unit):
    digits = DIGITS.get(unit)
    text = f"{value:.{digits}f}" if digits is not None else f"{value:.4g}"
    # a small negative value rounds to "-0.0"
    return text.lstrip("-") if float(text) == 0 else text


def quantity(value, unit):
    return f"{number(value, unit)} {unit}"


def table(header, rows):
    """A Markdown table; every cell must be filled."""
    for row in rows:
        if len(row) != len(header) or any(cell in (None, "") for cell in row):
            raise SheetError(f"table row {row} does not fill the columns {header}")
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell).replace("|", "\\|") for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def corner_table(label, columns, lines):
    """One column per corner; lines are (name, {corner: text}), and every corner needs its text."""
    rows = []
    for name, cells in lines:
        missing = [corner for corner in columns if corner not in cells]
        if missing:
            raise SheetError(f"{name} has no figure at {join(missing)}")
        rows.append([name] + [cells[corner] for corner in columns])
    return table([label] + list(columns), rows)


def worst_by_corner(values, row, source, pick):
    """Each corner's worst over its samples (pick is min or max) with the sample count."""
    found = row_values(values, row, source)
    return {corner: (pick(item.value for item in items), len(items), items[0].unit)
            for corner, items in found.items()}


def ordered(corners, order):
    unknown = [corner for corner in corners if corner not in order]
    if unknown:
        raise SheetError(f"corners {unknown} are not in the configuration's corners {order}")
    return [corner for corner in order if corner in corners]


def condition_label(corner, conditions):
    return f"{corner} ({conditions.vdd:g} V, {conditions.temp:g} C)"


def replace_blocks(text, blocks):
    """Puts each block between its <!-- generated: NAME --> and <!-- end: NAME --> markers."""
    starts = re.findall(r"<!-- generated: (\w+) -->", text)
    ends = re.findall(r"<!-- end: (\w+) -->", text)
    if starts != ends or len(set(starts)) != len(starts):
        raise SheetError(f"the sheet's markers do not pair up: generated {starts}, end {ends}")
    missing = sorted(set(blocks) - set(starts))
    unknown = sorted(set(starts) - set(blocks))
    if missing or unknown:
        raise SheetError(f"the sheet lacks markers for {missing} and has markers nothing writes: {unknown}")

    def fill(match):
        name = match.group(1)
        return f"<!-- generated: {name} -->\n{blocks[name].strip()}\n<!-- end: {name} -->"

    result, count = re.subn(r"<!-- generated: (\w+) -->.*?<!-- end: \1 -->", fill, text, flags=re.DOTALL)
    if count != len(blocks):
        raise SheetError(f"{count} marked blocks filled, {len(blocks)} expected")
    return result


# the build folder

class Build:
    """One signoff run of the macro and of its core, with the configuration it was judged by."""

    def __init__(self, folder, core, config, run):
        self.folder = Path(folder)
        self.spec = self.folder / "spec"
        self.core = Path(core)
        self.run = run
        self.order, self.rows = read_config(config)
        self.values = read_values(self.spec / "values.csv")
        self.report = read_json(self.folder / "report.json")

    def corners(self, bench):
        """The corners a bench ran at, each with its folders (several with samples), in configuration order."""
        root = self.spec / bench
        if not root.is_dir():
            raise SheetError(f"{root} is missing: the {bench} bench is not in this run")
        folders = {}
        for folder in sorted(root.iterdir()):
            if folder.is_dir():
                corner = re.sub(r"_sample_\d+$", "", folder.name)
                folders.setdefault(corner, []).append(folder)
        if not folders:
            raise SheetError(f"{root} holds no corner folder")
        return {corner: folders[corner] for corner in ordered(folders, self.order)}

    def netlist(self, bench):
        corners = self.corners(bench)
        first = next(iter(corners.values()))[0]
        return netlist_words(read_cells(first / "cells.spice"))

    def conditions(self, folder):
        header = folder / "header.spice"
        return read_conditions(header if header.exists() else folder / "run.sp")

    def lead(self, bench, corners, extra=""):
        long_form, _ = self.netlist(bench)
        return f"{bench.capitalize()} bench in {self.run}, at {join(corners)}{extra}. Netlist: {long_form}."

    def headers(self, corners):
        return [condition_label(corner, self.conditions(folders[0])) for corner, folders in corners.items()]


# blocks

def pins_block(build):
    corners = build.corners("pins")
    names = [f"{kind}_{group}_ps" for group, _ in PIN_GROUPS for kind in ("setup", "hold")] + ["hold_ps"]
    figures = {corner: printed(folders[0] / "command.log", names) for corner, folders in corners.items()}
    headers = build.headers(corners)
    lines = []
    for group, label in PIN_GROUPS:
        for kind in ("setup", "hold"):
            lines.append((f"{label} {kind}", {header: quantity(figures[corner][f"{kind}_{group}_ps"], "ps")
                                              for header, corner in zip(headers, corners)}))
    lines.append(("worst hold", {header: quantity(figures[corner]["hold_ps"], "ps")
                                 for header, corner in zip(headers, corners)}))
    return build.lead("pins", list(corners)) + "\n\n" + corner_table("input", headers, lines)


def search_timing(build):
    """Search time from the report and flag timing from each corner's waveforms, checked against each other."""
    corners = build.corners("search")
    reported = row_values(build.values, "search_time", build.spec / "values.csv")
    timing = {}
    for corner, folders in corners.items():
        if corner not in reported:
            raise SheetError(f"values.csv has no search_time at {corner}")
        conditions = build.conditions(folders[0])
        wave = read_wave(folders[0] / "search" / "wave.dat", ["clk"] + [f"match[{word}]" for word in range(WORDS)])
        found = flag_timing(wave, conditions.vdd)
        search_time = reported[corner][0].value * 1e-9
        # the wave and the report must be the same run
        if abs(found.latest - search_time) > 1e-12:
            raise SheetError(f"search time at {corner}: {found.latest * 1e9:.4f} ns from wave.dat, "
                             f"{search_time * 1e9:.4f} ns in values.csv")
        timing[corner] = found
    return corners, timing


def corner_cells(values, row, corners, source):
    """One row's single value at each corner, as printed quantities; a corner without it fails."""
    found = row_values(values, row, source)
    cells = {}
    for corner in corners:
        if corner not in found:
            raise SheetError(f"{source} has no {row} at {corner}")
        if len(found[corner]) != 1:
            raise SheetError(f"{source} has {len(found[corner])} values of {row} at {corner}, not one")
        cells[corner] = quantity(found[corner][0].value, found[corner][0].unit)
    return cells


def search_block(build):
    corners, timing = search_timing(build)
    headers = build.headers(corners)
    wake = corner_cells(build.values, "wake_time", corners, build.spec / "values.csv")
    cells = {name: {} for name in ("time", "earliest", "window", "setup", "wake")}
    for header, corner in zip(headers, corners):
        found = timing[corner]
        cells["time"][header] = quantity(found.latest * 1e9, "ns")
        cells["earliest"][header] = quantity(found.earliest * 1e9, "ns")
        cells["window"][header] = quantity((found.period - found.latest + found.earliest) * 1e9, "ns")
        cells["setup"][header] = quantity((found.period - found.latest) * 1e9, "ns")
        cells["wake"][header] = wake[corner]
    periods = {round(found.period * 1e12) for found in timing.values()}
    if len(periods) != 1:
        raise SheetError(f"the search bench ran with clock periods {sorted(periods)} ps")
    period = timing[next(iter(corners))].period
    searches = {found.searches for found in timing.values()}
    lines = [
        ("search time, clk rising to the last flag change", cells["time"]),
        ("wake time, clk rising to the last change of hit, hit_addr and multi", cells["wake"]),
        ("earliest flag change after clk rising", cells["earliest"]),
        (f"flags valid at {1e-6 / period:g} MHz", cells["window"]),
        ("setup left to the next clk rising edge", cells["setup"]),
    ]
    extra = f", {join(sorted(str(count) for count in searches))} timed searches each, clk period {period * 1e9:g} ns"
    return build.lead("search", list(corners), extra) + "\n\n" + corner_table("figure", headers, lines)


def sweep_block(build):
    corners = build.corners("search")
    headers = build.headers(corners)
    rows = []
    for header, (corner, folders) in zip(headers, corners.items()):
        log = folders[0] / "command.log"
        words = read_sweep(log)
        codes = printed(log, ["passing_code", "trim_code"])
        passing, fused = int(codes["passing_code"]), int(codes["trim_code"])
        if passing != len(words) - 1 or words[-1] != 0 or any(word == 0 for word in words[:-1]):
            raise SheetError(f"{log}: the sweep {[f'{word:04x}' for word in words]} does not end at "
                             f"passing code {passing}")
        swept = ", ".join(f"{code}: {word:04x}" for code, word in enumerate(words))
        rows.append([header, swept, str(passing), str(fused)])
    return (build.lead("search", list(corners), ", trim sweep at the corner's process, 1.2 V and 27 C")
            + "\n\n" + table(["corner", "flags at each code", "passing code", "fused code"], rows))


def function_block(build):
    corners = build.corners("function")
    headers = build.headers(corners)
    names = ["correct_flags", "hold_errors"]
    figures = {corner: printed(folders[0] / "command.log", names) for corner, folders in corners.items()}
    lines = [("correct flags", {header: number(figures[corner]["correct_flags"], "flags")
                                for header, corner in zip(headers, corners)}),
             ("flags moved by a write, an idle cycle or clk held high",
              {header: number(figures[corner]["hold_errors"], "flags") for header, corner in zip(headers, corners)})]
    return build.lead("function", list(corners)) + "\n\n" + corner_table("figure", headers, lines)


def sense_block(build):
    corners = build.corners("sense")
    headers = build.headers(corners)
    source = build.spec / "values.csv"
    lines = []
    for row, label, pick in (("match_margin", "match margin, worst word", min),
                             ("miss_margin", "miss margin, worst word", min),
                             ("se_slack", "se slack", min),
                             ("sense_wrong_flags", "wrong flags, most in a sample", max)):
        worst = worst_by_corner(build.values, row, source, pick)
        cells = {}
        for header, corner in zip(headers, corners):
            if corner not in worst:
                raise SheetError(f"values.csv has no {row} at {corner}")
            value, count, unit = worst[corner]
            if count != len(corners[corner]):
                raise SheetError(f"values.csv has {count} samples of {row} at {corner}, the run {len(corners[corner])}")
            cells[header] = quantity(value, unit)
        lines.append((label, cells))
    counts = sorted({len(folders) for folders in corners.values()})
    extra = f", worst of {join(str(count) for count in counts)} mismatch samples at each"
    return build.lead("sense", list(corners), extra) + "\n\n" + corner_table("figure", headers, lines)


def single(build, bench, row):
    """The one corner a bench ran at, its folder, conditions and the row's value there."""
    corners = build.corners(bench)
    if len(corners) != 1:
        raise SheetError(f"the {bench} bench ran at {join(corners)}, the sheet expects one corner")
    corner, folders = next(iter(corners.items()))
    found = row_values(build.values, row, build.spec / "values.csv")
    if corner not in found or len(found[corner]) != 1:
        raise SheetError(f"values.csv has no single {row} at {corner}")
    return corner, folders[0], build.conditions(folders[0]), found[corner][0]


def standby_rows(build):
    """Supply current with clk stopped low, awake and asleep, from the standby bench's one corner."""
    corner, folder, conditions, asleep = single(build, "standby", "standby_leakage")
    awake = printed(folder / "command.log", ["awake_leakage_ua"])["awake_leakage_ua"]
    where, netlist = condition_label(corner, conditions), build.netlist("standby")[1]
    return [
        ["supply current, clk stopped low, awake", "standby", where, quantity(awake, "uA"), netlist],
        ["supply current, clk stopped low, sleep high", "standby", where, quantity(asleep.value, asleep.unit),
         netlist],
    ]


def power_block(build):
    corner, folder, conditions, power = single(build, "power", "power")
    frequency = clock_frequency(folder / "power" / "wave.dat", conditions.vdd)
    if power.unit != "mW":
        raise SheetError(f"power is given in {power.unit}, not mW")
    energy = power.value * 1e-3 / frequency * 1e12
    rows = [
        [f"supply power at {frequency * 1e-6:g} MHz, all words missing, key inverting each search", "power",
         condition_label(corner, conditions), quantity(power.value, power.unit), build.netlist("power")[1]],
        ["energy per search", "power", condition_label(corner, conditions), quantity(energy, "pJ"),
         build.netlist("power")[1]],
    ] + standby_rows(build)
    return (f"Power and standby benches in {build.run}. Netlist: {build.netlist('power')[0]}.\n\n"
            + table(["figure", "bench", "corner", "value", "netlist"], rows))


def read_trim_delays(path):
    """Replica delay at every code, settled and on the first search after a change, from the trim deck's log."""
    found = {"settled": {}, "first": {}}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        line = line.strip()
        if not line.startswith("delay_"):
            continue
        match = re.fullmatch(rf"delay_(settled|first)_c(\d+)_ps\s*=\s*({NUMBER})", line)
        if not match:
            raise SheetError(f"{path} line {number} is garbled: {line!r}")
        kind, code = match.group(1), int(match.group(2))
        if code in found[kind]:
            raise SheetError(f"{path} prints delay_{kind}_c{code}_ps twice")
        found[kind][code] = float(match.group(3)) * 1e-12
    for kind, delays in found.items():
        if sorted(delays) != list(range(CODES)):
            missing = sorted(set(range(CODES)) - set(delays))
            raise SheetError(f"{path} has no {kind} delay at codes {missing}")
    return [found["settled"][code] for code in range(CODES)], [found["first"][code] for code in range(CODES)]


def trim_figures(build):
    corners = build.corners("trim")
    if len(corners) != 1:
        raise SheetError(f"the trim bench ran at {join(corners)}, the sheet expects one corner")
    corner, folders = next(iter(corners.items()))
    folder = folders[0]
    settled, first = read_trim_delays(folder / "run.log")
    summary = printed(folder / "post.log", ["span_ps", "step_min_ps", "step_max_ps", "first_settled_diff_max_ps",
                                            "passing_code", "code0_fails"])
    steps = np.diff(settled) * 1e12
    # post.log and run.log must be the same run
    if abs((settled[-1] - settled[0]) * 1e12 - summary["span_ps"]) > 0.1 or \
            abs(steps.min() - summary["step_min_ps"]) > 0.1 or abs(steps.max() - summary["step_max_ps"]) > 0.1:
        raise SheetError(f"{folder}: post.log's span and steps do not follow from run.log's delays")
    return corner, folder, settled, first, summary


def trim_block(build):
    corner, folder, settled, first, summary = trim_figures(build)
    conditions = build.conditions(folder)
    rows = [[str(code), quantity(settled[code] * 1e12, "ps"), quantity(first[code] * 1e12, "ps"),
             quantity((settled[code] - settled[code - 1]) * 1e12, "ps") if code else "first code"]
            for code in range(CODES)]
    code0 = "fails" if summary["code0_fails"] else "passes"
    text = [
        build.lead("trim", [condition_label(corner, conditions)]),
        "",
        f"Span {quantity(summary['span_ps'], 'ps')}, steps {quantity(summary['step_min_ps'], 'ps')} to "
        f"{quantity(summary['step_max_ps'], 'ps')}. The first search after a code change differs from the settled "
        f"delay by at most {quantity(summary['first_settled_diff_max_ps'], 'ps')}. Code 0 {code0} in this bench, "
        f"and the first passing code is {int(summary['passing_code'])}.",
        "",
        table(["code", "settled delay", "first search", "step"], rows),
    ]
    return "\n".join(text)


def area_block(build):
    report = read_json(build.core / "report.json")
    area = report.get("figures", {}).get("cam_core.area_um2")
    if not isinstance(area, (int, float)):
        raise SheetError(f"{build.core / 'report.json'} has no figure cam_core.area_um2")
    status = {item.get("name"): item.get("status") for item in report.get("checks", {}).get("lvs", {}).get("items", [])}
    drc = {item.get("name"): item.get("status") for item in report.get("checks", {}).get("drc", {}).get("items", [])}
    if status.get("cam_core") is None or drc.get("cam_core") is None:
        raise SheetError(f"{build.core / 'report.json'} has no DRC or LVS result for cam_core")
    return (f"Core configuration (signoff/core.toml) in {build.run}: the drawn cam_core covers "
            f"{quantity(area, 'um2')}, with DRC {'clean' if drc['cam_core'] == 'pass' else 'failing'} and LVS "
            f"{'matched' if status['cam_core'] == 'pass' else 'not matched'}.")


# sign-off rows

def row_bench(build, name):
    figure = build.rows[name].get("figure", "")
    if "." not in figure:
        raise SheetError(f"row {name} has no figure of the form bench.name")
    return figure.split(".")[0], figure


def row_netlist(build, name):
    bench, figure = row_bench(build, name)
    if figure in LATER_SOURCE:
        return LATER_SOURCE[figure]
    if bench in LATER_SOURCE:
        return LATER_SOURCE[bench]
    if not (build.spec / bench).is_dir():
        return "not run"
    return build.netlist(bench)[1]


def row_statuses(build):
    """Each configured row's status in the report: met, missed or pending, stretch rows marked."""
    path = build.folder / "report.json"
    try:
        spec = build.report["checks"]["spec"]
        items, notes = spec["items"], spec["notes"]
    except (KeyError, TypeError):
        raise SheetError(f"{path} has no checks.spec items and notes") from None
    statuses = {}
    for item in items:
        name, status, text = item.get("name"), item.get("status"), item.get("text")
        if name not in build.rows:
            continue
        if status == "pass":
            statuses[name] = ("met", text)
        elif status == "fail" and item.get("pending"):
            statuses[name] = ("pending", item["pending"])
        elif status == "fail":
            statuses[name] = ("missed", text)
        else:
            raise SheetError(f"{path}: row {name} has status {status!r}")
    for note in notes:
        match = re.fullmatch(r"stretch row (\w+), (met|missed)[^:]*: (.*)", note)
        if match and match.group(1) in build.rows:
            statuses[match.group(1)] = (f"{match.group(2)} (stretch)", match.group(3))
    missing = [name for name in build.rows if name not in statuses]
    if missing:
        raise SheetError(f"{path} gives no status for rows {missing}")
    return statuses


def status_block(build):
    statuses = row_statuses(build)
    rows = []
    for name, (status, text) in statuses.items():
        netlist = "none" if status == "pending" else row_netlist(build, name)
        rows.append([name, row_bench(build, name)[0], netlist, status, text])
    verdict = build.report.get("verdict")
    if not verdict:
        raise SheetError(f"{build.folder / 'report.json'} has no verdict")
    return (f"signoff's verdict on signoff/centam.toml in {build.run}: {verdict}.\n\n"
            + table(["row", "bench", "netlist", "status", "figure or reason"], rows))


def open_block(build):
    statuses = row_statuses(build)
    missed = [f"{name}{', a stretch row,' if 'stretch' in status else ''} at {text}"
              for name, (status, text) in statuses.items() if status.startswith("missed")]
    pending = [name for name, (status, _) in statuses.items() if status == "pending"]
    text = [f"In {build.run}, signoff's verdict is {build.report.get('verdict')}."]
    text.append(f"Missed: {join(missed)}." if missed else "No row with a figure is missed.")
    if pending:
        text.append(f"Pending in signoff/pending: {join(pending)}.")
    text.append("Every other row is met.")
    return " ".join(text)


def later_block(build, part):
    figures = LATER[part]
    names = [name for name, row in build.rows.items() if row.get("figure") in figures]
    if not names:
        raise SheetError(f"no row of the configuration has the figures {figures}")
    rows, absent = [], []
    for name in names:
        found = [value for value in build.values if value.row == name]
        if not found:
            absent.append(f"{build.rows[name]['figure']} (row {name})")
            continue
        for value in found:
            where = value.corner + (f" sample {value.sample}" if value.sample is not None else "")
            rows.append([name, build.rows[name]["figure"], where, quantity(value.value, value.unit),
                         row_netlist(build, name)])
    text = []
    if rows:
        text.append(f"From {build.run}:\n\n" + table(["row", "figure", "where", "value", "netlist"], rows))
    if absent:
        text.append(f"{join(absent)}: not in {build.run}.")
    return "\n\n".join(text)


def blocks(build):
    found = {
        "open": open_block(build),
        "pins": pins_block(build),
        "search": search_block(build),
        "function": function_block(build),
        "sense": sense_block(build),
        "power": power_block(build),
        "trim": trim_block(build),
        "sweep": sweep_block(build),
        "area": area_block(build),
        "status": status_block(build),
    }
    for part in LATER:
        found[part] = later_block(build, part)
    return found


# plots

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "figure.dpi": 100})
    return plt


def save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def plot_trim(build, path):
    plt = pyplot()
    corner, folder, settled, first, _ = trim_figures(build)
    conditions = build.conditions(folder)
    codes = np.arange(CODES)
    figure, axes = plt.subplots(figsize=(5.5, 3.2))
    axes.plot(codes, np.array(settled) * 1e12, "o-", markersize=3, label="settled code")
    axes.plot(codes, np.array(first) * 1e12, "x", markersize=4, label="first search after a change")
    axes.set_xlabel("trim code")
    axes.set_ylabel("replica delay, sl to se (ps)")
    axes.set_xticks(codes)
    axes.grid(alpha=0.3)
    axes.legend(loc="upper left")
    axes.set_title(f"Replica delay against code, trim bench at {condition_label(corner, conditions)}, "
                   f"{build.netlist('trim')[1]}\n{build.run}")
    save(plt, figure, path)


def plot_search_time(build, path):
    plt = pyplot()
    corners, timing = search_timing(build)
    headers = [label.replace(" (", "\n(") for label in build.headers(corners)]
    limit = build.rows["search_time"].get("max")
    if limit is None:
        raise SheetError("row search_time has no max")
    figure, axes = plt.subplots(figsize=(5.5, 3.2))
    times = [timing[corner].latest * 1e9 for corner in corners]
    bars = axes.bar(headers, times, color="tab:blue", width=0.6)
    axes.bar_label(bars, labels=[number(value, "ns") for value in times], fontsize=7)
    axes.axhline(limit, color="tab:red", linestyle="--", linewidth=1)
    axes.text(len(times) - 0.5, limit, f"row search_time, at most {limit:g} ns", color="tab:red", ha="right",
              va="bottom", fontsize=7)
    axes.set_ylabel("search time (ns)")
    axes.set_ylim(0, limit * 1.15)
    axes.set_title(f"Search time per corner, search bench, {build.netlist('search')[1]}\n{build.run}")
    save(plt, figure, path)


TRACED_WORD = 0


def plot_search_waves(build, path):
    plt = pyplot()
    corners = build.corners("search")
    if "tt" not in corners:
        raise SheetError("the search bench did not run at tt")
    folder = corners["tt"][0]
    conditions = build.conditions(folder)
    nodes = ["clk", f"match[{TRACED_WORD}]", f"xdut.ml[{TRACED_WORD}]", "xdut.rml", "xdut.se"]
    wave = read_wave(folder / "search" / "wave.dat", nodes)
    time = wave["time"]
    edge = traced_edge(wave, conditions.vdd, TRACED_WORD)

    # the traced search's own crossings, as the bench logged them
    logged = read_crossings(folder / "command.log")
    flag = f"match[{TRACED_WORD}]"
    for name, node, direction in (("se", "xdut.se", "rise"), (flag, flag, "fall")):
        if name not in logged:
            raise SheetError(f"{folder / 'command.log'} gives no crossing of {name}")
        crossing = measure.first_crossing(time, wave[node], conditions.vdd / 2, direction, after=edge) - edge
        if abs(crossing - logged[name]) > 1e-12:
            raise SheetError(f"{name} crosses {crossing * 1e12:.1f} ps after clk in wave.dat, "
                             f"{logged[name] * 1e12:.1f} ps in command.log")

    end = logged[f"match[{TRACED_WORD}]"] + 0.4e-9
    inside = (time >= edge - 0.2e-9) & (time <= edge + end)
    shown = (time[inside] - edge) * 1e9
    figure, axes = plt.subplots(figsize=(5.5, 3.4))
    axes.plot(shown, wave["clk"][inside], color="0.7", linewidth=1, label="clk")
    for node, label in ((f"xdut.ml[{TRACED_WORD}]", f"ml[{TRACED_WORD}], one-bit miss"), ("xdut.rml", "rml"),
                        ("xdut.se", "se"), (f"match[{TRACED_WORD}]", f"match[{TRACED_WORD}]")):
        axes.plot(shown, wave[node][inside], linewidth=1.2, label=label)
    axes.axvline(logged["se"] * 1e9, color="0.4", linestyle=":", linewidth=1, label="se at half supply")
    axes.set_xlabel("time after clk rising (ns)")
    axes.set_ylabel("voltage (V)")
    axes.grid(alpha=0.3)
    axes.legend(loc="center right", fontsize=7)
    axes.set_title(f"Traced search at {condition_label('tt', conditions)}, word {TRACED_WORD} missing by one bit, "
                   f"{build.netlist('search')[1]}\n{build.run}")
    save(plt, figure, path)


PLOT_FILES = {"trim_delay.png": plot_trim, "search_time.png": plot_search_time,
              "search_waves.png": plot_search_waves}


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", nargs="?", default=str(BUILD), help="signoff build folder of the macro")
    parser.add_argument("--run", required=True, help='run label, for example "run D, clean-clone CI at d6e17dc"')
    parser.add_argument("--core", help="signoff build folder of the core (default: core beside the macro's)")
    parser.add_argument("--config", default=str(CONFIG), help="signoff configuration the run was judged by")
    parser.add_argument("--sheet", default=str(SHEET))
    parser.add_argument("--plots", default=str(PLOTS))
    args = parser.parse_args(argv)
    if not args.run.strip():
        parser.error("--run must name the run")

    folder = Path(args.build)
    build = Build(folder, Path(args.core) if args.core else folder.parent / "core", Path(args.config), args.run)
    sheet = Path(args.sheet)
    text = replace_blocks(read_text(sheet), blocks(build))

    plots = Path(args.plots)
    plots.mkdir(parents=True, exist_ok=True)
    for name, plot in PLOT_FILES.items():
        plot(build, plots / name)
    sheet.write_text(text)
    print(f"wrote {sheet} and {', '.join(str(plots / name) for name in PLOT_FILES)}")


if __name__ == "__main__":
    try:
        main()
    except (SheetError, measure.MeasureError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
