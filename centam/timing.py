"""Setup and hold at the macro pins: netlist wiring, pin skew, capture decisions and bisection."""

import re
from dataclasses import dataclass, field

import numpy as np

from centam import measure
from centam.measure import MeasureError


class NetlistError(Exception):
    """A netlist that does not give the wiring the bench needs."""


# netlist wiring

def _logical_lines(text):
    """Netlist lines with continuations joined; comment lines are kept for PININFO."""
    lines = []
    last = None
    for raw in text.splitlines():
        line = raw.strip()
        if not line:
            continue
        # xschem continues a long PININFO comment on lines that start with '*+'
        if line.startswith("*+"):
            if not lines or not lines[-1].upper().startswith("*.PININFO"):
                raise NetlistError(f"comment continuation that follows no PININFO line: {raw!r}")
            lines[-1] += " " + line[2:].strip()
            continue
        if line.startswith("+"):
            if last is None:
                raise NetlistError(f"continuation with nothing to continue: {raw!r}")
            lines[last] += " " + line[1:].strip()
            continue
        if not line.startswith("*"):
            last = len(lines)
        lines.append(line)
    return lines


def expand_bus(name):
    """a[3:0] becomes a[3] a[2] a[1] a[0]; a plain name stays as it is."""
    match = re.fullmatch(r"(.+)\[(\d+):(\d+)\]", name)
    if not match:
        if re.search(r"[\[\]:]", name) and not re.fullmatch(r"[^\[\]:]+\[\d+\]", name):
            raise NetlistError(f"unreadable pin name {name!r}")
        return [name]
    base, first, last = match.group(1), int(match.group(2)), int(match.group(3))
    step = -1 if first >= last else 1
    return [f"{base}[{index}]" for index in range(first, last + step, step)]


@dataclass
class Subckt:
    name: str
    ports: list
    directions: dict
    body: list = field(default_factory=list)


def subckt(text, name, pininfo=True):
    """The ports, pin directions (I, O, B) and body lines of one subcircuit.

    Directions come from xschem's PININFO line; pininfo=False leaves them empty.
    """
    lines = _logical_lines(text)
    starts = [index for index, line in enumerate(lines)
              if line.split()[0].lower() == ".subckt" and len(line.split()) > 1 and line.split()[1] == name]
    if len(starts) != 1:
        raise NetlistError(f"{len(starts)} definitions of subcircuit {name}, expected one")
    start = starts[0]
    ports = [token for token in lines[start].split()[2:] if "=" not in token]
    if not ports or len(set(ports)) != len(ports):
        raise NetlistError(f"subcircuit {name} has no ports or repeats one: {ports}")

    body = []
    for line in lines[start + 1:]:
        if line.split()[0].lower() == ".ends":
            break
        body.append(line)
    else:
        raise NetlistError(f"subcircuit {name} has no .ends")

    # pin directions
    directions = {}
    infos = [line for line in body if line.upper().startswith("*.PININFO")]
    if not pininfo:
        infos = []
    elif len(infos) != 1:
        raise NetlistError(f"subcircuit {name} has {len(infos)} PININFO lines, expected one")
    for item in infos[0].split()[1:] if infos else []:
        pin, _, direction = item.rpartition(":")
        if not pin or direction not in ("I", "O", "B"):
            raise NetlistError(f"subcircuit {name}: unreadable PININFO entry {item!r}")
        for bit in expand_bus(pin):
            directions[bit] = direction
    if pininfo and set(directions) != set(ports):
        raise NetlistError(f"subcircuit {name}: PININFO names {sorted(directions)} against ports {sorted(ports)}")
    return Subckt(name, ports, directions, [line for line in body if not line.startswith("*")])


@dataclass
class Instance:
    name: str
    nets: list
    cell: Subckt

    def net(self, port):
        if port not in self.cell.ports:
            raise NetlistError(f"{self.cell.name} has no port {port!r} (ports: {self.cell.ports})")
        return self.nets[self.cell.ports.index(port)]

    def line(self):
        return " ".join([self.name] + self.nets + [self.cell.name])


def instances(top, cell):
    """The instances of cell in the body of subcircuit top."""
    found = []
    for line in top.body:
        tokens = [token for token in line.split() if "=" not in token]
        if not tokens[0].lower().startswith("x") or tokens[-1] != cell.name:
            continue
        nets = tokens[1:-1]
        if len(nets) != len(cell.ports):
            raise NetlistError(f"{tokens[0]} gives {len(nets)} nets to {cell.name}, which has {len(cell.ports)} ports")
        found.append(Instance(tokens[0], nets, cell))
    if not found:
        raise NetlistError(f"no instance of {cell.name} in {top.name}")
    return found


def undriven(parts, sources):
    """Input nets of the instances that no output among them and no source in sources drives."""
    driven = set(sources)
    for part in parts:
        driven |= {net for port, net in zip(part.cell.ports, part.nets) if part.cell.directions[port] != "I"}
    inputs = {net for part in parts for port, net in zip(part.cell.ports, part.nets)
              if part.cell.directions[port] == "I"}
    return sorted(inputs - driven)


# waveforms

def pin_skew(time, clk, data, vdd, edge, direction, half_period):
    """Data pin crossing minus clk pin rising crossing, both at half supply, around one clock edge.

    Exactly one crossing of each must fall within half a period of edge.
    """
    vdd = measure._vdd(vdd)
    edge = measure._number(edge, "edge")
    half_period = measure._number(half_period, "half_period")
    if half_period <= 0:
        raise MeasureError(f"half_period must be positive, not {half_period}")
    start, end = edge - half_period, edge + half_period
    clock = measure._in_window(measure.crossings(time, clk, vdd / 2, "rise"), start, end)
    if len(clock) != 1:
        raise MeasureError(f"{len(clock)} clk rising crossings between {start:.4e} and {end:.4e}, expected one")
    moves = measure._in_window(measure.crossings(time, data, vdd / 2, direction), start, end)
    if len(moves) != 1:
        raise MeasureError(f"{len(moves)} data {direction} crossings between {start:.4e} and {end:.4e}, "
                           "expected one")
    return float(moves[0] - clock[0])


def captured_new(time, output, when, vdd, old, new):
    """True when output holds the new data value at when, False when it holds the old one."""
    if old not in (0, 1) or new not in (0, 1) or old == new:
        raise MeasureError(f"old and new values must be 0 and 1 in some order, not {old!r} and {new!r}")
    return measure.logic_level(measure.value_at(time, output, when), vdd) == new


def worst(values):
    """The largest of the values, which must all be finite numbers."""
    try:
        numbers = [measure._number(value, "value") for value in values]
    except TypeError as error:
        raise MeasureError(f"values are not a list: {values!r}") from error
    if not numbers:
        raise MeasureError("no values to take the worst of")
    return max(numbers)


# bisection

@dataclass
class Boundary:
    """The data offset that separates capture of the new value (early) from the old one (late).

    Offsets are the source's change time minus the clock edge, and every trial halves the
    bracket. The window's ends are never run themselves, so a boundary outside the window
    leaves one side without a trial and result() fails. The skews are the ones measured at
    the pins in the tightest trial on each side.
    """

    early: float
    late: float
    early_skew: float | None = None
    late_skew: float | None = None
    trials: int = 0

    def __post_init__(self):
        self.early = measure._number(self.early, "early")
        self.late = measure._number(self.late, "late")
        if self.late <= self.early:
            raise MeasureError(f"window {self.early} to {self.late} is empty")

    def offset(self):
        return (self.early + self.late) / 2

    def record(self, new, skew):
        if not isinstance(new, (bool, np.bool_)):
            raise MeasureError(f"capture result is not a boolean: {new!r}")
        skew = measure._number(skew, "skew")
        if new:
            self.early, self.early_skew = self.offset(), skew
        else:
            self.late, self.late_skew = self.offset(), skew
        self.trials += 1

    def result(self):
        """Setup and hold in seconds, setup counted before the edge and hold after it."""
        if self.early_skew is None:
            raise MeasureError(f"the new value was not captured in {self.trials} trials up to {self.late:.4e}, "
                               "the window starts too late")
        if self.late_skew is None:
            raise MeasureError(f"the old value was not kept in {self.trials} trials from {self.early:.4e}, "
                               "the window ends too early")
        return -self.early_skew, self.late_skew
