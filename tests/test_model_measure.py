import numpy as np
import pytest

from miyodac_measure.model import format_params, last_crossing, output_tau, switching_edge, wake_parameters

NS = 1e-9
PS = 1e-12


def edge_record(step=60e-6, delay=400 * PS, width=100 * PS, charge=-5e-15, centre=300 * PS):
    t = np.arange(0, 20 * NS, 1 * PS)
    edge = 5 * NS
    ramp = step * np.clip((t - edge - delay) / width + 0.5, 0, 1)
    # glitch triangle of base 100 ps
    glitch = charge / (50 * PS) * np.clip(1 - np.abs(t - edge - centre) / (50 * PS), 0, None)
    return t, ramp + glitch, edge


def test_switching_edge_finds_ramp_and_glitch_charge():
    t, y, edge = edge_record()
    initial, final, delay, width, charges = switching_edge(
        t, y, edge, (edge - 3 * NS, edge), (edge + 7 * NS, edge + 9.9 * NS), 50 * PS, 100)
    assert initial == pytest.approx(0, abs=1e-12)
    assert final == pytest.approx(60e-6, rel=1e-9)
    assert delay == pytest.approx(400 * PS, abs=1 * PS)
    assert width == pytest.approx(100 * PS, abs=2 * PS)
    assert charges.sum() == pytest.approx(-5e-15, rel=0.01)
    # the charge sits in the bins from 250 ps to 350 ps
    assert np.argmin(charges) in (5, 6) and abs(charges[:4]).max() < 1e-18


def test_switching_edge_of_a_falling_step_keeps_its_sign():
    t, y, edge = edge_record(step=-20e-6, charge=3e-15)
    y = y + 20e-6
    _, _, delay, _, charges = switching_edge(
        t, y, edge, (edge - 3 * NS, edge), (edge + 7 * NS, edge + 9.9 * NS), 50 * PS, 100)
    assert delay == pytest.approx(400 * PS, abs=1 * PS)
    assert charges.sum() == pytest.approx(3e-15, rel=0.01)


def test_switching_edge_without_a_step_fails():
    t = np.arange(0, 20 * NS, 1 * PS)
    with pytest.raises(ValueError):
        switching_edge(t, np.full(t.size, 1e-5), 5 * NS, (2 * NS, 5 * NS), (12 * NS, 14.9 * NS), 50 * PS, 100)


def test_switching_edge_refuses_charge_after_the_last_bin():
    t, y, edge = edge_record(centre=3 * NS)
    with pytest.raises(ValueError):
        switching_edge(t, y, edge, (edge - 3 * NS, edge), (edge + 7 * NS, edge + 9.9 * NS), 50 * PS, 20)


def test_last_crossing_takes_the_last_one():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([0.0, 1.0, 0.0, 1.0, 1.0])
    assert last_crossing(t, y, 0.5, 0.0, 4.0) == pytest.approx(2.5)
    with pytest.raises(ValueError):
        last_crossing(t, y, 2.0, 0.0, 4.0)


def test_output_tau_of_an_exponential():
    t = np.arange(0, 10 * NS, 2 * PS)
    y = 1e-3 + 40e-6 * np.where(t > 2 * NS, 1 - np.exp(-(t - 2 * NS) / (250 * PS)), 0)
    assert output_tau(t, y, 2 * NS, 9.99 * NS) == pytest.approx(250 * PS, rel=0.01)


def test_wake_of_a_delayed_exponential():
    t = np.arange(0, 300 * NS, 0.1 * NS)
    tau = 15 * NS
    y = 1e-3 * np.where(t > 20 * NS, 1 - np.exp(-(t - 20 * NS) / tau), 0)
    wake, fitted = wake_parameters(t, y, 10 * NS, (250 * NS, 299 * NS))
    assert fitted == pytest.approx(tau, rel=0.01)
    assert wake == pytest.approx(10 * NS + tau * np.log(255), rel=0.01)


def test_params_need_nineteen_finite_cells():
    static = {"vdda_v": 1.2, "term_ohm": 100, "cell_vout_v": 1.15, "unit_gout_s": 1e-9,
              "cells": [(1e-6, 1e-6)] * 19}
    text = format_params(static)
    assert "dynamic off" in text and text.count("\ncell ") == 19
    with pytest.raises(ValueError):
        format_params(dict(static, cells=[(1e-6, 1e-6)] * 18))
    with pytest.raises(ValueError):
        format_params(dict(static, term_ohm=float("nan")))
