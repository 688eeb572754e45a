# ============================================================================
# test_waves.py  reading wrdata tables and bench logs
# ============================================================================

import pathlib

import pytest

from livetherm.waves import WaveError, read_figures, read_wrdata

CASES = pathlib.Path(__file__).parent / "cases"


def test_named_columns_are_returned_case_blind():
    columns = read_wrdata(CASES / "wrdata_good.txt", ["time", "V(SWAP)"])
    assert list(columns["V(SWAP)"]) == [0.0, 0.0, 1.8]
    assert columns["time"][1] == pytest.approx(1e-6)


def test_a_missing_column_fails():
    with pytest.raises(WaveError, match="no column"):
        read_wrdata(CASES / "wrdata_good.txt", ["time", "v(clk_n)"])


def test_garbled_and_ragged_tables_fail():
    with pytest.raises(WaveError):
        read_wrdata(CASES / "wrdata_garbled.txt", ["time"])
    with pytest.raises(WaveError):
        read_wrdata(CASES / "wrdata_ragged.txt", ["time"])


def test_a_missing_file_fails():
    with pytest.raises(WaveError, match="cannot read"):
        read_wrdata(CASES / "no_such_table.txt", ["time"])


def test_figures_are_read_from_a_log():
    figures = read_figures(CASES / "bench_log.txt")
    assert figures == {"ratio": 2.0125, "count_error_lsb": 0.43, "code": 32.0}
