"""Child runs of the benches"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools import child  # noqa: E402


class OwnError(Exception):
    pass


def test_figures_of_a_child_are_echoed_without_equals(tmp_path, capsys):
    text = child.run([sys.executable, "-c", "print('level_43um = 3'); print('plain line')"], "child",
                     tmp_path / "child.log")
    out = capsys.readouterr().out
    assert "level_43um = 3" not in out
    assert "child: level_43um: 3" in out
    assert "child: plain line" in out
    assert text == "level_43um = 3\nplain line\n"
    assert (tmp_path / "child.log").read_text() == text


def test_quiet_child_echoes_nothing(capsys):
    child.run([sys.executable, "-c", "print('x = 1')"], "child", echo=False)
    assert capsys.readouterr().out == ""


def test_failing_child_raises_the_callers_error(tmp_path):
    with pytest.raises(OwnError, match="exited with code 3"):
        child.run([sys.executable, "-c", "import sys; sys.exit(3)"], "child", tmp_path / "child.log", error=OwnError)
    assert (tmp_path / "child.log").is_file()


def test_missing_program_raises():
    with pytest.raises(child.ChildError, match="can't start"):
        child.run(["no-such-program-here"], "child")


def test_cpu_seconds_counts_a_waited_child():
    before = child.cpu_seconds()
    child.run([sys.executable, "-c", "sum(range(3_000_000))"], "child", echo=False)
    assert child.cpu_seconds() > before
