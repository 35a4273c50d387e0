"""mbar.post: a post script's run that raises MeasureError exits 1 and gives no figure;
a missing waveform file in the real post scripts does the same."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from mbar import post
from mbar.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent


def test_measure_error_exits_one(capsys):
    def broken():
        raise MeasureError("truncated")
    with pytest.raises(SystemExit) as stop:
        post.run(broken, "whole")
    assert stop.value.code == 1
    assert "no figure: truncated" in capsys.readouterr().err


def test_a_good_run_returns():
    seen = []
    post.run(lambda: seen.append(1), "whole")
    assert seen == [1]


@pytest.mark.parametrize("script", ["benches/whole_post.py", "benches/pg_amp_post.py",
                                    "benches/clamp_set_post.py", "benches/clamp_step_post.py",
                                    "benches/iq_post.py"])
def test_missing_waveform_is_no_figure(tmp_path, script):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, script], cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode == 1
    assert " = " not in done.stdout
