import pytest

import measure
import ota_pm

LOG = """Circuit: nepsdm OTA loop gain
pm_int1_deg = {int1}
ugf_int1_mhz = 88.2
pm_hold1_deg = {hold1}
pm_int2_deg = 40
"""


@pytest.mark.parametrize("int1, hold1, worst", [(94.0, 64.9, 64.9), (61.5, 70.2, 61.5)])
def test_worst_of_the_first_ota_in_both_orders(int1, hold1, worst):
    margins, found = ota_pm.first_ota_margin(LOG.format(int1=int1, hold1=hold1))
    assert margins == [int1, hold1]
    assert found == worst


def test_second_ota_is_not_read():
    _, found = ota_pm.first_ota_margin(LOG.format(int1=94.0, hold1=64.9))
    assert found != 40


def test_missing_network_fails():
    with pytest.raises(measure.MeasureError):
        ota_pm.first_ota_margin("pm_int1_deg = 94.0\n")


def test_garbled_margin_fails():
    with pytest.raises(measure.MeasureError):
        ota_pm.first_ota_margin(LOG.format(int1="9x4", hold1=64.9))
    with pytest.raises(measure.MeasureError):
        ota_pm.first_ota_margin(LOG.format(int1="nan", hold1=64.9))
