from pathlib import Path

import numpy as np
import pytest

from notis.gmid import parse_wrdata, table

CASES = Path(__file__).parent / "cases"
SLOPE_FACTOR = 1.5
THERMAL_VOLTAGE = 0.025852


def test_exponential_gives_weak_inversion_limit():
    columns = parse_wrdata((CASES / "gmid_exponential.data").read_text())
    result = table(columns, width_um=10.0)
    expected = 1 / (SLOPE_FACTOR * THERMAL_VOLTAGE)
    assert len(result["gm_id_per_v"]) == 101
    assert np.allclose(result["gm_id_per_v"], expected, rtol=0.01)
    assert np.allclose(result["id_w_a_per_um"] * 10.0, columns["id_a"])


def test_device_gm_column_is_used():
    columns = parse_wrdata((CASES / "gmid_exponential.data").read_text())
    columns["gm_s"] = 2 * columns["id_a"]
    assert np.allclose(table(columns, width_um=10.0)["gm_id_per_v"], 2.0)


def test_garbled_output_fails():
    with pytest.raises(ValueError):
        parse_wrdata((CASES / "gmid_garbled.data").read_text())


def test_truncated_output_fails():
    text = (CASES / "gmid_exponential.data").read_text()
    with pytest.raises(ValueError):
        parse_wrdata("\n".join(text.splitlines()[:6]))


def test_falling_sweep_fails():
    columns = parse_wrdata((CASES / "gmid_exponential.data").read_text())
    columns = {name: values[::-1] for name, values in columns.items()}
    with pytest.raises(ValueError):
        table(columns, width_um=10.0)
