"""lasvor.ngspice: a deck that runs returns its log; one with an error (a missing include)
must fail."""

import shutil
from pathlib import Path

import pytest

from lasvor.ngspice import NgspiceError, run_deck

CASES = Path(__file__).parent / "cases"


def test_good_deck_returns_its_log(tmp_path):
    shutil.copy(CASES / "make_raw.sp", tmp_path)
    log = run_deck(str(tmp_path / "make_raw.sp"), str(tmp_path))
    assert (tmp_path / "make_raw.log").read_text(errors="replace") == log
    assert (tmp_path / ".spiceinit").read_text().startswith("set num_threads=1")
    assert (tmp_path / "rc_bin.raw").is_file()


def test_deck_with_an_error_fails(tmp_path):
    text = (CASES / "make_raw.sp").read_text()
    (tmp_path / "bad.sp").write_text(text.replace(".control", ".include nofile.spice\n.control", 1))
    with pytest.raises(NgspiceError, match="ngspice failed"):
        run_deck(str(tmp_path / "bad.sp"), str(tmp_path))
