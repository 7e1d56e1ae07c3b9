import numpy as np
import pytest

from datrix.waveform import MeasurementError, read_table, read_tones

TABLE = """ time            vif             vrf
 0.00000000e+00  0.00000000e+00  0.00000000e+00
 1.00000000e-13  3.20409861e-03  3.20409861e-07
 3.00000000e-13  -1.50000000e-03  2.00000000e-07
"""


def write(tmp_path, text, name="table.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_table_columns(tmp_path):
    table = read_table(write(tmp_path, TABLE))

    assert table.names == ["time", "vif", "vrf"]
    np.testing.assert_array_equal(table.time, [0.0, 1e-13, 3e-13])
    np.testing.assert_array_equal(table.column("vif"), [0.0, 3.20409861e-03, -1.5e-3])
    np.testing.assert_array_equal(table.column("vrf"), [0.0, 3.20409861e-07, 2e-7])


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty file"),
        ("\n  \n", "empty file"),
        (" time  vif  vrf\n", "no data rows"),
        (" vif  vrf\n 1.0  2.0\n", "header must start with 'time'"),
        (" time  vif  vif\n 0.0  1.0  2.0\n", "repeated column"),
        (TABLE + " 4.0e-13  1.0e-3\n", "line 5: 2 fields"),
        (TABLE + " 4.0e-13  1.0e-3  2.0e-3  5.0\n", "line 5: 4 fields"),
        (TABLE + " 4.0e-13  1.0e-3  x.5\n", "line 5: not a number"),
        (TABLE + " 4.0e-13  nan  2.0e-3\n", "line 5: non-finite value in column 'vif'"),
        (TABLE + " 4.0e-13  1.0e-3  -inf\n", "non-finite value in column 'vrf'"),
        (TABLE + " 3.00000000e-13  1.0e-3  2.0e-3\n", "line 5: time does not increase"),
        (TABLE + " 2.00000000e-13  1.0e-3  2.0e-3\n", "line 5: time does not increase"),
    ],
)
def test_table_faults(tmp_path, text, message):
    with pytest.raises(MeasurementError, match=message):
        read_table(write(tmp_path, text))


def test_table_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="file not found"):
        read_table(tmp_path / "absent.txt")


def test_table_missing_column(tmp_path):
    table = read_table(write(tmp_path, TABLE))

    with pytest.raises(MeasurementError, match="missing column 'iq_p'"):
        table.column("iq_p")


def test_tones_values(tmp_path):
    path = write(
        tmp_path,
        "frf = 5.100000e+09\nflo = 5.000000e+09\n\ntstart = 1.000000e-08\n"
        "tstop = 3.000000e-08\nvlo = 6.320000e-01\nrsrc = 5.000000e+01\n",
        "tones.txt",
    )
    tones = read_tones(path)

    assert tones["frf"] == 5.1e9
    assert tones["flo"] == 5.0e9
    assert tones["tstart"] == 1e-8
    assert tones["tstop"] == 3e-8
    assert tones["vlo"] == 0.632
    assert tones["rsrc"] == 50.0
    with pytest.raises(MeasurementError, match="missing value 'fif'"):
        tones["fif"]


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty file"),
        ("frf = 5.1e9\nflo 5.0e9\n", "line 2: expected 'name = number'"),
        ("frf = 5.1e9\nflo = five\n", "line 2"),
        ("frf = nan\n", "line 1"),
        ("= 5.1e9\n", "line 1"),
        ("f rf = 5.1e9\n", "line 1"),
        ("frf = 5.1e9\nfrf = 5.2e9\n", "'frf' given twice"),
    ],
)
def test_tones_faults(tmp_path, text, message):
    with pytest.raises(MeasurementError, match=message):
        read_tones(write(tmp_path, text, "tones.txt"))
