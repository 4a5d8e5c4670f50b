import subprocess
import sys

import pytest

from empsize.trim import TrimError, audit, choose_code, read_spreads

ROOT = __import__("pathlib").Path(__file__).resolve().parent.parent


def write(tmp_path, values, name="spreads.txt"):
    path = tmp_path / name
    path.write_text("".join(f"{code} {value}\n" for code, value in values.items()))
    return path


def test_least_spread_in_both_orders():
    assert choose_code({0: 3.0, 1: 7.0}) == 0
    assert choose_code({0: 7.0, 1: 3.0}) == 1


def test_least_spread_among_eight():
    spreads = {code: 9.0 - code * 0.5 for code in range(8)}
    spreads[2] = 0.4
    assert choose_code(spreads) == 2


def test_tie_goes_to_lower_code():
    assert choose_code({5: 2.0, 3: 2.0, 1: 4.0}) == 3


def test_empty_fails():
    with pytest.raises(TrimError):
        choose_code({})


def test_pick_just_past_limit(tmp_path):
    values = {code: 10.01 + code for code in range(8)}
    path = write(tmp_path, values)
    done = subprocess.run([sys.executable, "-m", "empsize.trim", "pick", "--spreads", str(path)],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0
    assert "gm_spread_pct = 10.01" in done.stdout and "trim_code = 0" in done.stdout


def test_missing_file_fails(tmp_path):
    with pytest.raises(TrimError, match="no spread file"):
        read_spreads(tmp_path / "spreads.txt")


@pytest.mark.parametrize("text", ["0 1.0\n1 x\n", "0 1.0\n", "0 1\n0 2\n1 1\n2 1\n3 1\n4 1\n5 1\n6 1\n7 1\n",
                                  "0 nan\n1 1\n2 1\n3 1\n4 1\n5 1\n6 1\n7 1\n", "0 -1\n1 1\n2 1\n3 1\n4 1\n5 1\n6 1\n7 1\n",
                                  "0 1 2\n"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "spreads.txt"
    path.write_text(text)
    with pytest.raises(TrimError):
        read_spreads(path)


def test_pick_command_fails_on_garbled_file(tmp_path):
    path = tmp_path / "spreads.txt"
    path.write_text("0 1.0\nrubbish\n")
    done = subprocess.run([sys.executable, "-m", "empsize.trim", "pick", "--spreads", str(path)],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 1 and "cannot read" in done.stderr and "trim_code" not in done.stdout


def test_audit_accepts_least(tmp_path):
    path = write(tmp_path, {code: 5.0 - abs(code - 4) * 0.1 - (code == 4) for code in range(8)})
    assert audit(path)[0] == 4


def test_audit_catches_a_wrong_pick(tmp_path, monkeypatch):
    path = write(tmp_path, {code: 1.0 + code for code in range(8)})
    fake = tmp_path / "fake"
    (fake / "empsize").mkdir(parents=True)
    (fake / "empsize" / "__init__.py").write_text("")
    (fake / "empsize" / "trim.py").write_text("print('gm_spread_pct = 8')\nprint('trim_code = 7')\n")
    monkeypatch.setenv("PYTHONPATH", str(fake))
    monkeypatch.chdir(tmp_path)
    with pytest.raises(TrimError, match="least spread is 1"):
        audit(path)
