import math

import numpy as np
import pytest

from miyodac_measure.signals import (clip_record, decay_time_constant, endpoint_code_errors,
                                     endpoint_dnl_inl, falling_edges, peak_deviation, rail_margin,
                                     settling_time, sfdr_dbc, window_mean)

NS = 1e-9


def uneven_grid(stop, count=4000, seed=1):
    # Random steps, so a plain sample mean or a uniform-step assumption shows up
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, count)
    t = np.concatenate(([0.0], np.cumsum(steps) / steps.sum() * stop))
    t[-1] = stop
    return t


def exponential_step(t, t_edge, tau, start, end):
    rise = 1 - np.exp(-np.clip(t - t_edge, 0, None) / tau)
    return start + (end - start) * rise


# window_mean

def test_mean_of_ramp_is_midpoint_value_on_uneven_grid():
    t = uneven_grid(100 * NS)
    y = 3.0 + 2e7 * t
    assert window_mean(t, y, 21.3 * NS, 77.9 * NS) == pytest.approx(3.0 + 2e7 * 49.6 * NS, rel=1e-12)


def test_mean_weights_by_time_not_by_sample():
    t = np.concatenate((np.linspace(0, 1, 11), [10.0]))
    y = np.concatenate((np.zeros(11), [9.0]))
    assert window_mean(t, y, 0.0, 10.0) == pytest.approx(40.5 / 10)


def test_mean_interpolates_window_ends():
    t = np.arange(4.0)
    y = t ** 2
    assert window_mean(t, y, 0.5, 2.5) == pytest.approx(5.5 / 2)


@pytest.mark.parametrize("t0, t1", [(2.0, 1.0), (1.0, 1.0), (-0.1, 2.0), (1.0, 3.1), (math.nan, 2.0)])
def test_mean_refuses_bad_window(t0, t1):
    t = np.arange(4.0)
    with pytest.raises(ValueError):
        window_mean(t, t, t0, t1)


def test_mean_refuses_nan_and_unordered_time():
    with pytest.raises(ValueError):
        window_mean([0, 1, 2], [0, math.nan, 1], 0, 2)
    with pytest.raises(ValueError):
        window_mean([0, 2, 1], [0, 1, 2], 0, 1)
    with pytest.raises(ValueError):
        window_mean([0, 1, 1, 2], [0, 1, 1, 2], 0, 2)


def test_clip_record_keeps_inner_samples_and_interpolates_ends():
    times, values = clip_record([0, 1, 2, 3], [0, 10, 20, 30], 0.5, 2.0)
    assert list(times) == [0.5, 1.0, 2.0]
    assert list(values) == [5.0, 10.0, 20.0]


def test_peak_deviation_sees_both_signs():
    t = np.arange(5.0)
    y = np.array([0.0, 1.0, -3.0, 2.0, 0.0])
    assert peak_deviation(t, y, 0, 4, 0.0) == 3.0
    assert peak_deviation(t, -y, 0, 4, 0.0) == 3.0
    assert peak_deviation(t, y, 2.5, 4, 0.0) == pytest.approx(2.0)


# settling_time

@pytest.mark.parametrize("step", [100.0, -100.0])
def test_exponential_settles_after_tau_ln_step_over_band(step):
    tau, edge = 0.5 * NS, 3 * NS
    t = uneven_grid(20 * NS)
    y = exponential_step(t, edge, tau, 7.0, 7.0 + step)
    expected = tau * math.log(abs(step) / 0.5)
    assert settling_time(t, y, edge, 7.0 + step, 0.5, 20 * NS) == pytest.approx(expected, abs=2e-12)


def test_settling_is_counted_from_t_start():
    tau = 1 * NS
    t = uneven_grid(40 * NS)
    y = exponential_step(t, 10 * NS, tau, 0.0, 20.0)
    early = settling_time(t, y, 5 * NS, 20.0, 0.5, 40 * NS)
    late = settling_time(t, y, 10 * NS, 20.0, 0.5, 40 * NS)
    assert late == pytest.approx(tau * math.log(40), abs=5e-12)
    assert early - late == pytest.approx(5 * NS, abs=1e-15)


@pytest.mark.parametrize("last, crossing", [(10.6, 13 + 0.1 / 0.6), (9.4, 13 + 0.1 / 0.6), (10.9, 13 + 0.4 / 0.9)])
def test_last_exit_of_ringing_step_is_interpolated(last, crossing):
    t = np.array([0, 10, 11, 12, 13, 14, 20]) * NS
    y = np.array([0, 0, 12, 9, last, 10, 10])
    assert settling_time(t, y, 10 * NS, 10.0, 0.5, 20 * NS) == pytest.approx((crossing - 10) * NS, rel=1e-9)


def test_exit_through_lower_edge_uses_lower_edge():
    # Leaves at -0.8 and returns to +0.4: the crossing is at -0.5, 0.3/1.2 of the way
    t = np.array([0, 1, 2, 5]) * NS
    y = np.array([0.0, -0.8, 0.4, 0.0])
    assert settling_time(t, y, 0, 0.0, 0.5, 5 * NS) == pytest.approx(1.25 * NS, rel=1e-9)


def test_signal_inside_band_throughout_settles_at_zero():
    t = np.linspace(0, 10, 11)
    assert settling_time(t, 0.3 * np.sin(t), 2.0, 0.0, 0.5, 10.0) == 0.0


def test_signal_outside_band_at_stop_never_settles():
    t = np.linspace(0, 10, 101)
    y = np.where(t > 9.95, 1.0, 0.0)
    with pytest.raises(ValueError):
        settling_time(t, y, 1.0, 0.0, 0.5, 10.0)
    with pytest.raises(ValueError):
        settling_time(t, np.sin(t), 1.0, 0.0, 0.5, 10.0)


def test_settling_refuses_empty_band_and_window_outside_record():
    t = np.linspace(0, 10, 11)
    with pytest.raises(ValueError):
        settling_time(t, t * 0, 1.0, 0.0, 0.0, 10.0)
    with pytest.raises(ValueError):
        settling_time(t, t * 0, 1.0, 0.0, 0.5, 11.0)
    with pytest.raises(ValueError):
        settling_time(t, t * 0, 5.0, 0.0, 0.5, 4.0)


# endpoint_dnl_inl

def dac_levels(errors, lsb=2e-3 / 255, offset=-1e-3):
    """Differential output of each code with the given level errors in LSB."""
    codes = np.arange(256)
    return offset + lsb * (codes + np.asarray(errors, dtype=float))


def test_planted_dnl_and_inl_with_largest_step_first():
    errors = np.zeros(256)
    errors[100:150] = 0.3
    errors[150:200] = 0.1
    dnl, inl, lsb = endpoint_dnl_inl(dac_levels(errors))
    assert lsb == pytest.approx(2e-3 / 255, rel=1e-12)
    assert dnl[100] == pytest.approx(0.3, abs=1e-9)
    assert dnl[150] == pytest.approx(-0.2, abs=1e-9)
    assert dnl[200] == pytest.approx(-0.1, abs=1e-9)
    assert np.max(np.abs(dnl[1:])) == pytest.approx(0.3, abs=1e-9)
    assert np.max(np.abs(inl)) == pytest.approx(0.3, abs=1e-9)
    assert inl[99] == pytest.approx(0.0, abs=1e-9)
    assert inl[175] == pytest.approx(0.1, abs=1e-9)


def test_planted_dnl_and_inl_with_largest_step_last():
    errors = np.zeros(256)
    errors[50:100] = 0.1
    errors[100:200] = 0.3
    errors[200:230] = -0.4
    dnl, inl, _ = endpoint_dnl_inl(dac_levels(errors))
    assert np.max(np.abs(dnl[1:])) == pytest.approx(0.7, abs=1e-9)
    assert dnl[200] == pytest.approx(-0.7, abs=1e-9)
    assert np.max(np.abs(inl)) == pytest.approx(0.4, abs=1e-9)
    assert inl[210] == pytest.approx(-0.4, abs=1e-9)


def test_midscale_carry_keeps_its_sign():
    errors = np.zeros(256)
    errors[128:192] = -0.25
    dnl, inl, _ = endpoint_dnl_inl(dac_levels(errors))
    assert dnl[128] == pytest.approx(-0.25, abs=1e-9)
    assert inl[128] == pytest.approx(-0.25, abs=1e-9)
    assert dnl[192] == pytest.approx(0.25, abs=1e-9)
    assert dnl[0] == 0.0


def test_endpoint_fit_ignores_gain_and_offset():
    errors = np.zeros(256)
    errors[128] = 0.2
    dnl, inl, lsb = endpoint_dnl_inl(dac_levels(errors, lsb=1.5 * 2e-3 / 255, offset=0.3e-3))
    assert lsb == pytest.approx(1.5 * 2e-3 / 255, rel=1e-12)
    assert inl[128] == pytest.approx(0.2, abs=1e-9)
    assert dnl[129] == pytest.approx(-0.2, abs=1e-9)


def test_dnl_inl_refuses_flat_reversed_or_nan_levels():
    with pytest.raises(ValueError):
        endpoint_dnl_inl(np.zeros(256))
    with pytest.raises(ValueError):
        endpoint_dnl_inl(dac_levels(np.zeros(256))[::-1])
    levels = dac_levels(np.zeros(256))
    levels[7] = math.nan
    with pytest.raises(ValueError):
        endpoint_dnl_inl(levels)


# endpoint_code_errors

LSB = 2e-3 / 255


def test_code_errors_with_worst_first_and_last():
    codes = np.array([0, 1, 64, 127, 128, 255])
    first = -1e-3 + LSB * (codes + np.array([0, 0.4, -0.1, 0.2, 0.1, 0]))
    errors, lsb = endpoint_code_errors(codes, first)
    assert lsb == pytest.approx(LSB, rel=1e-12)
    assert np.argmax(np.abs(errors)) == 1
    assert errors[1] == pytest.approx(0.4, abs=1e-9)

    last = -1e-3 + LSB * (codes + np.array([0, 0.1, -0.1, 0.2, -0.45, 0]))
    errors, _ = endpoint_code_errors(codes, last)
    assert np.argmax(np.abs(errors)) == 4
    assert errors[4] == pytest.approx(-0.45, abs=1e-9)


def test_code_errors_line_runs_through_mean_of_repeated_endpoints():
    codes = np.array([0, 0, 128, 255, 255])
    values = LSB * (codes + np.array([-0.2, 0.2, 0.0, 0.3, -0.3]))
    errors, lsb = endpoint_code_errors(codes, values)
    assert lsb == pytest.approx(LSB, rel=1e-12)
    assert errors == pytest.approx([-0.2, 0.2, 0.0, 0.3, -0.3], abs=1e-9)


def test_code_errors_need_both_endpoints_and_a_rising_line():
    with pytest.raises(ValueError):
        endpoint_code_errors(np.array([0, 128]), np.array([0.0, 1.0]))
    with pytest.raises(ValueError):
        endpoint_code_errors(np.array([128, 255]), np.array([0.0, 1.0]))
    with pytest.raises(ValueError):
        endpoint_code_errors(np.array([0, 255]), np.array([1.0, 0.0]))


# sfdr_dbc

def tone(count, cycles, amplitude=1.0, phase=0.3):
    n = np.arange(count)
    return amplitude * np.sin(2 * np.pi * cycles * n / count + phase)


def test_sfdr_of_sine_with_third_harmonic_at_minus_60_db():
    samples = 5.0 + tone(64, 5) + tone(64, 15, 1e-3, 1.1)
    assert sfdr_dbc(samples) == pytest.approx(60.0, abs=1e-6)


def test_sfdr_takes_the_largest_of_several_spurs():
    samples = tone(128, 3) + tone(128, 6, 10 ** (-55 / 20)) + tone(128, 9, 10 ** (-42 / 20))
    assert sfdr_dbc(samples) == pytest.approx(42.0, abs=1e-6)


def test_sfdr_counts_nyquist_bin_once():
    n = np.arange(64)
    samples = tone(64, 5, phase=0.0) + 0.01 * (-1.0) ** n
    assert sfdr_dbc(samples) == pytest.approx(40.0, abs=1e-6)


def test_sfdr_refuses_short_or_nan_record():
    with pytest.raises(ValueError):
        sfdr_dbc(tone(15, 2))
    samples = tone(32, 3)
    samples[4] = math.nan
    with pytest.raises(ValueError):
        sfdr_dbc(samples)
    with pytest.raises(ValueError):
        sfdr_dbc(np.ones(32))


# rail_margin

def test_rail_margin_measures_from_nearer_rail():
    margin = rail_margin(np.array([0.0, 0.02, -0.01, 1.17, 1.25, 0.6]), 1.2)
    assert margin == pytest.approx([0.0, 0.02, 0.01, 0.03, 0.05, 0.6])


# falling_edges

def clock(t, high=1.2):
    """100 MHz, rising at 10k ns and falling at 10k + 5 ns, 100 ps edges."""
    phase = np.mod(t / NS, 10.0)
    return high * np.clip(np.minimum(phase / 0.1, (5.1 - phase) / 0.1), 0, 1)


def test_falling_edges_after_start_only():
    t = uneven_grid(60 * NS, 20000)
    edges = falling_edges(t, clock(t), 0.6, 17 * NS)
    assert edges / NS == pytest.approx([25.05, 35.05, 45.05, 55.05], abs=2e-3)


def test_falling_edges_ignore_rising_edges():
    t = uneven_grid(60 * NS, 20000)
    edges = falling_edges(t, 1.2 - clock(t), 0.6, 0.0)
    assert edges / NS == pytest.approx([0.05, 10.05, 20.05, 30.05, 40.05, 50.05], abs=2e-3)


# decay_time_constant

@pytest.mark.parametrize("sign", [1, -1])
def test_decay_of_exponential_approach_from_either_side(sign):
    t = uneven_grid(400 * NS)
    y = 0.55 - sign * 0.5 * np.exp(-np.clip(t - 20 * NS, 0, None) / (17 * NS))
    tau = decay_time_constant(t, y, 20 * NS, 400 * NS, 0.55, 0.0165, 0.00165)
    assert tau == pytest.approx(17 * NS, rel=1e-3)


def test_decay_of_square_law_diode_charged_at_constant_current():
    # v = vt + vov tanh(t / t0), so the error falls as 2 vov exp(-2 t / t0) in its tail
    t = uneven_grid(400 * NS)
    y = 0.3 + 0.25 * np.tanh(np.clip(t - 20 * NS, 0, None) / (34 * NS))
    tau = decay_time_constant(t, y, 20 * NS, 400 * NS, 0.55, 0.0165, 0.00165)
    assert 2 * tau == pytest.approx(34 * NS, rel=0.02)


def test_decay_fits_the_last_tail_only():
    # An early dip below the fit range and back must not start the tail
    t = uneven_grid(400 * NS)
    x = np.clip(t - 20 * NS, 0, None)
    y = 0.55 - 0.5 * np.exp(-x / (10 * NS)) * (x < 30 * NS) - 0.4 * np.exp(-(x - 30 * NS) / (25 * NS)) * (x >= 30 * NS)
    tau = decay_time_constant(t, y, 20 * NS, 400 * NS, 0.55, 0.0165, 0.00165)
    assert tau == pytest.approx(25 * NS, rel=1e-3)


@pytest.mark.parametrize("shape, words", [
    (lambda x: 0.55 - 0.01 * np.exp(-x / (17 * NS)), "never exceeds"),
    (lambda x: 0.55 - 0.5 * np.exp(-x / (170 * NS)), "never falls below"),
    (lambda x: 0.55 - 0.5 * np.clip(1 - x / (60 * NS), 0, None), "not exponential"),
    (lambda x: 0.55 - 0.5 * np.exp(-x / (17 * NS)) * np.cos(x / (8 * NS)), "not exponential"),
])
def test_decay_refuses_a_record_without_clean_tail(shape, words):
    t = uneven_grid(400 * NS)
    y = shape(np.clip(t - 20 * NS, 0, None))
    with pytest.raises(ValueError, match=words):
        decay_time_constant(t, y, 20 * NS, 400 * NS, 0.55, 0.0165, 0.00165)


def test_decay_refuses_a_tail_that_jumps_across_final():
    t = np.array([0, 20, 30, 35, 40, 50, 60, 70, 80, 400]) * NS
    y = 0.55 + np.array([-0.5, -0.5, -0.02, -0.012, -0.008, 0.006, 0.004, 0.002, 0.001, 0.0])
    with pytest.raises(ValueError, match="sign"):
        decay_time_constant(t, y, 20 * NS, 400 * NS, 0.55, 0.0165, 0.00165)


def test_decay_refuses_a_tail_of_few_samples():
    t = np.array([0, 20, 30, 40, 400]) * NS
    y = np.array([0.0, 0.0, 0.54, 0.5499, 0.55])
    with pytest.raises(ValueError, match="samples"):
        decay_time_constant(t, y, 20 * NS, 400 * NS, 0.55, 0.0165, 0.00165)
