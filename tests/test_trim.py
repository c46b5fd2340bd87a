import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "trim"))
import numpy as np
import pytest

from search import TrimError, nearest_code, stored_code
from store import StoreError, codes_file, searched

# f3db of codes 0 to 7 at the slow corner, 1.2 V, 27 C, in MHz
SLOW_MHZ = [5.090, 4.690, 4.345, 4.051, 3.795, 3.569, 3.368, 3.188]

SIM_OUTPUT = """trim slow: trim_code=0, f3db_mhz=5.0903, code_error=0, stored_code=0
trim tt: trim_code=3, f3db_mhz=5.0194, code_error=0, stored_code=3
trim fast: trim_code=7, f3db_mhz=4.9572, code_error=0, stored_code=7
row trim_code, met on the schematic: 0 (at most 0) at slow; 3 values from 0 to 0
"""
CORNERS = ["slow", "tt", "fast"]


def test_nearest_code_known_answer():
    assert nearest_code(np.array(SLOW_MHZ) * 1e6) == 0
    assert nearest_code(np.array(SLOW_MHZ[::-1]) * 1e6) == 7
    assert nearest_code([6.3e6, 5.6e6, 5.1e6, 4.7e6]) == 2


def test_nearest_code_both_orders():
    assert nearest_code([4.8e6, 5.15e6]) == 1
    assert nearest_code([5.15e6, 4.8e6]) == 0
    assert nearest_code([4.9e6, 5.1e6]) == 0


@pytest.mark.parametrize("values", [[], [5e6, np.nan], [5e6, -1.0], [[5e6, 4e6]]])
def test_nearest_code_bad_input(values):
    with pytest.raises(TrimError):
        nearest_code(values)


def test_stored_code():
    log = "Circuit: homodyne-pipe trim search\nstored_code = 3\nReset re-loads circuit\n"
    assert stored_code(log) == 3
    assert stored_code("stored_code = 6.0\n") == 6


@pytest.mark.parametrize("log", [
    "",
    "Circuit: homodyne-pipe trim search\n",
    "stored_code = 3\nstored_code = 3\n",
    "stored_code = 8\n",
    "stored_code = 2.5\n",
    "stored_code = x\n",
])
def test_stored_code_bad_log(log):
    with pytest.raises(TrimError):
        stored_code(log)


@pytest.mark.parametrize("skew, code", [(-1, 1), (0, 4), (1, 6)])
def test_codes_file_in_ngspice(tmp_path, skew, code):
    deck = "\n".join([
        "stored trim code",
        f".param skew={skew}",
        codes_file({"slow": (1, 5.0), "tt": (4, 5.0), "fast": (6, 5.0)}),
        "vcode code 0 {trim_code}",
        "vbits bits 0 {trim_b0 + 2 * trim_b1 + 4 * trim_b2}",
        ".control",
        "op",
        "print v(code) v(bits)",
        ".endc",
        ".end",
    ])
    (tmp_path / "codes.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "codes.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    values = dict(re.findall(r"^v\((\w+)\) = (\S+)", result.stdout, re.M))
    assert float(values["code"]) == code
    assert float(values["bits"]) == code


def test_searched():
    assert searched(SIM_OUTPUT, CORNERS) == {"slow": (0, 5.0903), "tt": (3, 5.0194), "fast": (7, 4.9572)}


@pytest.mark.parametrize("output", [
    SIM_OUTPUT.replace("trim fast: trim_code=7", "trim fast: code=7"),
    SIM_OUTPUT.replace("trim_code=3", "trim_code=9"),
    SIM_OUTPUT.replace("f3db_mhz=5.0194", "f3db_mhz=5.01.94"),
    SIM_OUTPUT.replace("f3db_mhz=5.0194", "f3db_mhz=nan"),
    "\n".join(SIM_OUTPUT.splitlines()[:2]),
    SIM_OUTPUT.replace("trim tt: trim_code=3, f3db_mhz=5.0194, code_error=0, stored_code=3",
                       "trim tt: the command of bench trim exited with 1: see command.log"),
])
def test_searched_bad_output(output):
    with pytest.raises(StoreError):
        searched(output, CORNERS)
