"""Known-answer tests of the CPU ledger by bench."""
import os

import pytest

from measure.ledger import ledger, table


def _run(root, bench, run, start, end, log=True):
    d = os.path.join(root, "spec", bench, run)
    os.makedirs(d)
    deck = os.path.join(d, "run.sp")
    open(deck, "w").close()
    os.utime(deck, (start, start))
    if log:
        path = os.path.join(d, "run.log")
        open(path, "w").close()
        os.utime(path, (end, end))


def test_minutes_by_bench(tmp_path):
    _run(tmp_path, "levels", "tt", 1000, 1000 + 600)       # 10 minutes
    _run(tmp_path, "levels", "slow", 1000, 1000 + 300)     # 5 minutes
    _run(tmp_path, "noise", "slow", 2000, 2000 + 30)       # half a minute
    lines, total, unread = table("x", ledger(str(tmp_path)))
    assert total == pytest.approx(15.5)
    assert unread == 0
    assert any(line.startswith("| levels | 2 |") and line.endswith("| 15.0 |") for line in lines)


def test_a_run_without_its_log_is_unread_not_zero(tmp_path):
    _run(tmp_path, "levels", "tt", 1000, 1600)
    _run(tmp_path, "levels", "cold", 1000, 1600, log=False)
    _, total, unread = table("x", ledger(str(tmp_path)))
    assert unread == 1
    assert total == pytest.approx(10.0)


def test_a_folder_without_runs_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        ledger(str(tmp_path))
