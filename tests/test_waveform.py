# ============================================================================
# test_waveform.py    wrdata reader on good and broken tables
# ============================================================================
import pytest

from outgap.waveform import MeasurementError, column, read_table

GOOD = """ time            v(a)            i(vsupply)
 0.00000000e+00  1.20000000e+00 -1.00000000e-06
 1.00000000e-12  1.10000000e+00 -2.00000000e-06
 1.00000000e-12  1.10000000e+00 -2.00000000e-06
 2.00000000e-12  1.00000000e+00 -3.00000000e-06
"""


def write(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    return path


def test_reads_columns_by_name_and_drops_a_repeated_point(tmp_path):
    table = read_table(write(tmp_path, GOOD))
    assert list(table["time"]) == [0.0, 1e-12, 2e-12]
    assert list(column(table, "V(A)")) == [1.2, 1.1, 1.0]


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such"):
        read_table(tmp_path / "absent.txt")


def test_missing_vector_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no vector"):
        column(read_table(write(tmp_path, GOOD)), "v(b)")


@pytest.mark.parametrize("text, message", [
    ("", "fewer than two"),
    (" 0 1\n 1 2\n 2 3\n", "no header"),
    (" time v(a)\n 0 1\n 1e-12\n 2e-12 3\n", "fields"),
    (" time v(a)\n 0 1\n 1e-12 x\n 2e-12 3\n", "not a number"),
    (" time v(a)\n 0 1\n 1e-12 nan\n 2e-12 3\n", "not finite"),
    (" time v(a)\n 0 1\n 2e-12 2\n 1e-12 3\n", "backwards"),
])
def test_garbled_tables_fail(tmp_path, text, message):
    with pytest.raises(MeasurementError, match=message):
        read_table(write(tmp_path, text))
