import numpy as np
import pytest

from frontend.spicedata import SpiceDataError, read_table
from frontend.tempco import TEMPERATURES, tempco_figures


def table(gains, currents, temps=TEMPERATURES):
    return {"temp_c": np.array(temps, float), "s21_db": np.array(gains, float),
            "idd_a": np.array(currents, float)}


def test_mid_range_peak_counts():
    # a curve balanced about 60 C: the end points alone would read 0.4 dB
    gains = [14.0, 14.8, 15.3, 15.4, 15.6, 15.7, 15.5, 15.0, 14.4]
    currents = [3.4e-3, 3.45e-3, 3.5e-3, 3.5e-3, 3.55e-3, 3.6e-3, 3.65e-3, 3.7e-3, 3.74e-3]
    figures = tempco_figures(table(gains, currents))
    assert figures["gain_change_db"] == pytest.approx(1.7)
    assert figures["idd_change_pct"] == pytest.approx(10.0)


def test_order_of_extremes_does_not_matter():
    gains = [15.0] * 9
    rising = tempco_figures(table(gains, np.linspace(3e-3, 3.3e-3, 9)))
    falling = tempco_figures(table(gains, np.linspace(3.3e-3, 3e-3, 9)))
    assert rising["idd_change_pct"] == pytest.approx(10.0)
    assert falling["idd_change_pct"] == pytest.approx(10.0)


def test_missing_temperature_fails():
    with pytest.raises(SpiceDataError):
        tempco_figures(table([15.0] * 8, [3e-3] * 8, TEMPERATURES[:-1]))


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "tempco.txt"
    path.write_text("temp_c s21_db idd_a\n-20 14.0 0.0035\n0 garbage 0.0035\n")
    with pytest.raises(SpiceDataError):
        read_table(path)
