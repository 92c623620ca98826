#!/usr/bin/env python3
"""Draws xschem/hit_encoder.sch from the gate list below and checks its logic on every flag word."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
WORDS = 16
PORTS = ([f"match[{i}]" for i in reversed(range(WORDS))] + ["hit"]
         + [f"hit_addr[{i}]" for i in reversed(range(4))] + ["multi", "vdd", "vss"])
OUTPUTS = ["hit", "hit_addr[0]", "hit_addr[1]", "hit_addr[2]", "hit_addr[3]", "multi"]


# Networks are nested tuples: ("s", ...) in series, ("p", ...) in parallel, a net name for one device.
# A gate's pull-down is its network of NMOS and its pull-up the dual network of PMOS. In a series
# network the first item sits next to the output.

def dual(network):
    if isinstance(network, str):
        return network
    kind, *items = network
    return ("p" if kind == "s" else "s", *[dual(item) for item in items])


def inputs_of(network):
    if isinstance(network, str):
        return [network]
    return [name for item in network[1:] for name in inputs_of(item)]


class Gate:
    """One static CMOS gate, out = NOT(pull-down network). n and p are unit widths in micrometres, and
    each device is drawn that wide times the number of devices in series on its longest path."""

    def __init__(self, name, out, network, ratio=2.0, effort=None):
        self.name, self.out, self.network, self.ratio, self.effort = name, out, network, ratio, effort
        self.n = self.p = SMALLEST

    def devices(self):
        found = []
        self._place(self.network, "nmos", self.out, "vss", 0, found, self.n)
        self._place(dual(self.network), "pmos", self.out, "vdd", 0, found, self.p)
        return found

    @staticmethod
    def _depth(network):
        if isinstance(network, str):
            return 1
        depths = [Gate._depth(item) for item in network[1:]]
        return sum(depths) if network[0] == "s" else max(depths)

    def _place(self, network, kind, top, bottom, outside, found, unit):
        # outside counts the devices in series with this part of the network on its longest path
        if isinstance(network, str):
            found.append((f"M{self.name}_{kind[0]}{len(found)}", kind, top, network, bottom,
                          round(unit * (outside + 1), 2)))
            return
        kind_of_net, *items = network
        if kind_of_net == "p":
            for item in items:
                self._place(item, kind, top, bottom, outside, found, unit)
            return
        depths = [self._depth(item) for item in items]
        node = top
        for index, item in enumerate(items):
            below = bottom if index == len(items) - 1 else f"{self.name}_{kind[0]}{len(found)}x{index}"
            self._place(item, kind, node, below, outside + sum(depths) - depths[index], found, unit)
            node = below


# Sizing: working back from the pins, each gate's NMOS and PMOS unit widths add up to its load (the
# gate widths it drives, or PIN_LOAD at a pin) over EFFORT, split by the gate's p/n ratio. PIN_LOAD is the
# pin's 20 fF, the buf_2 input and the clamp drain as gate width at about 1.5 fF/um.
PIN_LOAD = 15.0
EFFORT = 2.5
SMALLEST = 0.3


def size(gate_list, effort=EFFORT):
    load = {name: PIN_LOAD for name in OUTPUTS}
    for gate in reversed(gate_list):
        drive = max(load.get(gate.out, 0.0) / (gate.effort or effort), SMALLEST * (1 + gate.ratio))
        gate.n = round(drive / (1 + gate.ratio), 2)
        gate.p = round(drive - gate.n, 2)
        for _, _, _, net, _, width in gate.devices():
            load[net] = load.get(net, 0.0) + width
    return load


def nand(*names):
    return ("s", *names)


def nor(*names):
    return ("p", *names)


# the design

def gates():
    m = [f"match[{i}]" for i in range(WORDS)]
    g = []

    # first level: pair none (one for the hit tree, one for the rest), pair not-both, flag complements
    for j in range(8):
        g.append(Gate(f"nph{j}", f"nph_{j}", nor(m[2 * j], m[2 * j + 1])))
        g.append(Gate(f"npa{j}", f"npa_{j}", nor(m[2 * j], m[2 * j + 1])))
        g.append(Gate(f"npb{j}", f"npb_{j}", nand(m[2 * j], m[2 * j + 1])))
    for i in range(WORDS):
        g.append(Gate(f"mb{i}", f"mb_{i}", m[i]))

    # second level: pair any, pair not-lowest-odd, four any, four two-or-more, lower eight any
    for j in range(8):
        g.append(Gate(f"ap{j}", f"ap_{j}", nand(f"mb_{2 * j}", f"mb_{2 * j + 1}")))
        g.append(Gate(f"obp{j}", f"obp_{j}", nand(m[2 * j + 1], f"mb_{2 * j}")))
    for q in range(4):
        g.append(Gate(f"a4h{q}", f"a4h_{q}", nand(f"nph_{2 * q}", f"nph_{2 * q + 1}")))
        g.append(Gate(f"a4{q}", f"a4_{q}", nand(f"npa_{2 * q}", f"npa_{2 * q + 1}")))
        g.append(Gate(f"t4{q}", f"t4_{q}", ("s", f"npb_{2 * q}", f"npb_{2 * q + 1}",
                                            nor(f"npa_{2 * q}", f"npa_{2 * q + 1}"))))
    for copy in range(3):
        g.append(Gate(f"a8x{copy}", f"a8x_{copy}", nand("nph_0", "nph_1", "nph_2", "nph_3"), effort=8))

    # third level: four lowest-odd, four none, four lowest in the upper pair, eight none, eight not two
    for q in range(4):
        g.append(Gate(f"o4{q}", f"o4_{q}", ("s", f"obp_{2 * q}", nor(f"ap_{2 * q}", f"obp_{2 * q + 1}"))))
        g.append(Gate(f"n4{q}", f"n4_{q}", f"a4_{q}"))
        g.append(Gate(f"u4{q}", f"u4_{q}", nor(f"ap_{2 * q}", f"npa_{2 * q + 1}")))
    for h in range(2):
        g.append(Gate(f"n8h{h}", f"n8h_{h}", nor(f"a4h_{2 * h}", f"a4h_{2 * h + 1}")))
        g.append(Gate(f"tb8{h}", f"tb8_{h}", nor(f"t4_{2 * h}", f"t4_{2 * h + 1}",
                                                 nand(f"a4_{2 * h}", f"a4_{2 * h + 1}"))))
    g.append(Gate("n8u", "n8u", nor("a4_2", "a4_3")))

    # fourth level: eight not-lowest-odd, not-bit-1, not-bit-2; hit, multi and bit 3
    for h in range(2):
        lo, hi = 2 * h, 2 * h + 1
        g.append(Gate(f"ob8{h}", f"ob8_{h}", nor(f"o4_{lo}", nand(f"n4_{lo}", f"o4_{hi}"))))
        g.append(Gate(f"ub8{h}", f"ub8_{h}", nor(f"u4_{lo}", nand(f"n4_{lo}", f"u4_{hi}"))))
        g.append(Gate(f"vb8{h}", f"vb8_{h}", nand(f"n4_{lo}", f"a4_{hi}")))
    g.append(Gate("hit", "hit", nand("n8h_0", "n8h_1")))
    g.append(Gate("multi", "multi", ("s", "tb8_0", "tb8_1", nor("n8h_0", "n8h_1"))))
    g.append(Gate("addr3", "hit_addr[3]", nor("n8u", "a8x_0")))

    # fifth level: address bits 0 to 2, the lower eight's or, when it is empty, the upper eight's
    for bit, name in ((0, "ob8"), (1, "ub8"), (2, "vb8")):
        g.append(Gate(f"addr{bit}", f"hit_addr[{bit}]", ("s", f"{name}_0", nor(f"{name}_1", f"a8x_{bit}"))))
    g = used(g)
    size(g)
    return g


def used(gate_list):
    """The gates whose outputs something reads, so that a regular pattern need not be trimmed by hand."""
    for _ in range(len(gate_list)):
        read = {name for gate in gate_list for name in inputs_of(gate.network)} | set(OUTPUTS)
        kept = [gate for gate in gate_list if gate.out in read]
        if len(kept) == len(gate_list):
            break
        gate_list = kept
    return gate_list


# logic check, switch level, on every flag word

def expected(words):
    words = np.asarray(words)
    lowest = np.zeros_like(words)
    for bit in reversed(range(WORDS)):
        lowest = np.where((words >> bit) & 1, bit, lowest)
    ones = sum((words >> bit) & 1 for bit in range(WORDS))
    return {"hit": words != 0, "multi": ones > 1,
            **{f"hit_addr[{bit}]": ((lowest >> bit) & 1).astype(bool) for bit in range(4)}}


def evaluate(devices, words):
    """Every net's level for every flag word, by conduction through the devices. Each net must be pulled
    one way only; nets are settled in order of their inputs."""
    words = np.asarray(words)
    level = {"vdd": np.ones(len(words), bool), "vss": np.zeros(len(words), bool)}
    for i in range(WORDS):
        level[f"match[{i}]"] = ((words >> i) & 1).astype(bool)
    pending = _channel_groups(devices)
    for _ in range(len(pending) + 1):
        if not pending:
            break
        waiting = []
        for group in pending:
            gates_in = {device[3] for device in group["devices"]}
            if not all(name in level for name in gates_in):
                waiting.append(group)
                continue
            for out in group["outputs"]:
                up = _connected(group["devices"], "vdd", out, level, len(words))
                down = _connected(group["devices"], "vss", out, level, len(words))
                if np.any(up & down):
                    raise ValueError(f"{out} is pulled both ways for {int(np.sum(up & down))} words")
                if np.any(~up & ~down):
                    raise ValueError(f"{out} floats for {int(np.sum(~up & ~down))} words")
                level[out] = up
        if len(waiting) == len(pending):
            raise ValueError("a loop or a missing input: " + ", ".join(sorted(g["outputs"][0] for g in waiting)))
        pending = waiting
    return level


def _channel_groups(devices):
    """Devices joined through their channels, rails excepted; nets that some device gate reads, or the
    block's outputs, are the group's outputs."""
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for _, _, drain, _, source, _ in devices:
        nets = [net for net in (drain, source) if net not in ("vdd", "vss")]
        for net in nets:
            find(net)
        if len(nets) == 2:
            parent[find(nets[0])] = find(nets[1])
    read = {device[3] for device in devices} | set(OUTPUTS)
    groups = {}
    for device in devices:
        net = device[2] if device[2] not in ("vdd", "vss") else device[4]
        groups.setdefault(find(net), []).append(device)
    result = []
    for members in groups.values():
        nets = {net for device in members for net in (device[2], device[4])} - {"vdd", "vss"}
        outs = sorted(net for net in nets if net in read)
        if not outs:
            raise ValueError(f"devices {members[0][0]} and others drive no net that is read")
        result.append({"devices": members, "outputs": outs})
    return result


def _connected(devices, rail, target, level, count):
    reach = {rail: np.ones(count, bool)}
    for _ in range(len(devices) + 1):
        changed = False
        for _, kind, drain, gate, source, _ in devices:
            on = level[gate] if kind == "nmos" else ~level[gate]
            for a, b in ((drain, source), (source, drain)):
                if a in reach:
                    new = reach[a] & on
                    if b in ("vdd", "vss"):
                        continue
                    old = reach.get(b, np.zeros(count, bool))
                    if np.any(new & ~old):
                        reach[b] = old | new
                        changed = True
        if not changed:
            break
    return reach.get(target, np.zeros(count, bool))


def check(devices):
    """Raises ValueError unless every output is right for all 65536 flag words."""
    words = np.arange(1 << WORDS)
    level = evaluate(devices, words)
    want = expected(words)
    for name in OUTPUTS:
        if name not in level:
            raise ValueError(f"no device drives {name}")
        wrong = int(np.sum(level[name] != want[name]))
        if wrong:
            first = int(words[level[name] != want[name]][0])
            raise ValueError(f"{name} is wrong for {wrong} flag words, the first {first:04x}")
    return len(words)


# netlist reader for --check

def read_netlist(path):
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    body = re.search(r"^\.subckt hit_encoder .*?$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise ValueError(f"{path} holds no .subckt hit_encoder")
    devices = []
    for line in body.group(1).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if len(words) < 6 or words[5] not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            raise ValueError(f"not a drawn transistor: {line.strip()}")
        width = float(re.search(r"w=([\d.]+)u", line).group(1))
        devices.append((words[0], words[5][-4:], words[1], words[2], words[3], width))
    return devices


# schematic

def schematic(gate_list):
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "T {generated by xschem/hit_encoder.py from its gate list; edit the script, not this file} "
             "0 -2700 0 0 0.2 0.2 {}",
             "T {Hit encoder: hit, multi and the lowest matching address from the sixteen match flags} "
             "0 -2600 0 0 0.3 0.3 {}",
             "T {Each flag drives two pair NORs (one for the hit tree), a pair NAND for multi and, but for flags 3, 7, 11} "
             "0 -2560 0 0 0.15 0.15 {}",
             "T {and 15, an inverter.} "
             "0 -2540 0 0 0.15 0.15 {}",
             "T {The address bits are built up over pairs, fours and eights: the lowest-odd, lowest-in-upper-pair and} "
             "0 -2520 0 0 0.15 0.15 {}",
             "T {lowest-in-upper-four of a part are the lower half's, or the upper half's when the lower half is empty.} "
             "0 -2500 0 0 0.15 0.15 {}",
             "T {Bits 0 to 2 are five gates from a flag, hit, multi and bit 3 four. Widths come from the script's sizing} "
             "0 -2480 0 0 0.15 0.15 {}",
             "T {pass, in micrometres, L = 0.13u throughout.} 0 -2460 0 0 0.15 0.15 {}"]
    label = 0
    x = 0
    for gate in gate_list:
        devices = gate.devices()
        y = -2300
        lines.append(f"T {{{gate.name}}} {x} {y - 80} 0 0 0.15 0.15 {{}}")
        for name, kind, drain, gate_net, source, width in devices:
            top, bottom = (drain, source) if kind == "nmos" else (source, drain)
            lines.append(f"C {{sg13g2_pr/sg13_lv_{kind}.sym}} {x + 40} {y} 0 0 {{name={name} l=0.13u w={width:g}u "
                         f"ng=1 m=1 model=sg13_lv_{kind} spiceprefix=X}}")
            body = "vss" if kind == "nmos" else "vdd"
            for dx, dy, flip, net in ((60, -30, 1, top), (20, 0, 0, gate_net), (60, 30, 1, bottom), (60, 0, 1, body)):
                label += 1
                lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} lab={net}}}")
            y += 120
        x += 200
    pins = [("ipin", "match[15:0]"), ("opin", "hit"), ("opin", "hit_addr[3:0]"), ("opin", "multi"),
            ("iopin", "vdd"), ("iopin", "vss")]
    for number, (kind, net) in enumerate(pins, 1):
        lines.append(f"C {{{kind}.sym}} {x + 400} {-2300 + 30 * (number - 1)} 0 0 {{name=p{number} lab={net}}}")
    return "\n".join(lines) + "\n"


def spice(gate_list):
    lines = [f".subckt hit_encoder {' '.join(PORTS)}"]
    for gate in gate_list:
        for name, kind, drain, gate_net, source, width in gate.devices():
            body = "vss" if kind == "nmos" else "vdd"
            lines.append(f"X{name} {drain} {gate_net} {source} {body} sg13_lv_{kind} w={width:g}u l=0.13u ng=1 m=1")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Writes the schematic once its gate list passes the check.")
    parser.add_argument("--check", metavar="NETLIST", help="check a netlisted hit_encoder subcircuit instead")
    parser.add_argument("--spice", metavar="OUT", help="write the subcircuit from the gate list instead")
    args = parser.parse_args()
    if args.check:
        count = check(read_netlist(args.check))
        print(f"{args.check}: every output right for {count} flag words")
        return
    gate_list = gates()
    devices = [device for gate in gate_list for device in gate.devices()]
    count = check(devices)
    print(f"gate list: every output right for {count} flag words, {len(devices)} transistors")
    if args.spice:
        Path(args.spice).write_text(spice(gate_list))
    else:
        (HERE / "hit_encoder.sch").write_text(schematic(gate_list))


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        print(f"hit_encoder.py: {error}", file=sys.stderr)
        sys.exit(1)
