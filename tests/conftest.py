"""Shared fixtures: the raw files of the reader's tests, made by ngspice from tests/cases/.

The project commits the deck (tests/cases/make_raw.sp), not its waveforms: each test session
runs it once in a temporary folder, then makes the two garbled files from the binary one as the
deck's header says. A missing or failing ngspice fails the tests that need them.
"""
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


def run_case(deck, workdir):
    """Copy tests/cases/DECK into workdir and run it with ngspice -b there; its stdout.
    A missing or failing ngspice fails the test that needs it."""
    shutil.copy(CASES / deck, workdir)
    out = subprocess.run(["ngspice", "-b", deck], cwd=workdir, capture_output=True, text=True)
    assert out.returncode == 0, out.stdout[-2000:] + out.stderr[-2000:]
    return out.stdout


@pytest.fixture(scope="session")
def ngspice_case():
    """run_case, for the test modules."""
    return run_case


@pytest.fixture(scope="session")
def raw_dir(tmp_path_factory):
    d = tmp_path_factory.mktemp("raw")
    run_case("make_raw.sp", d)
    rc_bin = (d / "rc_bin.raw").read_bytes()
    # garbled.raw: rc_bin.raw cut 1000 bytes into the transient payload
    start = rc_bin.index(b"Binary:\n") + len(b"Binary:\n")
    (d / "garbled.raw").write_bytes(rc_bin[:start + 1000])
    # garbled_header.raw: rc_bin.raw with its first 'No. Points:' line deleted
    i = rc_bin.index(b"No. Points:")
    (d / "garbled_header.raw").write_bytes(rc_bin[:i] + rc_bin[rc_bin.index(b"\n", i) + 1:])
    return d
