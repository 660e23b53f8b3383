import shutil
import subprocess

import numpy as np
import pytest

import rawfile
from rawfile import RawFileError

DECK = """raw file test
V1 a 0 pulse 0 0.7 100p 10p 10p 200p 500p
R1 a 0 1k
.control
set filetype={kind}
tran 1p 1n
write {path} v(a)
.endc
.end
"""


@pytest.fixture(params=["binary", "ascii"])
def written(request, tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    path = tmp_path / "test.raw"
    deck = tmp_path / "test.sp"
    deck.write_text(DECK.format(kind=request.param, path=path))
    subprocess.run(["ngspice", "-b", str(deck)], check=True, capture_output=True, cwd=tmp_path)
    return path


def test_known_pulse(written):
    vectors = rawfile.read(written)
    time, voltage = vectors["time"], vectors["v(a)"]
    assert time[-1] == pytest.approx(1e-9)
    assert np.interp(105e-12, time, voltage) == pytest.approx(0.35, abs=1e-3)
    assert np.interp(250e-12, time, voltage) == pytest.approx(0.7, abs=1e-6)


def test_truncated_file_fails(written, tmp_path):
    cut = tmp_path / "cut.raw"
    cut.write_bytes(written.read_bytes()[:-40])
    with pytest.raises(RawFileError):
        rawfile.read(cut)


def test_garbled_header_fails(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_text("Title: x\nNo. Points: 3\nBinary:\n")
    with pytest.raises(RawFileError):
        rawfile.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        rawfile.read(tmp_path / "none.raw")
