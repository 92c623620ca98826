import pytest

from centam import model
from centam.blocks import ModelParameters
from centam.harness import KEY, RunError, trim_words
from centam.replay import max_pass

PARAMETERS = ModelParameters(VDD=1.2, T_CQ=0.3, T_SL=0.1, T_REP0=0.2, T_STEP=0.05, T_SE=0.25, T_CAPTURE=0.1,
                             T_FLAG_FALL=0.2, T_FLAG_RISE=0.24, T_ENCODE=0.45, I_MISS=90.0, C_ML=40.0, V_TRIP=0.65,
                             V_DROOP=0.03)


def line(index, code=4, flags="0000", time="1.2500", wake="1.7000", miss="0.3000", match="1000.0000"):
    return (f"model search {index} code={code} flags={flags} search_ns={time} wake_ns={wake} miss_margin_v={miss} "
            f"match_margin_v={match}")


def test_parse_reads_each_search():
    text = "\n".join([line(0), line(1, flags="8000", time="1.2900")]) + "\n"
    searches = model.parse(text, 2)
    assert searches[1].flags == 0x8000
    assert searches[1].search_ns == pytest.approx(1.29)
    assert searches[1].wake_ns == pytest.approx(1.7)
    assert searches[0].miss_margin_v == pytest.approx(0.3)


@pytest.mark.parametrize("text", ["", line(0) + "\n", line(0) + "\n" + line(0) + "\n",
                                  line(0) + "\n" + line(1, time="nan?") + "\n",
                                  line(0) + "\n" + line(1, wake="-") + "\n"])
def test_parse_refuses_missing_repeated_or_garbled_lines(text):
    with pytest.raises(RunError):
        model.parse(text, 2)


def test_error_is_the_worst_search_in_percent():
    assert model.error_pct([1.1, 2.0], [1.0, 2.0]) == pytest.approx(10.0)
    assert model.error_pct([2.0, 1.1], [2.0, 1.0]) == pytest.approx(10.0)
    # below the transistors counts the same as above
    assert model.error_pct([0.8], [1.0]) == pytest.approx(20.0)
    with pytest.raises(RunError):
        model.error_pct([1.0], [1.0, 2.0])
    with pytest.raises(RunError):
        model.error_pct([1.0], [0.0])


def test_model_search_times_from_the_equations(tmp_path):
    # KEY misses every trim word by one bit, and word 0 is hit by KEY ^ 1
    words = trim_words()
    searches = model.run_searches(PARAMETERS, words, [KEY ^ 1, KEY], 4, tmp_path)
    t_se = PARAMETERS.t_se(4)
    assert searches[0].flags == 0x0001
    assert searches[0].search_ns == pytest.approx(t_se + PARAMETERS.T_FLAG_RISE, abs=2e-3)
    assert searches[1].flags == 0x0000
    assert searches[1].search_ns == pytest.approx(t_se + PARAMETERS.T_FLAG_FALL, abs=2e-3)
    # one-bit miss at se: 1.2 - 90/40 (t_se - t_sl) V below the trip
    v_ml = max(0.0, 1.2 - 90 / 40 * (t_se - 0.4))
    assert searches[1].miss_margin_v == pytest.approx(0.65 - v_ml, abs=2e-3)


def test_model_wake_time_counts_the_flags_that_reach_the_pins(tmp_path):
    # Masks make words 0 and 1, then 0 to 2, hit together: word 1 raises multi, and word 2 changes no pin.
    words = trim_words()
    searches = model.run_searches(PARAMETERS, words, [KEY ^ 1, KEY ^ 3, KEY ^ 7, KEY], 4, tmp_path,
                                  masks=[0, 0x3, 0x7, 0])
    assert [item.flags for item in searches] == [0x0001, 0x0003, 0x0007, 0x0000]
    t_se = PARAMETERS.t_se(4)
    rise = t_se + PARAMETERS.T_FLAG_RISE + PARAMETERS.T_ENCODE
    assert searches[0].wake_ns == pytest.approx(rise, abs=2e-3)
    assert searches[1].wake_ns == pytest.approx(rise, abs=2e-3)
    assert searches[2].wake_ns == 0
    assert searches[3].wake_ns == pytest.approx(t_se + PARAMETERS.T_FLAG_FALL + PARAMETERS.T_ENCODE, abs=2e-3)


def test_masked_search_counts_unmasked_bits_only(tmp_path):
    # KEY ^ 3 misses word 0 in bit 1, word 1 in bit 0 and every other word i in bits 0, 1 and i.
    words = trim_words()
    searches = model.run_searches(PARAMETERS, words, [KEY ^ 3] * 4, 0, tmp_path,
                                  masks=[0x0000, 0x0002, 0x0001, 0x0003])
    assert [item.flags for item in searches] == [0x0000, 0x0001, 0x0002, 0x0003]
    # At code 0 se comes 0.45 ns after the search lines. A one-bit miss is then at 1.2 - 2.25 x 0.45 V,
    # and with bits 0 and 1 masked every remaining miss is one bit; counted unmasked they would be
    # three and at ground.
    one_bit = 0.65 - (1.2 - 90 / 40 * 0.45)
    assert searches[0].miss_margin_v == pytest.approx(one_bit, abs=2e-3)
    assert searches[3].miss_margin_v == pytest.approx(one_bit, abs=2e-3)
    assert one_bit < 0.6


@pytest.mark.parametrize("masks", [[0x8000], [-1], [True], [0, 0]], ids=["column_15", "negative", "bool", "two"])
def test_bad_mask_raises(tmp_path, masks):
    with pytest.raises(RunError):
        model.run_searches(PARAMETERS, trim_words(), [KEY], 4, tmp_path, masks=masks)


def test_trim_on_the_model_fuses_the_pass_plus_guard(tmp_path):
    # t_cross = 0.4 + 0.55 * 40 / 90 = 0.644 and t_se(c) = 0.85 + 0.05 c; a miss needs t_se - t_cross >= 0.1,
    # which holds from code 0. With T_REP0 at 0.02 ns it holds from 0.05 c >= 0.074, code 2, and at
    # -0.03 ns from code 3.
    assert max_pass() == 2
    assert model.run_trim(PARAMETERS, tmp_path / "a").code == 3
    later = ModelParameters(**{**PARAMETERS.__dict__, "T_REP0": 0.02})
    trim = model.run_trim(later, tmp_path / "b")
    assert (trim.code, trim.fail) == (5, False)
    above = ModelParameters(**{**PARAMETERS.__dict__, "T_REP0": -0.03})
    trim = model.run_trim(above, tmp_path / "c")
    assert trim.fail


def test_parse_trim_needs_one_finished_result():
    assert model.parse_trim("model trim done=1 fail=0 fuse_code=7 cycles=30\n") == model.Trim(7, False)
    for text in ("", "model trim done=0 fail=0 fuse_code=0 cycles=60\n",
                 "model trim done=1 fail=x fuse_code=0 cycles=30\n",
                 "model trim done=1 fail=0 fuse_code=7 cycles=30\n" * 2):
        with pytest.raises(RunError):
            model.parse_trim(text)
