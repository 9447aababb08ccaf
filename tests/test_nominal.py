"""lasvor.nominal: the live window read from benches/nominal.inc, and a file lacking a line."""

from pathlib import Path

import pytest

from lasvor.nominal import LIVE_KEYS, live_window

NOMINAL = Path(__file__).parent.parent / "benches" / "nominal.inc"


def test_live_window_of_the_nominal_die():
    w = live_window(NOMINAL)
    assert set(w) == set(LIVE_KEYS)
    assert w["vref_min"] < w["vref_max"] and w["idd_min"] < w["idd_max"]


def test_missing_line_fails(tmp_path):
    text = NOMINAL.read_text()
    cut = "\n".join(ln for ln in text.splitlines() if "live_idd_max" not in ln)
    (tmp_path / "nominal.inc").write_text(cut)
    with pytest.raises(ValueError, match="lacks"):
        live_window(tmp_path / "nominal.inc")


def test_live_window_of_the_other_codes():
    w, o = live_window(NOMINAL), live_window(NOMINAL, other=True)
    assert set(o) == set(LIVE_KEYS)
    # a code other than the nominal one is judged in a wider window than the nominal die
    assert o["vref_min"] < w["vref_min"] and o["vref_max"] > w["vref_max"]
    assert o["idd_min"] < w["idd_min"] and o["idd_max"] > w["idd_max"]
