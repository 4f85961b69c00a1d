import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from convert import InputError, requested_corner, requested_input  # noqa: E402


# INPUT INTERVAL
@pytest.mark.parametrize("text, value", [("12.5", 12.5), ("-180", -180.0), (" 0.25 ", 0.25), ("4000", 4000.0)])
def test_decimal_inputs_are_taken(text, value):
    assert requested_input({"PUTAX_INPUT_PS": text}) == value


def test_default_input():
    assert requested_input({}) == 100.0


@pytest.mark.parametrize("text", ["abc", "", "12,5", "100ps"])
def test_not_a_number_names_the_variable(text):
    with pytest.raises(InputError, match="PUTAX_INPUT_PS.*not a number"):
        requested_input({"PUTAX_INPUT_PS": text})


@pytest.mark.parametrize("text", ["4000.5", "-5000", "nan", "inf"])
def test_outside_the_frame_names_the_variable(text):
    with pytest.raises(InputError, match="PUTAX_INPUT_PS.*outside the frame"):
        requested_input({"PUTAX_INPUT_PS": text})


# CORNER
def test_corners_come_from_the_limits():
    assert requested_corner({}, ROOT) == "tt"
    assert requested_corner({"PUTAX_CORNER": "ss_cold"}, ROOT) == "ss_cold"


def test_unknown_corner_names_the_variable():
    with pytest.raises(InputError, match="PUTAX_CORNER='hot_dry' is not a corner"):
        requested_corner({"PUTAX_CORNER": "hot_dry"}, ROOT)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(OSError):
        requested_corner({}, tmp_path)


# COMMAND LINE
def test_check_prints_one_line():
    import subprocess

    env = dict(os.environ, PUTAX_INPUT_PS="abc")
    result = subprocess.run([sys.executable, "benches/convert.py", "--check"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.strip().splitlines() == ["PUTAX_INPUT_PS='abc' is not a number of picoseconds"]
