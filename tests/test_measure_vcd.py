# ============================================================================
# test_measure_vcd.py      Tests of the value-change dump reader
# ============================================================================

import pytest

from measure.vcd import bus_at, read_vcd

HEADER = """$timescale 1 fs $end
$var wire 1 ! d_fine1 $end
$var wire 1 " d_fine0 $end
$enddefinitions $end
"""


def write(tmp_path, body, header=HEADER):
    path = tmp_path / "logic.vcd"
    path.write_text(header + body)
    return path


def test_bus_follows_changes(tmp_path):
    path = write(tmp_path, "$dumpvars\n0!\n1\"\n$end\n#0\n#2000000\n1!\n0\"\n#5000000\n1\"\n")
    signals = read_vcd(path)
    codes = bus_at(signals, ["d_fine1", "d_fine0"], [1e-9, 3e-9, 6e-9])
    assert list(codes) == [1, 2, 3]


def test_bit_order_is_msb_first(tmp_path):
    path = write(tmp_path, "#0\n1!\n0\"\n")
    signals = read_vcd(path)
    assert bus_at(signals, ["d_fine1", "d_fine0"], [1e-12])[0] == 2
    assert bus_at(signals, ["d_fine0", "d_fine1"], [1e-12])[0] == 1


def test_timescale_is_applied(tmp_path):
    header = HEADER.replace("1 fs", "10 ps")
    path = write(tmp_path, "#0\n0!\n0\"\n#100\n1\"\n", header)
    times, values = read_vcd(path)["d_fine0"]
    assert times[-1] == pytest.approx(1e-9)
    assert list(values) == [0, 1]


def test_unknown_bit_fails(tmp_path):
    path = write(tmp_path, "#0\nx!\n0\"\n")
    with pytest.raises(ValueError, match="d_fine1"):
        read_vcd(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        read_vcd(tmp_path / "none.vcd")


def test_truncated_header_fails(tmp_path):
    path = tmp_path / "logic.vcd"
    path.write_text("$timescale 1 fs $end\n$var wire 1 ! d_fine1 $end\n")
    with pytest.raises(ValueError, match="enddefinitions"):
        read_vcd(path)


def test_garbled_time_fails(tmp_path):
    path = write(tmp_path, "#0\n0!\n0\"\n#12a\n1!\n")
    with pytest.raises(ValueError, match="time stamp"):
        read_vcd(path)


def test_time_before_first_value_fails(tmp_path):
    path = write(tmp_path, "#0\n#100\n0!\n0\"\n")
    signals = read_vcd(path)
    with pytest.raises(ValueError, match="no value before"):
        bus_at(signals, ["d_fine1", "d_fine0"], [50e-15])


def test_missing_wire_fails(tmp_path):
    path = write(tmp_path, "#0\n0!\n0\"\n")
    with pytest.raises(ValueError, match="d_fine2"):
        bus_at(read_vcd(path), ["d_fine2"], [0.0])
