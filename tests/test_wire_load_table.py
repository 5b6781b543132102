import pytest

from tools import wire_load_table as table

LANE = "symbol_errors = 0\neye_height_mv = 70.5\neye_width_ui = 0.42\npad_eye_ratio = 0.95\n"
MODEL = "bring_up_us = 320.1\nbring_up_failures = 0\n"


def write_runs(root, lane_high=LANE, skip=()):
    for load, suffix in table.LOADS:
        for bench, text in (("lane", LANE if load == "0.15" else lane_high), ("model", MODEL)):
            for corner in table.CORNERS:
                if (load, bench, corner) in skip:
                    continue
                folder = root / load / "spec" / bench / f"{corner}{suffix}"
                folder.mkdir(parents=True)
                (folder / "command.log").write_text("ngspice started\n" + text)


def test_move_is_high_load_minus_low_load(tmp_path):
    write_runs(tmp_path, lane_high=LANE.replace("70.5", "64.5").replace("0.42", "0.45"))
    runs = table.collect(tmp_path / "0.15", tmp_path / "0.3")
    text = table.table(runs, "low", "high", "2026-12-20")
    assert "| eye_height_mv | mV | 60 at ss | 70.5 | 64.5 | -6 |" in text
    assert "| eye_width_ui | UI | 0.40 at ss | 0.42 | 0.45 | +0.03 |" in text


def test_failed_run_is_written_as_failed(tmp_path):
    write_runs(tmp_path, skip={("0.3", "lane", "ss")})
    text = table.table(table.collect(tmp_path / "0.15", tmp_path / "0.3"), "low", "high", "2026-12-20")
    ss = text.split("## ss")[1].split("## ff")[0]
    assert "| eye_height_mv | mV | 60 at ss | 70.5 | run failed |  |" in ss
    assert "run failed" not in text.split("## ss")[0]


def test_figure_not_printed_is_marked(tmp_path):
    write_runs(tmp_path)
    text = table.table(table.collect(tmp_path / "0.15", tmp_path / "0.3"), "low", "high", "2026-12-20")
    assert "| margin_ui_1e12 | UI | 0.25, estimate | not printed | not printed |  |" in text


def test_garbled_figure_fails(tmp_path):
    write_runs(tmp_path, lane_high=LANE.replace("70.5", "7O.5"))
    with pytest.raises(table.TableError):
        table.collect(tmp_path / "0.15", tmp_path / "0.3")


def test_no_runs_at_all_fails(tmp_path, capsys):
    assert table.main([str(tmp_path), str(tmp_path), str(tmp_path / "out.md")]) == 1
    assert not (tmp_path / "out.md").exists()


def test_runs_are_named_as_given_or_by_folder(tmp_path):
    write_runs(tmp_path)
    out = tmp_path / "table.md"
    assert table.main([str(tmp_path / "0.15"), str(tmp_path / "0.3"), str(out), "--low-run", "the sign-off run"]) == 0
    text = out.read_text()
    assert "runs at 0.15 fF:\nthe sign-off run; at 0.3 fF: `" in text
    assert str(tmp_path / "0.15") not in text
