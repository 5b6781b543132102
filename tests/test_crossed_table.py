import pytest

from tools import crossed_table as table


def write_run(root, crossing, bench, text, suffix="x_1.0"):
    corner = dict((name, corner) for name, corner, _ in table.CROSSINGS)[crossing]
    folder = root / crossing / bench / "spec" / bench / f"{corner}_{suffix}"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("Circuit: bench\n" + text)


def test_each_crossing_lands_in_its_own_column(tmp_path):
    write_run(tmp_path, "slow_cold", "impedance", "zout_min_ohm = 49.5\nzout_max_ohm = 52.6\n")
    write_run(tmp_path, "fast_hot_low", "impedance", "zout_min_ohm = 44.1\nzout_max_ohm = 51.0\n")
    text = table.table(table.collect(tmp_path), "runs", "2026-12-20")
    assert "| zout_max_ohm | ohm | at most 55 | 52.6 | 51 | not run | not run |" in text
    assert "| zout_min_ohm | ohm | at least 45 | 49.5 | 44.1 | not run | not run |" in text


def test_figure_not_printed_is_marked(tmp_path):
    write_run(tmp_path, "slow_cold", "impedance", "zout_min_ohm = 49.5\n")
    text = table.table(table.collect(tmp_path), "runs", "2026-12-20")
    assert "| points |  | at least 24 | not printed | not run |" in text


def test_run_with_no_figure_is_failed(tmp_path):
    write_run(tmp_path, "fast_hot_low", "impedance", "ngspice: timestep too small\n")
    text = table.table(table.collect(tmp_path), "runs", "2026-12-20")
    assert "| zout_min_ohm | ohm | at least 45 | not run | run failed | not run | not run |" in text


def test_garbled_figure_fails(tmp_path):
    write_run(tmp_path, "slow_cold", "ladder", "step_mv = 2.7x\n")
    with pytest.raises(table.TableError):
        table.collect(tmp_path)


def test_two_run_folders_for_one_crossing_fail(tmp_path):
    write_run(tmp_path, "slow_cold", "ladder", "step_mv = 2.7\n", suffix="temp_0.0")
    write_run(tmp_path, "slow_cold", "ladder", "step_mv = 2.8\n", suffix="temp_10.0")
    with pytest.raises(table.TableError):
        table.collect(tmp_path)


def test_no_runs_at_all_fails(tmp_path):
    assert table.main([str(tmp_path), str(tmp_path / "out.md")]) == 1
    assert not (tmp_path / "out.md").exists()


def test_console_notes_are_listed(tmp_path):
    write_run(tmp_path, "slow_cold", "ladder", "step_mv = 2.7\n")
    (tmp_path / "slow_cold.ladder.txt").write_text("ladder ss: ok\ncrossed_corners: rspread not applied\n")
    (tmp_path / "fast_hot_low.slicer.txt").write_text("slicer ff: the deck exited with 1\n")
    text = table.table(table.collect(tmp_path), "runs", "2026-12-20", table.run_notes(tmp_path))
    assert "- slow_cold, ladder: crossed_corners: rspread not applied" in text
    assert "- fast_hot_low, slicer: slicer ff: the deck exited with 1" in text
    assert "ladder ss: ok" not in text


def test_the_delay_bench_has_its_own_section(tmp_path):
    write_run(tmp_path, "slow_passives_low", "delay", "runts = 0\nlost_edges = 2\nmax_step_ps = 6.1\n")
    text = table.table(table.collect(tmp_path), "runs", "2026-12-21")
    assert "## delay" in text
    assert "| lost_edges |  | 0 | not run | not run | not run | 2 |" in text
    assert "| max_step_ps | ps | at most 8, 6 at ss | not run | not run | not run | 6.1 |" in text
    assert "| range_ps | ps | at least 125, 250 at ff | not run | not run | not run | not printed |" in text


def test_a_failed_delay_run_is_marked(tmp_path):
    write_run(tmp_path, "fast_hot_low", "delay", "delay: no rise of tap 15 within 125 ps after 8996.1 ps\n")
    text = table.table(table.collect(tmp_path), "runs", "2026-12-21")
    assert "| runts |  | 0 | not run | run failed | not run | not run |" in text
