import os

import pytest

from hibit import runtimes


def write_run(folder, relative, seconds, log="op_tries = 1\n"):
    run = folder / relative
    run.mkdir(parents=True)
    (run / "run.sp").write_text("* deck\n")
    (run / "run.log").write_text(log)
    os.utime(run / "run.sp", (1000, 1000))
    os.utime(run / "run.log", (1000 + seconds, 1000 + seconds))


@pytest.mark.parametrize("first, second", [(5, 40), (40, 5)])
def test_slowest_run_of_each_bench_in_either_order(tmp_path, first, second):
    write_run(tmp_path, "spec/ac/tt_temp_-40_vdd_3.0", first)
    write_run(tmp_path, "spec/ac/tt_temp_85_vdd_3.6", second)
    write_run(tmp_path, "faults/tail_halved/run/spec/ac/fs_temp_85_vdd_3.0", 12)
    (tmp_path / "faults/tail_halved/run.log").write_text("the fault copy's own log, not a bench run\n")
    table = runtimes.slowest(runtimes.runs(tmp_path))
    assert table[("spec", "ac")] == (40, "tt_temp_85_vdd_3.6" if second == 40 else "tt_temp_-40_vdd_3.0", 2)
    assert table[("tail_halved", "ac")] == (12, "fs_temp_85_vdd_3.0", 1)


def test_fallback_is_counted(tmp_path, capsys):
    write_run(tmp_path, "spec/ac/tt_temp_85_vdd_3.6", 3)
    write_run(tmp_path, "faults/tail_halved/run/spec/ac/fs_temp_85_vdd_3.0", 60, "Note: Transient op started\n")
    assert runtimes.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "transient operating points: 1 of 2 runs" in out
    assert "tail_halved ac fs_temp_85_vdd_3.0" in out


def test_missing_or_empty_run_fails(tmp_path):
    with pytest.raises(runtimes.RunLogError, match="no sign-off run"):
        runtimes.runs(tmp_path / "absent")
    with pytest.raises(runtimes.RunLogError, match="no run logs"):
        runtimes.runs(tmp_path)
    assert runtimes.main([str(tmp_path / "absent")]) == 1


def test_log_without_its_deck_fails(tmp_path):
    write_run(tmp_path, "spec/ac/tt_temp_85_vdd_3.6", 3)
    (tmp_path / "spec/ac/tt_temp_85_vdd_3.6/run.sp").unlink()
    with pytest.raises(runtimes.RunLogError, match="no deck"):
        runtimes.runs(tmp_path)
