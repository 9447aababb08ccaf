"""Raw-file and log readers, on the raw files that tests/conftest.py makes from tests/cases/."""

from pathlib import Path

import numpy as np
import pytest

from lasvor.raw import RawError, read_meas_log, read_raw



def test_binary_and_ascii_agree(raw_dir):
    b, a = read_raw(raw_dir / "rc_bin.raw"), read_raw(raw_dir / "rc_ascii.raw")
    assert [p.plotname for p in b] == ["Transient Analysis", "AC Analysis"]
    assert [p.flags for p in b] == ["real", "complex"]
    for pb, pa in zip(b, a):
        assert pb.names == pa.names
        assert pb.flags == pa.flags
        for n in pb.names:
            assert pb.data[n].dtype == pa.data[n].dtype
            assert np.allclose(pb.data[n], pa.data[n], rtol=1e-12, atol=1e-18)


def test_contents_make_sense(raw_dir):
    tran, ac = read_raw(raw_dir / "rc_bin.raw")
    assert tran.names == ["time", "v(out)", "v(vdd)", "i(vdd)"]
    assert tran.npoints == 69 and ac.npoints == 26
    t, vout = tran.vec("time"), tran.vec("out")
    # RC = 1 us charging toward 1 V
    assert np.interp(1e-6, t, vout) == pytest.approx(1 - np.exp(-1), abs=0.01)
    f, h = ac.vec("frequency").real, ac.vec("V(OUT)")
    fp = 1 / (2 * np.pi * 1e-6)
    assert np.allclose(np.abs(h), 1 / np.sqrt(1 + (f / fp) ** 2), rtol=1e-6)
    assert np.iscomplexobj(h)


def test_vec_lookup(raw_dir):
    tran = read_raw(raw_dir / "rc_ascii.raw")[0]
    assert tran.vec("v(out)") is tran.vec("OUT")
    assert tran.vec("vdd#branch") is tran.vec("I(vdd)")
    with pytest.raises(KeyError, match=r"nope.*v\(out\)"):
        tran.vec("nope")


def test_garbled_raw_fails(raw_dir):
    with pytest.raises(RawError, match="truncated"):
        read_raw(raw_dir / "garbled.raw")


def test_garbled_header_fails(raw_dir):
    with pytest.raises(RawError, match="no. points"):
        read_raw(raw_dir / "garbled_header.raw")


def _edit(raw_dir, tmp_path, src, old, new, count=1):
    buf = (raw_dir / src).read_bytes()
    assert old in buf
    p = tmp_path / "edited.raw"
    p.write_bytes(buf.replace(old, new, count))
    return p


@pytest.mark.parametrize("line", [b"No. Variables: 4\n", b"Flags: real\n",
                                  b"Plotname: Transient Analysis\n", b"Values:\n"])
def test_missing_header_field_fails(tmp_path, line, raw_dir):
    with pytest.raises(RawError):
        read_raw(_edit(raw_dir, tmp_path, "rc_ascii.raw", line, b""))


def test_missing_binary_marker_fails(tmp_path, raw_dir):
    with pytest.raises(RawError):
        read_raw(_edit(raw_dir, tmp_path, "rc_bin.raw", b"Binary:\n", b""))


def test_nan_in_data_fails(tmp_path, raw_dir):
    p = _edit(raw_dir, tmp_path, "rc_ascii.raw", b"9.999900000999992e-08", b"nan")
    with pytest.raises(RawError, match="non-finite"):
        read_raw(p)


def test_nan_in_binary_fails(tmp_path, raw_dir):
    buf = bytearray((raw_dir / "rc_bin.raw").read_bytes())
    i = buf.index(b"Binary:\n") + 8 + 8 * 5      # point 1, v(out)
    buf[i:i + 8] = np.array([np.nan]).tobytes()
    p = tmp_path / "nan.raw"
    p.write_bytes(bytes(buf))
    with pytest.raises(RawError, match=r"non-finite.*v\(out\)"):
        read_raw(p)


def test_unparsable_ascii_value_fails(tmp_path, raw_dir):
    p = _edit(raw_dir, tmp_path, "rc_ascii.raw", b"9.999900000999992e-08", b"9.99990x000e-08")
    with pytest.raises(RawError, match="does not parse"):
        read_raw(p)


@pytest.mark.parametrize("src,old,new", [
    ("rc_ascii.raw", b"No. Points: 69", b"No. Points: 70"),
    ("rc_ascii.raw", b"No. Points: 69", b"No. Points: 68"),
    ("rc_bin.raw", b"No. Points: 69", b"No. Points: 68"),
    ("rc_bin.raw", b"No. Points: 26", b"No. Points: 27"),
])
def test_point_count_mismatch_fails(tmp_path, src, old, new, raw_dir):
    with pytest.raises(RawError):
        read_raw(_edit(raw_dir, tmp_path, src, old, new))


def test_truncated_last_plot_fails(tmp_path, raw_dir):
    p = tmp_path / "cut.raw"
    p.write_bytes((raw_dir / "rc_bin.raw").read_bytes()[:-1])
    with pytest.raises(RawError, match="truncated"):
        read_raw(p)


def test_empty_file_fails(tmp_path):
    p = tmp_path / "empty.raw"
    p.write_bytes(b"\n")
    with pytest.raises(RawError, match="empty"):
        read_raw(p)


LOG = """\
No. of Data Rows : 69
  Measurements for Transient Analysis
Error: measure  tnever  when(WHEN) : out of interval
 .meas tran tnever when v(out)=2 rise=1 failed!
vmax                =  9.932860e-01 at=  5.000000e-06
tcross              =   6.94336e-07
tdel                =  6.938362e-07 targ=  6.943362e-07 trig=  5.000000e-10
vbad                =  failed
Total analysis time (seconds) = 0.000320491
"""


def test_meas_log():
    m = read_meas_log(LOG)
    assert m == {"vmax": 0.993286, "tcross": 6.94336e-07, "tdel": 6.938362e-07}
    assert read_meas_log(LOG, strict_names=["VMAX", "tdel"])["vmax"] == 0.993286


@pytest.mark.parametrize("name,why", [("tnever", "unparsable"), ("vbad", "unparsable"),
                                      ("absent", "missing")])
def test_meas_log_strict_fails(name, why):
    with pytest.raises(RawError, match=why):
        read_meas_log(LOG, strict_names=["vmax", name])
