import pytest

from centam import cpu


def write(root, folder, text, name="command.log"):
    path = root / folder
    path.mkdir(parents=True, exist_ok=True)
    (path / name).write_text(text)
    if name == "post.log":
        (path / "run.sp").write_text("* deck\n")
        (path / "run.log").write_text("ngspice-45 done\n")


def test_sum_and_order(tmp_path):
    write(tmp_path, "centam/spec/sense/tt_sample_1", "# seed 1\nmatch_margin_mv = 400.1\ncpu_s = 12.5\n")
    write(tmp_path, "centam/spec/function/ss", "correct_flags = 512\ncpu_s = 100.0\n")
    write(tmp_path, "core/spec/core_miss/tt", "miss_fall_ps = 141.5\ncpu_s = 2.25\n", name="post.log")
    found, missing = cpu.runs(tmp_path)
    assert not missing
    assert sum(value for _, value in found) == pytest.approx(114.75)
    lines = cpu.table(found).splitlines()
    assert lines[0] == "bench CPU: 115 s (1.9 min) over 3 runs"
    assert "function/ss" in lines[1] and "sense/tt_sample_1" in lines[2] and "core_miss/tt" in lines[3]


def test_longest_picks_the_largest_in_either_order(tmp_path):
    found = [("a", 5.0), ("b", 50.0)]
    assert cpu.table(found, longest=1).splitlines()[1].endswith("b")
    assert cpu.table(list(reversed(found)), longest=1).splitlines()[1].endswith("b")


def test_a_run_without_a_figure_is_listed_and_fails(tmp_path, capsys):
    write(tmp_path, "centam/spec/search/tt", "search_time_ns = 1.3\ncpu_s = 400\n")
    write(tmp_path, "centam/spec/search/ss", "bench failed: RunError: timestep too small\n")
    found, missing = cpu.runs(tmp_path)
    assert [folder for folder, _ in missing] == ["centam/spec/search/ss"]
    assert cpu.main([str(tmp_path)]) == 1
    assert f"no CPU figure in {tmp_path.name}/centam/spec/search/ss" in capsys.readouterr().out


@pytest.mark.parametrize("text", ["cpu_s = fast\n", "cpu_s = 1\ncpu_s = 2\n", "cpu_s = -3\n", "cpu_s = nan\n"])
def test_garbled_figures_fail(tmp_path, text):
    write(tmp_path, "centam/spec/power/tt", text)
    found, missing = cpu.runs(tmp_path)
    assert not found and len(missing) == 1
    assert cpu.main([str(tmp_path)]) == 1


def test_no_runs_or_no_folder_fails(tmp_path):
    with pytest.raises(cpu.CpuError):
        cpu.runs(tmp_path)
    with pytest.raises(cpu.CpuError):
        cpu.runs(tmp_path / "absent")
    assert cpu.main([str(tmp_path / "absent")]) == 1


def test_two_configurations_add_up(tmp_path, capsys):
    write(tmp_path / "centam", "spec/trim/tt", "span_ps = 837.7\ncpu_s = 170\n", name="post.log")
    write(tmp_path / "core", "spec/core_miss/ss", "miss_fall_ps = 200\ncpu_s = 30\n", name="post.log")
    assert cpu.main([str(tmp_path / "centam"), str(tmp_path / "core")]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0] == "bench CPU: 200 s (3.3 min) over 2 runs"
    assert out[1].endswith("centam/spec/trim/tt") and out[2].endswith("core/spec/core_miss/ss")


def test_fault_logs_and_a_deck_without_its_post_log(tmp_path):
    write(tmp_path, "faults/guard", "FAIL  spec  0 of 1 items passed\n", name="run.log")
    write(tmp_path, "faults/guard/run/spec/controller/tt", "failures = 4\ncpu_s = 0.1\n")
    deck = tmp_path / "spec/trim/tt"
    deck.mkdir(parents=True)
    (deck / "run.sp").write_text("* deck\n")
    found, missing = cpu.runs(tmp_path)
    assert found == [("faults/guard/run/spec/controller/tt", 0.1)]
    assert [folder for folder, _ in missing] == ["spec/trim/tt"]
