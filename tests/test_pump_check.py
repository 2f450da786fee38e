import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import pump_check  # noqa: E402

LOG = """Circuit: pump current
i_idle = 2.3983E-12
Reference value :  0.00000e+00
i_up = 6.02019E-05
i_dn = -6.0649E-05
"""


def test_currents_of_the_deck_log():
    up, dn = pump_check.read_currents(LOG)
    assert up == pytest.approx(60.2019e-6, rel=1e-4)
    assert dn == pytest.approx(60.649e-6, rel=1e-4)


@pytest.mark.parametrize("log", [LOG.replace("i_dn = -6.0649E-05\n", ""), LOG + "i_up = 6.1E-05\n",
                                 LOG.replace("6.02019E-05", "nan?"), LOG.replace("-6.0649E-05", "6.0649E-05"), ""])
def test_a_missing_doubled_or_garbled_current_fails(log):
    with pytest.raises(pump_check.CheckError):
        pump_check.read_currents(log)


def test_window_catches_either_current_alone():
    assert pump_check.outside(60e-6, 61e-6) == []
    assert pump_check.outside(30e-6, 60e-6) == ["UP 30.0 uA"]
    assert pump_check.outside(60e-6, 30e-6) == ["DN 30.0 uA"]
    assert pump_check.outside(75e-6, 45e-6) == ["UP 75.0 uA", "DN 45.0 uA"]
    assert pump_check.outside(48.5e-6, 71.5e-6) == []
