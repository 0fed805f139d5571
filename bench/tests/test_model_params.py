# =============================================================================
# test_model_params.py : model parameter fits on known answers
# =============================================================================

import math

import pytest

import model_params
from model_params import (FILTER_FREQ, STEPS, card, ladder, large_signal_range,
                          need, odd_parts, ripple_poles, servo, supply)


def tanh_sweep(gm, linear_range, sign=1):
    """Currents of i = gm vl tanh(v / vl) at the sweep's five inputs."""
    low, high = STEPS
    return [sign * gm * linear_range * math.tanh(volts / linear_range)
            for volts in (-high, -low, 0.0, low, high)]


# ---------------------------------------------------------------- large signal
@pytest.mark.parametrize("linear_range", [0.05, 0.1, 0.127])
def test_range_of_a_known_tanh(linear_range):
    low, high = odd_parts(tanh_sweep(10e-6, linear_range))
    found = large_signal_range(10e-6, low, high)
    assert found == pytest.approx(linear_range, rel=0.03)


def test_range_tells_a_factor_of_two():
    narrow = large_signal_range(10e-6, *odd_parts(tanh_sweep(10e-6, 0.05)))
    wide = large_signal_range(10e-6, *odd_parts(tanh_sweep(10e-6, 0.1)))
    assert wide / narrow == pytest.approx(2, rel=0.05)


def test_linear_stage_has_a_wide_range():
    low, high = STEPS
    sweep = [10e-6 * volts for volts in (-high, -low, 0.0, low, high)]
    assert large_signal_range(10e-6, *odd_parts(sweep)) == 1.0


# ---------------------------------------------------------------- sweep order
def test_falling_sweep_with_its_sign():
    rising = odd_parts(tanh_sweep(10e-6, 0.1))
    falling = odd_parts(tanh_sweep(10e-6, 0.1, sign=-1), sign=-1)
    assert falling == pytest.approx(rising)
    assert min(falling) > 0


def test_sweep_against_its_sign_is_refused():
    with pytest.raises(ValueError):
        odd_parts(tanh_sweep(10e-6, 0.1, sign=-1), sign=1)
    with pytest.raises(ValueError):
        odd_parts(list(reversed(tanh_sweep(10e-6, 0.1))))


@pytest.mark.parametrize("sweep", [[0.0] * 5, [1e-7, 2e-7, 3e-7, 4e-7],
                                   [1e-7, 2e-7, 2e-7, 4e-7, 5e-7]])
def test_garbled_sweep_is_refused(sweep):
    with pytest.raises(ValueError):
        odd_parts(sweep)


# ---------------------------------------------------------------- ripple poles
def gain_and_lag(first, second, frequency):
    gain = 1.0
    lag = 0.0
    for pole in (first, second):
        gain /= math.hypot(1, frequency / pole)
        lag += math.atan(frequency / pole)
    return gain, lag


@pytest.mark.parametrize("poles", [(60e3, 300e3), (300e3, 60e3), (150e3, 150e3)])
def test_poles_of_a_known_filter(poles):
    gain, lag = gain_and_lag(*poles, 200e3)
    found = ripple_poles(gain, lag, 200e3)
    assert sorted(found) == pytest.approx(sorted(poles), rel=1e-6)


def test_gain_above_two_equal_poles_takes_them():
    gain, lag = gain_and_lag(150e3, 150e3, 200e3)
    first, second = ripple_poles(gain * 1.01, lag, 200e3)
    assert first == pytest.approx(second)
    assert first == pytest.approx(150e3, rel=1e-6)


@pytest.mark.parametrize("gain, lag", [(0.0, 1.0), (1.2, 1.0), (0.3, -0.2),
                                       (0.3, 3.3)])
def test_no_low_pass_is_refused(gain, lag):
    with pytest.raises(ValueError):
        ripple_poles(gain, lag, 200e3)


# ---------------------------------------------------------------- DC servo
def servo_transfer(gain, pole, ripple, frequency):
    """Current into w over the sense current of the model's servo."""
    transfer = gain / (2j * math.pi * frequency) / (1 + 1j * frequency / pole)
    for ripple_pole in ripple:
        transfer /= 1 + 1j * frequency / ripple_pole
    return transfer


@pytest.mark.parametrize("gain, pole", [(22e3, 1.8e6), (15e3, 470e3), (-22e3, 1.8e6),
                                        (40e3, 50e3)])
def test_servo_of_a_known_loop(gain, pole):
    ripple = (64e3, 336e3)
    found = servo(servo_transfer(gain, pole, ripple, 100e3), ripple, 100e3)
    assert found == pytest.approx((gain, pole), rel=1e-6)


def test_servo_ahead_of_its_poles_is_refused():
    ripple = (64e3, 336e3)
    transfer = servo_transfer(22e3, 1.8e6, ripple, 100e3) * complex(math.cos(0.2),
                                                                    math.sin(0.2))
    with pytest.raises(ValueError):
        servo(transfer, ripple, 100e3)


# ---------------------------------------------------------------- VQ's filter
def ladder_response(resistance, capacitance, frequency, gain=1.0):
    """Transfer to the last of three equal RC sections, through a buffer of
    real gain, and the admittance into the first, by chain matrices."""
    s = 2j * math.pi * frequency
    a, b, c, d = 1, 0, 0, 1
    for _ in range(3):
        a, b, c, d = (a * (1 + s * resistance * capacitance) + b * s * capacitance,
                      a * resistance + b,
                      c * (1 + s * resistance * capacitance) + d * s * capacitance,
                      c * resistance + d)
    return gain / a, c / a


@pytest.mark.parametrize("resistance, capacitance", [(1e6, 20e-12), (906e3, 18e-12),
                                                     (400e3, 10e-12), (2e6, 40e-12)])
def test_sections_of_a_known_ladder(resistance, capacitance):
    found = ladder(*ladder_response(resistance, capacitance, FILTER_FREQ), FILTER_FREQ)
    assert found == pytest.approx((resistance, capacitance), rel=1e-6)


def test_buffer_gain_barely_moves_the_sections():
    transfer, admittance = ladder_response(1e6, 20e-12, FILTER_FREQ, gain=0.999)
    found = ladder(transfer, admittance, FILTER_FREQ)
    assert found == pytest.approx((1e6, 20e-12), rel=3e-3)


@pytest.mark.parametrize("transfer, admittance", [(1.0 + 0.1j, 2e-7j), (1.0, 2e-7j),
                                                  (0.7 - 0.5j, -2e-7j)])
def test_no_ladder_is_refused(transfer, admittance):
    with pytest.raises(ValueError):
        ladder(transfer, admittance, FILTER_FREQ)


# ---------------------------------------------------------------- parsing
def test_missing_figure_stops_the_bench():
    with pytest.raises(SystemExit):
        need({"c1": 1.0}, ["c1", "c2"], "blocks")


def test_supply_from_the_header():
    assert supply("* slow\n.param vdd=1.62\n.param vddd=1.62\n") == 1.62
    with pytest.raises(SystemExit):
        supply("* no supply here\n.param vddd=1.8\n")


def test_card_holds_the_code():
    params = {"c1": 20e-12, "codes": {0: {"gmb": 5e-6}, 43: {"gmb": 11e-6}}}
    text = card(params, 43, "core43")
    assert text.startswith(".model core43 quadsrc_core\n")
    assert "gmb      = 1.1e-05" in text
    assert "5e-06" not in text
    assert model_params.DEFAULT_CODE == 43


# ---------------------------------------------------------------- window
def window_tails(low, high, hyst, ref=21.7e-9, zero=0.6e-6):
    """A1 tails at a window's known edges, in window units, with amp_ok held
    low (0) and high (1)."""
    unit = model_params.KWIN * ref
    return {"zero0": zero, "zero1": zero,
            "low0": zero - low * unit, "high0": zero - high * unit,
            "low1": zero - (low - hyst) * unit, "high1": zero - (high + hyst) * unit}, ref


def test_window_of_known_edges():
    tails, ref = window_tails(0.9, 1.1, 0.05)
    found = model_params.window(tails, ref, 0.98)
    assert found["win_low"] == pytest.approx(0.9)
    assert found["win_high"] == pytest.approx(1.1)
    assert found["win_hyst"] == pytest.approx(0.05)


def test_window_tells_its_width():
    tails, ref = window_tails(0.95, 1.05, 0.05)
    found = model_params.window(tails, ref, 0.98)
    assert found["win_high"] - found["win_low"] == pytest.approx(0.1)


def test_window_with_swapped_states_or_edges_is_refused():
    tails, ref = window_tails(0.9, 1.1, 0.05)
    with pytest.raises(ValueError):
        model_params.window(dict(tails, low0=tails["low1"], low1=tails["low0"]), ref, 0.98)
    with pytest.raises(ValueError):
        model_params.window(dict(tails, low0=tails["high0"], high0=tails["low0"]), ref,
                            0.98)


def test_window_edge_missing_is_refused():
    tails, ref = window_tails(0.9, 1.1, 0.05)
    with pytest.raises(ValueError):
        model_params.window(dict(tails, high1=None), ref, 0.98)
    with pytest.raises(ValueError):
        model_params.window(dict(tails, zero0=None), ref, 0.98)


def test_window_read_on_a_dry_tail_is_refused():
    tails, ref = window_tails(0.9, 1.1, 0.05, zero=0.25e-6)
    with pytest.raises(ValueError):
        model_params.window(tails, ref, 0.98)


def test_window_off_the_loop_level_is_refused():
    tails, ref = window_tails(0.9, 1.1, 0.05)
    with pytest.raises(ValueError):
        model_params.window(tails, ref, 1.2)
