#!/usr/bin/env python3
"""pins bench: setup and hold of every input group at the macro pins, against clk."""
import os
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from centam.harness import NETLIST, RunError, bench, check_log, corner, log, report, spiceinit
from centam import measure, timing

PERIOD = 10e-9
FIRST_EDGE = 2e-9
EDGE = 50e-12
SAMPLE = 4e-9           # after the edge, before clk falls
WINDOW = (-0.5e-9, 0.5e-9)
HALVINGS = 10
LINE_LOAD = "20f"
BITS = 16
# sleep is not latched: its timing is the wake time of the standby and modes benches
UNLATCHED = ("sleep",)
MASK_LATCH = "mq"
# control and the drivers sit on the switched periphery supply, driven here at vdd without its switch
PERIPHERY_SUPPLY = "vddp"

# What each pin does at edges 0 to 5: holds 0 or 1, or changes near the edge (R, F).
# Every test edge follows an edge at which the pin held its old value, so the register starts
# from the state it has in operation. With a fall test right after the rise test, the addr and
# op hold moved by 41 ps at tt. Both high is idle, so search and write are each tested only
# while the other is held low.
SCHEDULE = {"write": "1F000R", "search": "00R1F0"}
OTHERS = "00R1F0"
TESTS = {"R": "rise", "F": "fall"}
BLOCKED_BY = {"search": "write", "write": "search"}
EDGES = 6


def edge_time(index):
    return FIRST_EDGE + index * PERIOD


def node(pin):
    return pin.replace("[", "_").replace("]", "")


# wiring from the netlisted top

def wiring(netlists, cells_text):
    """Control, the search-line drivers, the pins and outputs of each group, and the supplies.

    Pin directions are read from xschem's netlists in netlists, which must agree on the ports
    with the cells simulated.
    """
    top = timing.subckt((netlists / "centam.spice").read_text(), "centam")
    control_cell = timing.subckt((netlists / "control.spice").read_text(), "control")
    driver_cell = timing.subckt((netlists / "sl_driver.spice").read_text(), "sl_driver")
    for cell in (control_cell, driver_cell):
        simulated = timing.subckt(cells_text, cell.name, pininfo=False)
        if simulated.ports != cell.ports:
            raise timing.NetlistError(f"{cell.name} has ports {simulated.ports} in the cells simulated "
                                      f"and {cell.ports} in {netlists}")
    controls = timing.instances(top, control_cell)
    if len(controls) != 1:
        raise timing.NetlistError(f"{len(controls)} control instances in the top, expected one")
    control = controls[0]
    drivers = timing.instances(top, driver_cell)

    groups = {"din": [], "mask": [], "op": [], "addr": [], "trim": []}
    for bit in range(BITS):
        pin = f"din[{bit}]"
        matches = [driver for driver in drivers if driver.net("din") == pin]
        if len(matches) != 1:
            raise timing.NetlistError(f"{len(matches)} sl_driver instances take {pin}, expected one")
        groups["din"].append((pin, matches[0].net("q")))
    # the mask latch has no port of its own, so its output is read inside the driver
    for bit in range(BITS - 1):
        pin = f"mask[{bit}]"
        matches = [driver for driver in drivers if driver.net("mask") == pin]
        if len(matches) != 1:
            raise timing.NetlistError(f"{len(matches)} sl_driver instances take {pin}, expected one")
        groups["mask"].append((pin, f"{matches[0].name}.{MASK_LATCH}"))
    groups["op"] = [("search", control.net("pre_b")), ("write", control.net("wen"))]
    for bit in range(4):
        groups["addr"].append((f"addr[{bit}]", control.net(f"a[{bit}]")))
        groups["trim"].append((f"trim[{bit}]", control.net(f"t[{bit}]")))

    pins = ["clk"] + [pin for members in groups.values() for pin, _ in members]
    inputs = [port for port in top.ports if top.directions[port] == "I" and port not in UNLATCHED]
    if sorted(pins) != sorted(inputs):
        raise timing.NetlistError(f"the top's inputs {inputs} are not the pins tested {pins}")
    parts = [control] + drivers
    nets = {net for part in parts for net in part.nets}
    for pin in pins:
        if pin not in nets:
            raise timing.NetlistError(f"pin {pin} reaches neither control nor an sl_driver")
    supplies = [port for port in top.ports if top.directions[port] == "B"]
    floating = timing.undriven(parts, pins + supplies + [PERIPHERY_SUPPLY])
    if floating:
        raise timing.NetlistError(f"nets with no driver in the bench: {floating}")
    return control, drivers, groups, supplies


# deck

def clock_points():
    points = [(0.0, 0)]
    for index in range(EDGES):
        for middle, level in ((edge_time(index), 1), (edge_time(index) + PERIOD / 2, 0)):
            points += [(middle - EDGE / 2, 1 - level), (middle + EDGE / 2, level)]
    return points


def schedule(pin):
    return SCHEDULE.get(pin, OTHERS)


def tests(pin):
    return [(index, TESTS[step]) for index, step in enumerate(schedule(pin)) if step in TESTS]


def held(pin, index):
    """The output level expected after an edge at which the pin holds its value."""
    level = schedule(pin)[index] == "1"
    other = BLOCKED_BY.get(pin)
    return int(level and (other is None or schedule(other)[index] == "0"))


def data_points(pin, offsets):
    """The pin's source, changing at the given offsets from its test edges."""
    level = int(schedule(pin)[0])
    points = [(0.0, level)]
    for index, direction in tests(pin):
        middle = edge_time(index) + offsets[direction]
        points += [(middle - EDGE / 2, level), (middle + EDGE / 2, 1 - level)]
        level = 1 - level
    return points


def pwl_text(points):
    return " ".join(f"{time:.9e} {level}" for time, level in points)


def deck_text(header, netlist, control, drivers, supplies, pins):
    vdd, vss = supplies
    lines = ["* centam pins: setup and hold at the pins",
             f".include {header}",
             f".include {netlist}",
             f"Vdd {vdd} 0 {{vdd}}",
             f"Vss {vss} 0 0",
             f"Vddp {PERIPHERY_SUPPLY} 0 {{vdd}}",
             "Vbench pins_vbench 0 {vdd}"]

    # pins through kit buffers, sources scaled to the header's supply
    for pin in ["clk"] + pins:
        name = node(pin)
        if pin == "clk":
            points = clock_points()
        else:
            points = data_points(pin, {"rise": WINDOW[0], "fall": WINDOW[0]})
        lines.append(f"Vu_{name} pins_u_{name} 0 PWL({pwl_text(points)})")
        lines.append(f"Eu_{name} pins_n_{name} 0 pins_u_{name} 0 {{vdd}}")
        buffer = "sg13g2_buf_4" if pin == "clk" else "sg13g2_buf_1"
        lines.append(f"Xb_{name} {pin} pins_n_{name} pins_vbench 0 {buffer}")

    # control and search-line drivers as wired in the top
    lines.append(control.line())
    for driver in drivers:
        lines.append(driver.line())
        lines.append(f"Csl_{node(driver.name)} {driver.net('sl')} 0 {LINE_LOAD}")
        lines.append(f"Cslb_{node(driver.name)} {driver.net('slb')} 0 {LINE_LOAD}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


# one ngspice process, many transients

class Ngspice:
    def __init__(self, folder, deck):
        self.folder = folder
        self.log = open(folder / "ngspice.log", "w")
        self.runs = 0
        self.cpu_before = self._cpu()
        self.process = subprocess.Popen(["ngspice", "-p", deck], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)

    @staticmethod
    def _cpu():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    def cpu(self):
        """CPU seconds of the running ngspice so far."""
        fields = Path(f"/proc/{self.process.pid}/stat").read_text().rpartition(")")[2].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def send(self, commands):
        """Sends the commands and returns ngspice's output up to a marker echoed after them."""
        self.runs += 1
        marker = f"pins_marker_{self.runs}"
        try:
            self.process.stdin.write("\n".join(commands + [f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise RunError(f"ngspice quit early; see {self.folder}/ngspice.log") from None
        text = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            text.append(line)
        else:
            self.log.flush()
            raise RunError(f"ngspice quit early; see {self.folder}/ngspice.log")
        self.log.flush()
        text = "".join(text)
        check_log(text, self.folder)
        return text

    def __enter__(self):
        return self

    def __exit__(self, *error):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.log.close()

    def close(self):
        """Ends ngspice and returns its CPU time in seconds."""
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        self.log.write(self.process.stdout.read())
        code = self.process.wait()
        if code != 0:
            raise RunError(f"ngspice exit {code}; see {self.folder}/ngspice.log")
        return self._cpu() - self.cpu_before


# bench

def main():
    here = corner()
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise RunError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner header and the cells")
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    control, drivers, groups, supplies = wiring(NETLIST, netlist.read_text())

    folder = here.folder / "pins"
    folder.mkdir(parents=True, exist_ok=True)
    members = [(group, pin, output) for group, pairs in groups.items() for pin, output in pairs]
    pins = [pin for _, pin, _ in members]
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(deck_text(header, netlist, control, drivers, supplies, pins))

    boundaries = {(pin, direction): timing.Boundary(*WINDOW) for pin in pins for direction in ("rise", "fall")}
    saves = ["clk", supplies[0]] + pins + [output for _, _, output in members]
    quoted = " ".join(f'"{name}"' for name in saves)
    stop = edge_time(EDGES - 1) + SAMPLE + 0.2e-9

    with Ngspice(folder, "deck.sp") as spice:
        spice.send(["set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"save {quoted}"])
        for trial in range(HALVINGS):
            # move every pin to its own trial offsets
            commands = []
            for pin in pins:
                offsets = {direction: boundaries[pin, direction].offset() for direction in ("rise", "fall")}
                points = data_points(pin, offsets)
                commands.append(f"alter @vu_{node(pin)}[pwl] = [ {pwl_text(points)} ]")
            wave_file = folder / f"trial_{trial:02d}.dat"
            if wave_file.exists():
                wave_file.unlink()
            commands += [f"tran 50p {stop:.4e} 0 0.5n", f"wrdata {wave_file.name} {quoted}", "destroy all"]
            spice.send(commands)
            wave = measure.read_wrdata(wave_file, saves)
            time = wave["time"]
            if time[-1] < stop * (1 - 1e-6):
                raise RunError(f"trial {trial} ends at {time[-1]:.4e} s, before {stop:.4e} s")

            supply = measure.mean_over(time, wave[supplies[0]], (time[0], time[-1]))
            if abs(supply - here.vdd) > 1e-3:
                raise measure.MeasureError(f"supply {supply:.4f} V in the run, {here.vdd} V at the corner")

            # capture at the test edges, the held level at the others
            for group, pin, output in members:
                for index, direction in tests(pin):
                    edge = edge_time(index)
                    skew = timing.pin_skew(time, wave["clk"], wave[pin], supply, edge, direction, PERIOD / 2)
                    old, new = (0, 1) if direction == "rise" else (1, 0)
                    captured = timing.captured_new(time, wave[output], edge + SAMPLE, supply, old, new)
                    boundaries[pin, direction].record(captured, skew)
                for index in range(EDGES):
                    if schedule(pin)[index] in TESTS:
                        continue
                    value = measure.value_at(time, wave[output], edge_time(index) + SAMPLE)
                    level = measure.logic_level(value, supply)
                    if level != held(pin, index):
                        raise measure.MeasureError(f"trial {trial}: {output} is {level} after edge {index}, "
                                                   f"expected {held(pin, index)}")
            log(f"trial {trial}: {len(time)} points, {spice.cpu():.1f} s CPU so far")
        cpu = spice.close()

    # worst of each group
    holds = []
    for group, pairs in groups.items():
        setups, group_holds = [], []
        for pin, _ in pairs:
            for direction in ("rise", "fall"):
                setup, hold = boundaries[pin, direction].result()
                setups.append((setup, pin, direction))
                group_holds.append((hold, pin, direction))
                log(f"{pin} {direction}: setup {setup * 1e12:.1f} ps, hold {hold * 1e12:.1f} ps")
        setup = timing.worst([value for value, _, _ in setups])
        hold = timing.worst([value for value, _, _ in group_holds])
        worst_setup = next(item for item in setups if item[0] == setup)
        worst_hold = next(item for item in group_holds if item[0] == hold)
        log(f"{group}: setup set by {worst_setup[1]} {worst_setup[2]}, hold by {worst_hold[1]} {worst_hold[2]}")
        report(f"setup_{group}_ps", round(setup * 1e12, 1))
        report(f"hold_{group}_ps", round(hold * 1e12, 1))
        holds.append(hold)
    report("hold_ps", round(timing.worst(holds) * 1e12, 1))
    report("cpu_s", round(cpu, 1))


if __name__ == "__main__":
    bench(main)
