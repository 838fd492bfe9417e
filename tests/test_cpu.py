# ----------------------------------------------------------------------
# test_cpu.py   CPU table of a signoff run
# ----------------------------------------------------------------------

import pytest

from pentaband import cpu


def make_run(folder, bench, run, text, log="command.log"):
    path = folder / bench / run
    path.mkdir(parents=True)
    (path / log).write_text(text)


def test_figures_are_read_per_run_and_summed(tmp_path):
    make_run(tmp_path, "ring", "tt", "fmax_mhz = 1132\ncpu_s = 120\n")
    make_run(tmp_path, "ring", "ss", "cpu_s = 60.5\n")
    make_run(tmp_path, "clkout", "tt", "runts = 0\ncpu_s = 30\n", log="post.log")
    table = cpu.bench_cpu(tmp_path)
    assert table == {"ring": {"tt": 120.0, "ss": 60.5}, "clkout": {"tt": 30.0}}
    lines = cpu.report(table)
    assert lines[-1].split()[:3] == ["total", "3", "3.5"]
    assert "2.0 (tt)" in next(line for line in lines if line.startswith("ring"))


def test_largest_run_is_found_in_either_order(tmp_path):
    make_run(tmp_path, "loop", "ss", "cpu_s = 900\n")
    make_run(tmp_path, "loop", "tt", "cpu_s = 300\n")
    assert "15.0 (ss)" in cpu.report(cpu.bench_cpu(tmp_path))[1]
    other = tmp_path / "other"
    make_run(other, "loop", "ss", "cpu_s = 300\n")
    make_run(other, "loop", "tt", "cpu_s = 900\n")
    assert "15.0 (tt)" in cpu.report(cpu.bench_cpu(other))[1]


def test_run_without_a_figure_is_listed_not_zeroed(tmp_path):
    make_run(tmp_path, "detector", "tt", "cpu_s = 240\n")
    make_run(tmp_path, "detector", "ff", "detector: ngspice failed\n")
    line = cpu.report(cpu.bench_cpu(tmp_path))[1]
    assert line.split()[1] == "2" and line.endswith("ff")


def test_missing_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        cpu.bench_cpu(tmp_path / "absent")
    with pytest.raises(FileNotFoundError):
        cpu.bench_cpu(tmp_path)


def test_folders_merge_into_one_table(tmp_path):
    make_run(tmp_path / "a", "loop", "tt", "cpu_s = 600\n")
    make_run(tmp_path / "b", "ring_alone", "ss", "cpu_s = 30\n")
    table = cpu.merged([tmp_path / "a", tmp_path / "b"])
    assert table == {"loop": {"tt": 600.0}, "ring_alone": {"ss": 30.0}}
    assert cpu.report(table)[-1].split()[:3] == ["total", "2", "10.5"]


def test_a_bench_in_two_folders_or_no_folder_fails(tmp_path):
    make_run(tmp_path / "a", "ring", "tt", "cpu_s = 60\n")
    make_run(tmp_path / "b", "ring", "ss", "cpu_s = 60\n")
    with pytest.raises(FileNotFoundError):
        cpu.merged([tmp_path / "a", tmp_path / "b"])
    with pytest.raises(FileNotFoundError):
        cpu.merged([])
    with pytest.raises(FileNotFoundError):
        cpu.merged([tmp_path / "a", tmp_path / "missing"])


def test_reruns_of_faults_are_listed_apart_and_added(tmp_path):
    spec = tmp_path / "pentaband" / "spec"
    make_run(spec, "loopgain", "tt", "cpu_s = 120\n")
    make_run(spec, "logic", "tt", "cpu_s = 12\n")
    make_run(tmp_path / "pentaband" / "faults" / "pump_code_reversed" / "run" / "spec", "loopgain", "ff", "cpu_s = 240\n")
    make_run(tmp_path / "pentaband" / "faults" / "search_tie_higher" / "run" / "spec", "logic", "tt", "cpu_s = 6\n")
    (tmp_path / "pentaband" / "faults" / "drawn_in_stage_order" / "run").mkdir(parents=True)
    faults = cpu.reruns(spec)
    assert faults == {"loopgain (pump_code_reversed)": {"ff": 240.0}, "logic (search_tie_higher)": {"tt": 6.0}}
    lines = cpu.report(cpu.bench_cpu(spec), faults)
    assert next(line for line in lines if line.startswith("benches")).split()[1:3] == ["2", "2.2"]
    assert next(line for line in lines if line.startswith("reruns")).split()[1:3] == ["2", "4.1"]
    assert lines[-1].split()[:3] == ["total", "4", "6.3"]


def test_no_faults_folder_gives_no_reruns(tmp_path):
    make_run(tmp_path / "x" / "spec", "ring", "tt", "cpu_s = 60\n")
    assert cpu.reruns(tmp_path / "x" / "spec") == {}
    assert [line.split()[0] for line in cpu.report(cpu.bench_cpu(tmp_path / "x" / "spec"))][-2:] == ["ring", "total"]
