"""The shared-library ngspice session that the benches run their searches in."""
import math
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import measure  # noqa: E402
from session import Session, SessionError  # noqa: E402

RC_DECK = """\
* RC low-pass for the session tests
vin in 0 dc 0.5 ac 1
r1 in out 1k
c1 out 0 1n
.end
"""


def run_session(tmp_path, deck_text, commands):
    """Each session needs a process of its own, since the library keeps global state."""
    (tmp_path / "rc.sp").write_text(deck_text)
    script = (
        "import sys\n"
        f"sys.path.insert(0, {str(Path(__file__).resolve().parent.parent / 'benches')!r})\n"
        "from session import Session\n"
        f"session = Session({str(tmp_path)!r}, {str(tmp_path / 'rc.sp')!r}, [], {str(tmp_path / 'rc.log')!r})\n"
        f"session.commands({commands!r})\n"
    )
    return subprocess.run([sys.executable, "-c", script], capture_output=True, text=True)


def test_altered_resistor_moves_the_pole(tmp_path):
    result = run_session(tmp_path, RC_DECK, [
        "ac dec 50 1k 10meg", "let h = db(abs(v(out)))", "wrdata first.txt h",
        "alter r1 r = 2k", "ac dec 50 1k 10meg", "let h = db(abs(v(out)))", "wrdata second.txt h",
    ])
    assert result.returncode == 0, result.stderr
    first = measure.read_wrdata(tmp_path / "first.txt", ["frequency", "h"])
    second = measure.read_wrdata(tmp_path / "second.txt", ["frequency", "h"])
    pole = 1 / (2 * math.pi * 1e3 * 1e-9)
    assert measure.cutoff_hz(first["frequency"], first["h"]) == pytest.approx(pole, rel=0.01)
    assert measure.cutoff_hz(second["frequency"], second["h"]) == pytest.approx(pole / 2, rel=0.01)
    assert "> alter r1 r = 2k" in (tmp_path / "rc.log").read_text()


def test_operating_point_is_printed(tmp_path):
    result = run_session(tmp_path, RC_DECK, ["op", "let vout = v(out)", "print vout"])
    assert result.returncode == 0, result.stderr
    assert "vout = 5.000000e-01" in (tmp_path / "rc.log").read_text()


def test_unknown_device_fails(tmp_path):
    result = run_session(tmp_path, RC_DECK, ["alter r9 r = 2k", "op"])
    assert result.returncode != 0
    assert "SessionError" in result.stderr


def test_broken_deck_fails(tmp_path):
    result = run_session(tmp_path, "* broken\nr1 in\n.end\n", ["op"])
    assert result.returncode != 0
    assert "SessionError" in result.stderr


def test_one_session_per_process(tmp_path):
    (tmp_path / "rc.sp").write_text(RC_DECK)
    Session._active = True
    try:
        with pytest.raises(SessionError, match="one ngspice session"):
            Session(tmp_path, tmp_path / "rc.sp", [], tmp_path / "rc.log")
    finally:
        Session._active = False
