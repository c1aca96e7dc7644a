import pytest

from rioneuron import charge_packets_check
from rioneuron.measure import MeasureError

UNIT = -5.55e-15          # one LSB of charge, the sign of Cf's reference step
IDLE = 2.9e-15


def charges(weights, idle=IDLE, unit=UNIT):
    values = [idle, idle] + [idle + unit * w for w in weights] + [idle, idle + 150 * unit]
    return values


def test_exact_packets_give_no_error():
    figures = charge_packets_check.packets(charges(charge_packets_check.WEIGHTS))
    assert figures["bit_pos_3_lsb"] == pytest.approx(8)
    assert figures["bit_neg_0_lsb"] == pytest.approx(-1)
    assert figures["bit_error_lsb"] == pytest.approx(0, abs=1e-9)


def test_worst_error_is_found_in_either_sign_and_order():
    weights = list(charge_packets_check.WEIGHTS)
    weights[3] = 7.9      # +8 short by 0.1
    weights[6] = -4.2     # -4 long by 0.2
    assert charge_packets_check.packets(charges(weights))["bit_error_lsb"] == pytest.approx(0.2)
    weights[3], weights[6] = 7.7, -4.0
    assert charge_packets_check.packets(charges(weights))["bit_error_lsb"] == pytest.approx(0.3)


def test_a_sign_swapped_reference_reads_as_large_errors():
    values = charges(charge_packets_check.WEIGHTS)
    values[11] = IDLE - 150 * UNIT
    assert charge_packets_check.packets(values)["bit_error_lsb"] == pytest.approx(16)


def test_idle_cycles_remove_the_switch_charge():
    figures = charge_packets_check.packets(charges(charge_packets_check.WEIGHTS, idle=1e-14))
    assert figures["bit_error_lsb"] == pytest.approx(0, abs=1e-9)


def test_wrong_count_or_no_reference_fails():
    with pytest.raises(MeasureError):
        charge_packets_check.packets(charges(charge_packets_check.WEIGHTS)[:-1])
    values = charges(charge_packets_check.WEIGHTS)
    values[11] = IDLE
    with pytest.raises(MeasureError):
        charge_packets_check.packets(values)
