"""Short tests of tools/cpu_sum.py: a known sum over deck and command logs, and a run
whose time cannot be read, which makes the sum a lower bound and exits 1."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import cpu_sum  # noqa: E402


def write(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def test_known_sum(tmp_path, capsys):
    write(tmp_path / "spec/whole/tt", "run.log", "noise\nTotal elapsed time (seconds) = 120.5 \n")
    write(tmp_path / "spec/whole/slow", "run.log", "Total elapsed time (seconds) = 200\n")
    write(tmp_path / "spec/pce/tt", "command.log", "pce_pct = 80\nngspice_cpu_s = 300.0\n")
    assert cpu_sum.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "spec/whole: 320 s in 2 runs" in out
    assert "spec/pce: 300 s in 1 runs" in out
    assert "cpu_sum: 620 s of ngspice CPU" in out


def test_unread_run_is_a_lower_bound(tmp_path, capsys):
    write(tmp_path / "spec/whole/tt", "run.log", "Total elapsed time (seconds) = 100\n")
    write(tmp_path / "spec/stress/fast", "command.log", "max_pair_v = 3.1\n")
    assert cpu_sum.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "cpu_sum: 100 s" in captured.out
    assert "lower bound" in captured.err


def test_missing_or_empty_folder_fails(tmp_path):
    assert cpu_sum.main([str(tmp_path / "nothing")]) == 1
    assert cpu_sum.main([str(tmp_path)]) == 1
    assert cpu_sum.main([]) == 2


def test_garbled_time_is_unread(tmp_path):
    write(tmp_path / "spec/whole/tt", "run.log", "Total elapsed time (seconds) = lots\n")
    assert cpu_sum.main([str(tmp_path)]) == 1
