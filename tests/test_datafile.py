import numpy as np
import pytest

from firmloop.datafile import read_wrdata
from firmloop.errors import MeasurementError

AC_FILE = """\
 frequency       vx              vx              ix              ix             
 1.00000000e+03  9.99960523e-01 -6.28293727e-03 -3.94768591e-08 -6.28293727e-06 
 3.16227766e+03  9.99605372e-01 -1.98613356e-02 -3.94628383e-07 -1.98613356e-05 
"""

# ngspice names the op scale after the first node vector
OP_FILE = """\
 outp            outp            outn            vocm           
 9.00000000e-01  9.00000000e-01  9.50000000e-01  9.20000000e-01 
"""

TRAN_FILE = """\
 time            vout            idd            
 0.00000000e+00 -2.50000000e-01  1.35000000e-03 
 1.00000000e-10 -2.49000000e-01  1.36000000e-03 
 3.00000000e-10 -2.40000000e-01  1.40000000e-03 
"""


@pytest.fixture
def write(tmp_path):
    def write(text, name="run.dat"):
        path = tmp_path / name
        path.write_text(text)
        return path

    return write


def test_doubled_names_read_as_complex(write):
    data = read_wrdata(write(AC_FILE), scale="frequency")
    np.testing.assert_array_equal(data["frequency"], [1e3, 3.16227766e3])
    assert data["vx"].dtype == complex
    assert data["vx"][0] == pytest.approx(9.99960523e-01 - 6.28293727e-03j)
    assert data["ix"][1] == pytest.approx(-3.94628383e-07 - 1.98613356e-05j)


def test_op_scale_named_like_a_vector_is_not_complex(write):
    data = read_wrdata(write(OP_FILE), ["outp", "outn", "vocm"])
    assert not np.iscomplexobj(data["outp"])
    assert data["outp"].tolist() == [0.9]
    assert data["outn"].tolist() == [0.95]
    assert data["vocm"].tolist() == [0.92]


def test_transient_vectors_are_real(write):
    data = read_wrdata(write(TRAN_FILE), ["time", "vout", "idd"], scale="time")
    assert data["vout"].dtype == float
    np.testing.assert_array_equal(data["time"], [0, 1e-10, 3e-10])
    np.testing.assert_array_equal(data["idd"], [1.35e-3, 1.36e-3, 1.40e-3])


def test_only_requested_names_are_returned(write):
    data = read_wrdata(write(TRAN_FILE), ["vout"])
    assert list(data) == ["vout"]


def test_trailing_blank_lines_are_accepted(write):
    data = read_wrdata(write(TRAN_FILE + "\n\n"), ["vout"])
    assert data["vout"].size == 3


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_wrdata(tmp_path / "absent.dat")


@pytest.mark.parametrize("text", ["", "\n\n", "   \n"])
def test_empty_file_raises(write, text):
    with pytest.raises(MeasurementError, match="empty"):
        read_wrdata(write(text))


def test_header_without_rows_raises(write):
    with pytest.raises(MeasurementError, match="no data rows"):
        read_wrdata(write(TRAN_FILE.splitlines()[0] + "\n"))


def test_file_without_header_raises(write):
    with pytest.raises(MeasurementError, match="header"):
        read_wrdata(write("\n".join(TRAN_FILE.splitlines()[1:]) + "\n"))


def test_ragged_row_raises(write):
    lines = TRAN_FILE.splitlines()
    lines[2] = lines[2].rsplit(maxsplit=1)[0]
    with pytest.raises(MeasurementError, match=":3: 2 fields"):
        read_wrdata(write("\n".join(lines) + "\n"))


def test_unparsable_number_raises(write):
    with pytest.raises(MeasurementError, match=":3: unparsable"):
        read_wrdata(write(TRAN_FILE.replace("-2.49000000e-01", "-2.49000000e-0l")))


@pytest.mark.parametrize("token", ["nan", "-nan", "inf"])
def test_non_finite_value_raises(write, token):
    with pytest.raises(MeasurementError, match="not finite"):
        read_wrdata(write(TRAN_FILE.replace("1.36000000e-03", token)))


def test_missing_name_raises(write):
    with pytest.raises(MeasurementError, match="missing vector vin"):
        read_wrdata(write(TRAN_FILE), ["vout", "vin"])


def test_wrong_scale_raises(write):
    with pytest.raises(MeasurementError, match="scale is 'time'"):
        read_wrdata(write(TRAN_FILE), scale="frequency")


def test_blank_line_inside_data_raises(write):
    lines = TRAN_FILE.splitlines()
    lines.insert(2, "")
    with pytest.raises(MeasurementError, match="blank line"):
        read_wrdata(write("\n".join(lines) + "\n"))


def test_name_repeated_apart_raises(write):
    header = " frequency       vx              ix              vx              ix\n"
    rows = "".join(line + "\n" for line in AC_FILE.splitlines()[1:])
    with pytest.raises(MeasurementError, match="more than once"):
        read_wrdata(write(header + rows))


def test_name_three_times_in_a_row_raises(write):
    header = " time            v               v               v\n"
    with pytest.raises(MeasurementError, match="more than once"):
        read_wrdata(write(header + " 0.0 1.0 2.0 3.0\n"))


def test_binary_file_raises(tmp_path):
    path = tmp_path / "run.dat"
    path.write_bytes(b"\x89PNG\r\n\x1a\n\xff\xfe")
    with pytest.raises(MeasurementError, match="not a text file"):
        read_wrdata(path)
