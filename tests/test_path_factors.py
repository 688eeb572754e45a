# ============================================================================
# test_path_factors.py  path factor table generator
# ============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))

import path_factors  # noqa: E402

from livetherm import model  # noqa: E402

LOG = """model at tt, seed 0
k_p_0c = 0.997100000
k_p_35c = 0.997700000
k_p_70c = 0.998300000
k_n_0c = 1.000600000
k_n_35c = 1.000500000
k_n_70c = 1.000300000
"""


def test_log_is_read_and_the_table_reads_back(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(LOG)
    found = path_factors.read_factors(log)
    assert found[("ring_p", "0")] == 0.9971
    assert found[("ring_n", "70")] == 1.0003
    table = tmp_path / "path_factors.csv"
    table.write_text(path_factors.table_text({"tt": found, "slow": found}, ["run a", "run b"]))
    factors = model.read_path_table("tt", table)
    assert factors == {"ring_p": (0.9971, 0.9977, 0.9983), "ring_n": (1.0006, 1.0005, 1.0003)}
    assert model.read_path_table("slow", table) == factors


@pytest.mark.parametrize("text", [
    LOG.replace("k_n_70c = 1.000300000\n", ""),
    LOG.replace("k_p_35c = 0.997700000", "k_p_35c = high"),
    LOG.replace("k_p_35c = 0.997700000", "k_p_35c = 0.5"),
    "",
])
def test_short_or_garbled_log_fails(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(path_factors.TableError):
        path_factors.read_factors(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(path_factors.TableError):
        path_factors.read_factors(tmp_path / "no_such.log")
