#!/usr/bin/env python3
"""search bench: eight searches timed from the clock edge, at the controller's code."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from centam.harness import (Cycle, Run, KEY, WORDS, PERIOD, WAKE_OUTPUTS, alongside, bench, corner, expected_outputs,
                            hits, log, outputs, report, sample_time, simulate, trimmed_code, trim_words)
from centam import blocks, measure, model

# a hit, then all missing, so at least one flag moves in every timed search
HIT_WORDS = [0, 5, 10, 15]
# The KEY search after the hit of word 0 is traced: column 0 mismatches, ml[0] is a one-bit miss and
# match[0] falls.
TRACED = 2
TRACED_WORD = HIT_WORDS[0]


def traced_signals():
    """Macro nodes of the traced search and the edge each makes after the clock rises."""
    column = TRACED_WORD
    line = f"sl[{column}]" if (KEY >> column) & 1 else f"slb[{column}]"
    return [("ck", "xdut.ck", "rise"), ("pre_b", "xdut.pre_b", "rise"), ("sen", "xdut.sen", "rise"),
            (line, f"xdut.{line}", "rise"), (f"ml[{TRACED_WORD}]", f"xdut.ml[{TRACED_WORD}]", "fall"),
            ("rml", "xdut.rml", "fall"), ("se", "xdut.se", "rise"),
            (f"match[{TRACED_WORD}]", f"match[{TRACED_WORD}]", "fall")]


def sequence(words):
    cycles = [Cycle("search", KEY)]
    for word in HIT_WORDS:
        cycles += [Cycle("search", words[word]), Cycle("search", KEY)]
    return cycles


def timed_searches(result, run, words, vdd, what=""):
    """Checks every output after each search and times the flags and the wake outputs from clk (ns),
    leaving out the first search, whose flags have nothing to move from."""
    wave = result.wave
    time = wave["time"]
    flag_waves = [wave[f"match[{i}]"] for i in range(WORDS)]
    wake_waves = [wave[pin] for pin in WAKE_OUTPUTS]
    flag_times, wake_times = [], []
    for k, cycle in enumerate(run.cycles):
        expected = expected_outputs(hits(words, cycle.din))
        seen = outputs(result, sample_time(run, k), vdd)
        if seen != expected:
            raise measure.MeasureError(f"search {k}{what}: flags and wake outputs {seen[0]:04x} {seen[1]:02x}, "
                                       f"expected {expected[0]:04x} {expected[1]:02x}")
        if k == 0:
            continue
        edge = run.edges()[k]
        window = (edge - PERIOD / 4, edge + PERIOD * 0.9)
        elapsed = measure.search_time(time, wave["clk"], flag_waves, *window, vdd)
        wake = measure.settle_time(time, wave["clk"], wake_waves, *window, vdd)
        log(f"search {k} key {cycle.din:04x}{what}: {elapsed * 1e9:.3f} ns, wake outputs {wake * 1e9:.3f} ns")
        flag_times.append(elapsed * 1e9)
        wake_times.append(wake * 1e9)
    return flag_times, wake_times


def main():
    here = corner()
    # the model's block runs at this corner go beside the trim sweep and the macro run
    model_runs = alongside(blocks.model_parameters, here.folder, "vdd", None, here.vdd, log)
    code, first_pass, sweep_cpu = trimmed_code(here.folder, here.trim_vdd, here.trim_temp, log)
    words = trim_words()
    cycles = sequence(words)
    saves = [node for _, node, _ in traced_signals() if node.startswith("xdut.")]
    # the error control chooses the step; a run that stops with 'timestep too small' is run again at a
    # 0.05 ns limit (doc/notes/timestep-too-small.md)
    run = Run(cycles=cycles, code=code, words=words, saves=saves, reltol="1e-3")
    result = simulate(run, here.folder / "search")
    wave = result.wave
    time = wave["time"]

    elapsed_by_search, wake_by_search = timed_searches(result, run, words, here.vdd)
    worst, worst_wake = max(elapsed_by_search) * 1e-9, max(wake_by_search) * 1e-9

    # crossings of the traced search
    edge = run.edges()[TRACED]
    signals = [(name, wave[node], direction) for name, node, direction in traced_signals()]
    delays = measure.crossing_times(time, wave["clk"], signals, here.vdd, edge - PERIOD / 4, edge + PERIOD / 2)
    for name, delay in delays.items():
        log(f"crossing {name} = {delay * 1e12:.1f} ps")

    # the model at the same code, its parameters from block runs at this corner
    parameters, block_cpu = model_runs.result()
    estimates = model.run_searches(parameters, words, [cycle.din for cycle in cycles], code, here.folder / "model")
    for k, (cycle, estimate) in enumerate(zip(cycles, estimates)):
        expected = hits(words, cycle.din)
        note = "" if estimate.flags == expected else f", flags {estimate.flags:04x} against {expected:04x}"
        log(f"model search {k}: {estimate.search_ns:.3f} ns, wake outputs {estimate.wake_ns:.3f} ns, "
            f"miss margin {estimate.miss_margin_v * 1e3:.0f} mV{note}")
    error = model.error_pct([item.search_ns for item in estimates[1:]], elapsed_by_search)
    wake_error = model.error_pct([item.wake_ns for item in estimates[1:]], wake_by_search)

    report("search_time_ns", round(worst * 1e9, 4))
    report("wake_time_ns", round(worst_wake * 1e9, 4))
    report("model_search_time_ns", round(max(item.search_ns for item in estimates[1:]), 4))
    report("model_error_pct", round(error, 2))
    report("model_wake_time_ns", round(max(item.wake_ns for item in estimates[1:]), 4))
    report("model_wake_error_pct", round(wake_error, 2))
    report("model_encode_ns", round(parameters.T_ENCODE, 4))
    report("trim_code", code)
    report("passing_code", first_pass)
    report("block_cpu_s", round(block_cpu, 1))
    report("cpu_s", round(sweep_cpu + result.cpu_s + block_cpu, 1))


if __name__ == "__main__":
    bench(main)
