import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import bench_times  # noqa: E402


def run_folder(root, bench, run, seconds, start="run.sp"):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True)
    deck = folder / start
    deck.write_text("* deck\n")
    log = folder / "run.log"
    log.write_text("done\n")
    os.utime(deck, (1000, 1000))
    os.utime(log, (1000 + seconds, 1000 + seconds))


def test_sum_over_benches_is_the_last_line(tmp_path, capsys):
    run_folder(tmp_path, "gm", "tt", 30)
    run_folder(tmp_path, "gm", "ff_hot", 12)
    run_folder(tmp_path, "logic", "tt", 5, start="command.log.cmd")
    assert bench_times.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split()[:4] == ["gm", "2", "42.0", "30.0"]
    assert lines[2].split()[:3] == ["logic", "1", "5.0"]
    assert lines[-1].split() == ["all", "47.0"]


def test_run_without_deck_fails(tmp_path):
    (tmp_path / "spec" / "gm" / "tt").mkdir(parents=True)
    with pytest.raises(SystemExit) as exit_info:
        bench_times.main([str(tmp_path)])
    assert exit_info.value.code == 1


def test_missing_run_fails(tmp_path):
    with pytest.raises(SystemExit) as exit_info:
        bench_times.main([str(tmp_path / "absent")])
    assert exit_info.value.code == 1
