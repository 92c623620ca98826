"""The real-number model in Icarus: a bench that writes words and runs searches through the macro's pins."""

import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from centam.harness import WORDS, RunError

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "rtl" / "centam_model.sv"
TIMEOUT_S = 120

RESULT = re.compile(r"^model search (\d+) code=(\d+) flags=([0-9a-fA-F]{4}) search_ns=(\S+) wake_ns=(\S+) "
                    r"miss_margin_v=(\S+) match_margin_v=(\S+)\s*$", re.MULTILINE)


@dataclass
class ModelSearch:
    code: int
    flags: int
    search_ns: float
    wake_ns: float
    miss_margin_v: float
    match_margin_v: float


def bench_text(parameters, words, keys, code, masks=None):
    """An Icarus top that clears the valid bits, writes words at addresses 0 to 15 and then searches each
    key at code, with its mask (0 unless given).

    Inputs change 1 ns after each clk rising edge and are taken at the next, as in the transistor
    benches, and each search's results are read 1 ns before the edge after it.
    """
    if len(words) != WORDS:
        raise RunError(f"{len(words)} words, expected {WORDS}")
    masks = [0] * len(keys) if masks is None else list(masks)
    if len(masks) != len(keys):
        raise RunError(f"{len(masks)} masks for {len(keys)} keys")
    for mask in masks:
        if isinstance(mask, bool) or not isinstance(mask, int) or not 0 <= mask <= 0x7FFF:
            raise RunError(f"mask {mask!r} is not a 15-bit word")
    lines = ["`timescale 1ns / 1ps", "module model_bench;",
             "    logic clk = 0, search = 0, write = 0, sleep = 0;",
             "    logic [15:0] din = 0;", "    logic [14:0] mask = 0;", "    logic [3:0] addr = 0;",
             f"    logic [3:0] trim = 4'd{code};",
             "    wire [15:0] match;", "    wire hit, multi;", "    wire [3:0] hit_addr;",
             f"    centam_model #({parameters.overrides()}) model (",
             "        .clk, .search, .write, .din, .mask, .addr, .trim, .sleep, .match, .hit, .hit_addr, .multi);",
             "    always #5 clk = ~clk;",
             "    initial begin",
             "        #1;",
             "        search = 1; write = 1;",
             "        @(posedge clk); #1;"]
    for address, word in enumerate(words):
        lines += [f"        write = 1; search = 0; addr = 4'd{address}; din = 16'h{word:04x};",
                  "        @(posedge clk); #1;"]
    lines.append("        write = 0;")
    for index, (key, mask) in enumerate(zip(keys, masks)):
        lines += [f"        search = 1; din = 16'h{key:04x}; mask = 15'h{mask:04x};",
                  "        @(posedge clk); #1;",
                  "        search = 0;",
                  "        #7;",
                  f'        $display("model search {index} code=%0d flags=%h search_ns=%0.4f wake_ns=%0.4f '
                  f'miss_margin_v=%0.4f match_margin_v=%0.4f", model.code, match, model.search_ns, model.wake_ns, '
                  'model.miss_margin_v, model.match_margin_v);',
                  "        @(posedge clk); #1;"]
    lines += ["        $finish;", "    end", "endmodule"]
    return "\n".join(lines) + "\n"


def parse(text, count):
    found = {}
    for match in RESULT.finditer(text):
        index = int(match.group(1))
        if index in found:
            raise RunError(f"model search {index} printed twice")
        try:
            values = [float(match.group(k)) for k in (4, 5, 6, 7)]
        except ValueError:
            raise RunError(f"model search {index}: garbled figures in '{match.group(0)}'") from None
        found[index] = ModelSearch(int(match.group(2)), int(match.group(3), 16), *values)
    if sorted(found) != list(range(count)):
        raise RunError(f"the model printed searches {sorted(found)}, expected 0 to {count - 1}")
    return [found[index] for index in range(count)]


def run_searches(parameters, words, keys, code, folder, masks=None):
    """Writes words into the model and searches each key at code; returns one ModelSearch a key."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / "model_bench.sv"
    bench.write_text(bench_text(parameters, words, keys, code, masks))
    output = _icarus(folder, "model_bench", [MODEL, bench], "model_bench")
    searches = parse(output, len(keys))
    for index, item in enumerate(searches):
        if item.code != code:
            raise RunError(f"model search {index} ran at code {item.code}, not {code}")
    return searches


def error_pct(model, transistors):
    """The largest difference of model and transistor times, in % of the transistors', over searches."""
    if len(model) != len(transistors) or not model:
        raise RunError(f"{len(model)} model times against {len(transistors)} transistor ones")
    worst = 0.0
    for index, (estimate, measured) in enumerate(zip(model, transistors)):
        if not measured > 0 or not estimate > 0:
            raise RunError(f"search {index}: a search time is not positive (model {estimate}, transistors {measured})")
        worst = max(worst, abs(estimate - measured) / measured * 100)
    return worst


# the trim controller on the model

CONTROLLER = ROOT / "rtl" / "trim_controller.sv"
TRIM_CYCLES = 60
TRIM_RESULT = re.compile(r"^model trim done=(\S+) fail=(\S+) fuse_code=(\S+) cycles=(\d+)\s*$", re.MULTILINE)


def trim_bench_text(parameters):
    """An Icarus top in which the trim controller trims the model from reset to done."""
    return "\n".join([
        "`timescale 1ns / 1ps", "module model_trim;",
        "    logic clk = 0, rst_n = 0, start = 0;",
        "    wire search, write, done, fail, hit, multi;",
        "    wire [15:0] din, match;", "    wire [3:0] addr, trim, fuse_code, hit_addr;",
        "    logic [14:0] mask = 0;", "    logic sleep = 0;",
        "    integer cycles = 0;",
        "    trim_controller controller (.clk, .rst_n, .start, .match, .search, .write, .din, .addr, .trim,",
        "                                .fuse_code, .done, .fail);",
        f"    centam_model #({parameters.overrides()}) model (",
        "        .clk, .search, .write, .din, .mask, .addr, .trim, .sleep, .match, .hit, .hit_addr, .multi);",
        "    always #5 clk = ~clk;",
        "    initial begin",
        "        repeat (2) @(negedge clk);",
        "        rst_n = 1;",
        "        @(negedge clk); start = 1;",
        "        @(negedge clk); start = 0;",
        f"        while (done !== 1'b1 && cycles < {TRIM_CYCLES}) begin @(negedge clk); cycles++; end",
        '        $display("model trim done=%b fail=%b fuse_code=%0d cycles=%0d", done, fail, fuse_code, cycles);',
        "        $finish;", "    end", "endmodule"]) + "\n"


@dataclass
class Trim:
    code: int
    fail: bool


def _icarus(folder, top, sources, name):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RunError(f"{tool} is not on PATH")
    image = folder / f"{name}.vvp"
    output = ""
    for command in (["iverilog", "-g2012", "-o", str(image), "-s", top, *map(str, sources)],
                    ["vvp", "-n", str(image)]):
        try:
            result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise RunError(f"{command[0]} could not run: {error}") from None
        output += result.stdout + result.stderr
        if result.returncode != 0:
            raise RunError(f"{command[0]} exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    (folder / f"{name}.log").write_text(output)
    return output


def parse_trim(text):
    found = TRIM_RESULT.findall(text)
    if len(found) != 1:
        raise RunError(f"expected one model trim result, found {len(found)}")
    done, fail, code, cycles = found[0]
    if done != "1":
        raise RunError(f"the controller did not finish on the model within {cycles} cycles (done={done})")
    if fail not in ("0", "1") or not code.isdigit():
        raise RunError(f"unknown controller result on the model: fail={fail} fuse_code={code}")
    return Trim(int(code), fail == "1")


def run_trim(parameters, folder):
    """The code that the trim controller fuses on the model with these parameters."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / "model_trim.sv"
    bench.write_text(trim_bench_text(parameters))
    return parse_trim(_icarus(folder, "model_trim", [CONTROLLER, MODEL, bench], "model_trim"))
