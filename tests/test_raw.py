import pathlib
import subprocess

import numpy as np
import pytest

from measure import RawError, read_raw

CASES = pathlib.Path(__file__).resolve().parent / "cases"

RC_DECK = """rc lowpass for the raw reader
r1 in out 1k
c1 out 0 159.155n
v1 in 0 dc 0 ac 1
.control
{filetype}
ac dec 10 10 100k
write {name} v(out)
tran 1u 100u
write tran_{name} v(out)
.endc
.end
"""


def rc(frequency):
    return 1 / (1 + 1j * frequency / 1e3)


def test_ascii_case():
    plot, = read_raw(CASES / "rc_ac.raw")
    assert plot.name == "AC Analysis"
    assert plot.names == ["frequency", "v(out)"]
    np.testing.assert_allclose(plot["v(out)"], rc(np.real(plot.scale)), rtol=1e-9)


@pytest.mark.parametrize("name", ["rc_ac_truncated.raw", "rc_ac_garbled.raw", "rc_ac_bad_count.raw"])
def test_bad_cases_fail(name):
    with pytest.raises(RawError):
        read_raw(CASES / name)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawError):
        read_raw(path)


@pytest.mark.parametrize("filetype", ["binary", "ascii"])
def test_ngspice_round_trip(tmp_path, filetype):
    name = f"rc_{filetype}.raw"
    setting = "set filetype=ascii" if filetype == "ascii" else "set filetype=binary"
    (tmp_path / "rc.sp").write_text(RC_DECK.format(filetype=setting, name=name))
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=60)

    plot, = read_raw(tmp_path / name)
    frequency = np.real(plot.scale)
    assert frequency.size == 41
    np.testing.assert_allclose(plot["v(out)"], rc(frequency), rtol=1e-6)

    transient, = read_raw(tmp_path / f"tran_{name}")
    assert "complex" not in transient.flags
    assert transient.scale[-1] == pytest.approx(100e-6)


def test_truncated_binary_fails(tmp_path):
    (tmp_path / "rc.sp").write_text(RC_DECK.format(filetype="set filetype=binary", name="rc.raw"))
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    blob = (tmp_path / "rc.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(blob[:-24])
    with pytest.raises(RawError):
        read_raw(tmp_path / "cut.raw")


def test_missing_vector_fails():
    plot, = read_raw(CASES / "rc_ac.raw")
    with pytest.raises(RawError):
        plot["v(in)"]
