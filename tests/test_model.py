"""Tests of the real-number model on searches with hand-computed answers."""
import re
import subprocess

import pytest

from centam.replay import ROOT

CASES = ROOT / "tests" / "cases"
LINE = re.compile(r"^search (.*)$", re.MULTILINE)

# t_sl = 0.35 + 0.13 = 0.48 ns, slope of a one-bit miss 30 uA / 20 fF = 1.5 V/ns, so a one-bit
# miss crosses 0.6 V at 0.48 + 0.6 / 1.5 = 0.88 ns. t_se = 0.88 + 0.05 code.
KNOWN = {
    "VDD": 1.2, "T_CQ": 0.35, "T_SL": 0.13, "T_REP0": 0.2, "T_STEP": 0.05, "T_SE": 0.2,
    "T_CAPTURE": 0.15, "T_FLAG_FALL": 0.19, "T_FLAG_RISE": 0.23, "I_MISS": 30.0, "C_ML": 20.0,
    "V_TRIP": 0.6, "V_DROOP": 0.05,
}
PS = 0.002
MV = 0.002


def probe(tmp_path, words, searches, **changes):
    """One line of flags and observables a search, after sixteen writes."""
    params = KNOWN | changes
    image = tmp_path / "probe.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "model_probe",
                    *(f"-Pmodel_probe.{name}={value}" for name, value in params.items()),
                    str(ROOT / "rtl/centam_model.sv"), str(CASES / "model_probe.sv")],
                   cwd=ROOT, check=True, timeout=120)
    result = subprocess.run(["vvp", "-n", str(image), f"+words={CASES / words}", f"+searches={CASES / searches}"],
                            cwd=ROOT, capture_output=True, text=True, timeout=120, check=True)
    lines = []
    for text in LINE.findall(result.stdout):
        fields = dict(item.split("=") for item in text.split())
        lines.append({name: value if name == "match" else float(value) for name, value in fields.items()})
    assert lines and f"probe searches={len(lines)}" in result.stdout, result.stdout
    return lines


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    # word 0 is the key, words 1 to 15 miss it by one bit
    return probe(tmp_path_factory.mktemp("known"), "model_known.hex", "model_known_searches.txt")


def test_known_miss_search_time_and_margins(known):
    # Code 4: t_se = 1.08 ns trails the crossing by 0.2 ns, so the misses fall at 1.08 + 0.19,
    # the match rises from power-up at 1.08 + 0.23 = 1.31 ns. v_ml = 1.2 - 1.5 x 0.6 = 0.3 V.
    first = known[0]
    assert first["code"] == 4
    assert first["match"] == "0001"
    assert first["t_se_ns"] == pytest.approx(1.08, abs=PS)
    assert first["search_ns"] == pytest.approx(1.31, abs=PS)
    assert first["flag_ns"] == pytest.approx(1.31, abs=PS)
    assert first["miss_margin_v"] == pytest.approx(0.3, abs=MV)
    assert first["match_margin_v"] == pytest.approx(0.55, abs=MV)


def test_positive_margin_inside_capture_time_reads_hit(known):
    # Code 2: se at 0.98 ns trails the crossing by 0.10 ns, under the 0.15 ns capture time,
    # so every one-bit miss reads as a hit while v_ml = 0.45 V leaves a 0.15 V margin.
    second = known[1]
    assert second["miss_margin_v"] == pytest.approx(0.15, abs=MV)
    assert second["match"] == "ffff"
    assert second["search_ns"] == pytest.approx(0.98 + 0.23, abs=PS)
    assert second["flag_ns"] == pytest.approx(0.98 + 0.23, abs=PS)


def test_falling_flags_and_flags_that_hold(known):
    third, fourth = known[2], known[3]
    assert third["match"] == "0001"
    assert third["search_ns"] == pytest.approx(1.08 + 0.19, abs=PS)
    assert third["flag_ns"] == pytest.approx(1.08 + 0.19, abs=PS)
    assert fourth["match"] == "0001"
    assert fourth["search_ns"] == 0.0
    assert fourth["flag_ns"] == 0.0


def test_two_mismatching_bits_discharge_twice_as_fast(tmp_path):
    # 20 uA / 20 fF = 1 V/ns. At code 0 se comes 0.4 ns after the search lines, at code 2 0.5 ns.
    one = probe(tmp_path, "model_one_bit.hex", "model_codes_0_2.txt", I_MISS=20.0)
    two = probe(tmp_path, "model_two_bits.hex", "model_codes_0_2.txt", I_MISS=20.0)
    for elapsed, single, double in zip((0.4, 0.5), one, two):
        drop_single = KNOWN["VDD"] - KNOWN["V_TRIP"] + single["miss_margin_v"]
        drop_double = KNOWN["VDD"] - KNOWN["V_TRIP"] + double["miss_margin_v"]
        assert drop_single == pytest.approx(elapsed, abs=MV)
        assert drop_double == pytest.approx(2 * elapsed, abs=MV)

    # At code 2 a two-bit miss crosses at 0.3 ns and is captured, a one-bit miss at 0.6 ns is not.
    assert one[1]["match"] == "ffff"
    assert two[1]["match"] == "0000"
    assert two[0]["match"] == "ffff"


def test_matchline_stops_at_ground(tmp_path):
    # 60 uA / 20 fF = 3 V/ns would take the line 0.6 V below ground by se at code 4.
    lines = probe(tmp_path, "model_known.hex", "model_known_searches.txt", I_MISS=60.0)
    assert lines[0]["miss_margin_v"] == pytest.approx(KNOWN["V_TRIP"], abs=MV)
    assert lines[0]["match"] == "0001"


def test_full_match_below_trip_reads_miss(tmp_path):
    lines = probe(tmp_path, "model_known.hex", "model_known_searches.txt", V_DROOP=0.7)
    assert lines[0]["match_margin_v"] == pytest.approx(-0.1, abs=MV)
    assert lines[0]["match"] == "0000"


# valid bits and clear, hit address, masked search and sleep

MODE_LINE = re.compile(r"^(\w+) match=(\S+) hit=(\S+) hit_addr=(\S+) multi=(\S+) flag_ns=(\S+) encode_ns=(\S+) "
                       r"miss_margin_v=(\S+)$", re.MULTILINE)


def modes(tmp_path, operations, **changes):
    """One dict of outputs after each operation of a tests/cases/model_modes_*.txt list."""
    params = KNOWN | changes
    image = tmp_path / "modes.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "model_modes",
                    *(f"-Pmodel_modes.{name}={value}" for name, value in params.items()),
                    str(ROOT / "rtl/centam_model.sv"), str(CASES / "model_modes.sv")],
                   cwd=ROOT, check=True, timeout=120)
    result = subprocess.run(["vvp", "-n", str(image), f"+operations={CASES / operations}"],
                            cwd=ROOT, capture_output=True, text=True, timeout=120, check=True)
    lines = [{"op": op, "match": flags, "hit": hit, "hit_addr": address, "multi": multi,
              "flag_ns": float(flag), "encode_ns": float(encode), "miss_margin_v": float(margin)}
             for op, flags, hit, address, multi, flag, encode, margin in MODE_LINE.findall(result.stdout)]
    done = re.search(r"^modes operations=(\d+)$", result.stdout, re.MULTILINE)
    if done is None:
        raise ValueError(f"the operations did not all run:\n{result.stdout}")
    operations_run = int(done.group(1))
    return [line for line in lines if line["op"] not in ("asleep", "awake")], \
        [line for line in lines if line["op"] in ("asleep", "awake")], operations_run


def outputs(line):
    return line["match"], line["hit"], line["hit_addr"], line["multi"]


def test_words_are_unknown_until_a_clear(tmp_path):
    lines, _, count = modes(tmp_path, "model_modes_clear.txt")
    assert count == len(lines) == 11
    # a write alone leaves the other valid bits unknown
    assert "x" in lines[1]["match"].lower() and lines[1]["hit"] == "x"
    # The clear drops every flag at T_CQ and the encoder follows 0.3 ns later.
    assert outputs(lines[2]) == ("0000", "0", "0", "0")
    assert lines[2]["flag_ns"] == pytest.approx(0.35, abs=PS)
    assert lines[2]["encode_ns"] == pytest.approx(0.65, abs=PS)
    # nothing written since the clear, so nothing can match
    assert outputs(lines[3]) == ("0000", "0", "0", "0")


def test_hit_address_is_the_lowest_match(tmp_path):
    lines, _, _ = modes(tmp_path, "model_modes_clear.txt")
    # words 3 and 9 rise at 1.08 + 0.23 ns, the encoder 0.3 ns after them
    assert outputs(lines[6]) == ("0208", "1", "3", "1")
    assert lines[6]["flag_ns"] == pytest.approx(1.31, abs=PS)
    assert lines[6]["encode_ns"] == pytest.approx(1.61, abs=PS)
    # word 3 rewritten: word 9 alone, its flag held, word 3 falling at 1.08 + 0.19 ns
    assert outputs(lines[8]) == ("0200", "1", "9", "0")
    assert lines[8]["flag_ns"] == pytest.approx(1.27, abs=PS)
    assert lines[8]["encode_ns"] == pytest.approx(1.57, abs=PS)
    # a clear keeps the words but drops their valid bits
    assert outputs(lines[9]) == ("0000", "0", "0", "0")
    assert outputs(lines[10]) == ("0000", "0", "0", "0")


def test_encoder_delay_is_a_parameter(tmp_path):
    lines, _, _ = modes(tmp_path, "model_modes_clear.txt", T_ENCODE=0.6)
    assert lines[6]["encode_ns"] == pytest.approx(1.91, abs=PS)
    assert lines[2]["encode_ns"] == pytest.approx(0.95, abs=PS)


def test_masked_columns_are_left_out(tmp_path):
    lines, _, _ = modes(tmp_path, "model_modes_mask.txt")
    # Word 0 misses KEY in bits 0 and 1. At code 4 both bits take the line to ground (margin 0.6 V),
    # bit 1 alone to 0.3 V, and with both masked the word matches.
    assert lines[2]["match"] == "0000" and lines[2]["miss_margin_v"] == pytest.approx(0.6, abs=MV)
    assert lines[3]["match"] == "0000" and lines[3]["miss_margin_v"] == pytest.approx(0.3, abs=MV)
    assert outputs(lines[4]) == ("0001", "1", "0", "0")
    # At code 2 one unmasked bit is not captured (0.10 ns after its crossing), two bits are.
    assert lines[5]["match"] == "0001" and lines[5]["miss_margin_v"] == pytest.approx(0.15, abs=MV)
    assert lines[6]["match"] == "0000"
    assert lines[6]["flag_ns"] == pytest.approx(0.98 + 0.19, abs=PS)


def test_column_15_is_always_compared(tmp_path):
    lines, _, _ = modes(tmp_path, "model_modes_mask.txt")
    # word 1 misses KEY in bit 15 alone and every other column is masked
    assert outputs(lines[8]) == ("0001", "1", "0", "0")
    assert lines[8]["miss_margin_v"] == pytest.approx(0.3, abs=MV)
    assert outputs(lines[9]) == ("0002", "1", "1", "0")


def test_sleep_holds_every_output_low_until_the_next_search(tmp_path):
    lines, sleeping, _ = modes(tmp_path, "model_modes_sleep.txt")
    assert outputs(lines[3]) == ("0208", "1", "3", "1")
    assert [outputs(line) for line in sleeping] == [("0000", "0", "0", "0")] * 2
    # a write and an idle cycle after wake leave them low
    assert outputs(lines[4]) == outputs(lines[5]) == outputs(lines[6]) == ("0000", "0", "0", "0")
    # the words and valid bits were kept
    assert outputs(lines[7]) == ("0208", "1", "3", "1")
    assert lines[7]["flag_ns"] == pytest.approx(1.31, abs=PS)


def test_sleep_before_the_flags_settle_or_a_clock_in_sleep_is_unknown(tmp_path):
    lines, _, _ = modes(tmp_path, "model_modes_sleep.txt")
    assert lines[8]["op"] == "sleep_early" and lines[8]["hit"] == "x"
    assert outputs(lines[9]) == ("0208", "1", "3", "1")
    assert lines[10]["op"] == "clock_in_sleep"
    assert outputs(lines[10]) == ("xxxx", "x", "x", "x")


def test_unknown_operation_stops_the_probe(tmp_path):
    with pytest.raises(ValueError):
        modes(tmp_path, "model_modes_garbled.txt")
