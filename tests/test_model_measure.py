import math

import numpy as np
import pytest

from miyodac_measure.model import (CELLS, PULSE_STARTS, PULSE_TAUS, STEP_CELLS, cell_ramps, coupling_law,
                                   coupling_smoothing, format_header, glitch_law, ideal_static, last_crossing, lowpass,
                                   output_tau, pulse, pulse_area, pulse_output, pulse_pair, ramp, ramp_area,
                                   ramp_output, skew, skew_figures, switching_edge, tail_capacitances, wake_parameters)

NS = 1e-9
PS = 1e-12


def ramp_record(step=60e-6, delay=400 * PS, width=100 * PS, edge=5 * NS):
    t = np.arange(0, 20 * NS, 1 * PS)
    return t, step * np.clip((t - edge - delay) / width + 0.5, 0, 1), edge


def test_switching_edge_finds_the_ramp():
    t, y, edge = ramp_record()
    initial, final, delay, width = switching_edge(t, y, edge)
    assert initial == pytest.approx(0, abs=1e-12)
    assert final == pytest.approx(60e-6, rel=1e-9)
    assert delay == pytest.approx(400 * PS, abs=1 * PS)
    assert width == pytest.approx(100 * PS, abs=2 * PS)


def test_switching_edge_of_a_falling_step_keeps_its_sign():
    t, y, edge = ramp_record(step=-20e-6, delay=300 * PS)
    initial, final, delay, _ = switching_edge(t, y + 20e-6, edge)
    assert (initial, final) == (pytest.approx(20e-6), pytest.approx(0, abs=1e-12))
    assert delay == pytest.approx(300 * PS, abs=1 * PS)


def test_switching_edge_without_a_step_fails():
    t = np.arange(0, 20 * NS, 1 * PS)
    with pytest.raises(ValueError):
        switching_edge(t, np.full(t.size, 1e-5), 5 * NS)


def test_last_crossing_takes_the_last_one():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([0.0, 1.0, 0.0, 1.0, 1.0])
    assert last_crossing(t, y, 0.5, 0.0, 4.0) == pytest.approx(2.5)
    with pytest.raises(ValueError):
        last_crossing(t, y, 2.0, 0.0, 4.0)


def test_terms_through_the_pole_match_an_euler_integration():
    step, tau = 0.05 * PS, 250 * PS
    x = np.arange(0, 4 * NS, step)
    for drawn, closed in ((ramp(x, 400 * PS, 100 * PS), ramp_output(x, 400 * PS, 100 * PS, tau)),
                          (pulse(x, 300 * PS, 60 * PS), pulse_output(x, 300 * PS, 60 * PS, tau)),
                          (pulse(x, 300 * PS, tau), pulse_output(x, 300 * PS, tau, tau))):
        output = np.zeros_like(x)
        for n in range(1, x.size):
            output[n] = output[n - 1] + step / tau * (drawn[n - 1] - output[n - 1])
        assert np.max(np.abs(output - closed)) < 2e-3 * np.max(np.abs(closed))


def test_areas_of_the_terms():
    x = np.array([0.0, 350 * PS, 400 * PS, 450 * PS, 2 * NS])
    assert ramp_area(x, 400 * PS, 100 * PS) == pytest.approx([0, 0, 12.5 * PS, 50 * PS, 1.6 * NS])
    assert pulse_area(np.array([0.0, 300 * PS, 300 * PS + 60 * PS * math.log(2)]), 300 * PS, 60 * PS) \
        == pytest.approx([0, 0, 0.5])


def test_lowpass_is_exact_for_a_ramp():
    # a ramp x = t through a pole gives t - tau (1 - exp(-t / tau))
    step, tau = 5 * PS, 250 * PS
    t = np.arange(0, 3 * NS, step)
    assert lowpass(step, t, tau) == pytest.approx(t - tau * (1 - np.exp(-t / tau)), rel=1e-9, abs=1e-21)


def test_pulse_pair_recovers_a_known_pair():
    tau = 250 * PS
    grid = np.arange(0, 4 * NS, 5 * PS)
    first, second = (-13e-15, PULSE_STARTS[15], PULSE_TAUS[5]), (9e-15, PULSE_STARTS[31], PULSE_TAUS[8])
    target = sum(q * pulse_output(grid, s, T, tau) for q, s, T in (first, second))
    found = pulse_pair(grid, target, -4e-15, tau)
    assert found[0] == pytest.approx(first, rel=1e-6)
    assert found[1] == pytest.approx(second, rel=1e-6)


def glitch_record(feed, recovery, step=62.8e-6, delay=380 * PS, width=60 * PS, edge=5 * NS):
    t, y, _ = ramp_record(step, delay, width, edge)
    for charge, start, tau in (feed, recovery):
        y = y + charge * pulse(t - edge, start, tau)
    return t, y, edge


def test_glitch_law_recovers_feedthrough_and_recovery():
    feed, recovery = (-12e-15, PULSE_STARTS[15], PULSE_TAUS[4]), (6e-15, PULSE_STARTS[30], PULSE_TAUS[7])
    t, y, edge = glitch_record(feed, recovery)
    ramp_params = (0.0, 62.8e-6, 380 * PS, 60 * PS)
    found_feed, found_recovery, charge = glitch_law(t, y, edge, ramp_params, 250 * PS)
    assert charge == pytest.approx(-6e-15, rel=1e-3)
    assert found_feed[1:] == pytest.approx(feed[1:])
    assert found_recovery[1:] == pytest.approx(recovery[1:])
    assert found_feed[0] == pytest.approx(feed[0], rel=0.02)
    assert found_recovery[0] == pytest.approx(recovery[0], rel=0.02)


def test_glitch_law_refuses_charge_after_its_span():
    late = (3e-15, 4.5 * NS, 100 * PS)
    t, y, edge = glitch_record(late, (0.0, 0.0, PULSE_TAUS[0]))
    with pytest.raises(ValueError):
        glitch_law(t, y, edge, (0.0, 62.8e-6, 380 * PS, 60 * PS), 250 * PS)


def coupled_records(smoothing, scale=1.0):
    """Two tails with known swings, and the idle current of 30 fF and 10 fF of coupling to them."""
    step, tau = 5 * PS, 250 * PS
    grid = np.arange(0, 7 * NS, step)
    tails = {16: 0.045 * (pulse_area(grid, 250 * PS, 80 * PS) - pulse_area(grid, 420 * PS, 300 * PS)),
             8: 0.03 * (pulse_area(grid, 300 * PS, 60 * PS) - pulse_area(grid, 500 * PS, 250 * PS))}
    capacitance = {("p", 16): 30e-15, ("p", 8): 0.0, ("n", 16): 10e-15, ("n", 8): 30e-15}
    idle = {}
    for side in ("p", "n"):
        current = np.zeros_like(grid)
        for weight, tail in tails.items():
            slope = np.gradient(tail, step)
            current -= capacitance[(side, weight)] * (lowpass(step, slope, smoothing) if smoothing else slope)
        idle[side] = scale * current
    return [(grid, tails, idle)], capacitance, tau


def test_coupling_smoothing_finds_the_tails_time_constant():
    records, capacitance, tau = coupled_records(50 * PS)
    smoothing, left = coupling_smoothing(records, capacitance, tau)
    assert smoothing == pytest.approx(50 * PS)
    assert left < 1e-6


def test_coupling_smoothing_of_idle_cells_without_current_fails():
    records, capacitance, tau = coupled_records(50 * PS, scale=0.0)
    with pytest.raises(ValueError):
        coupling_smoothing(records, capacitance, tau)


def test_coupling_law_recovers_a_doublet():
    # A tail that swings by -volts (area of the first pulse - area of the second) couples
    # volts (first - second) into each farad of its neighbours
    step, tau = 5 * PS, 250 * PS
    grid = np.arange(0, 7 * NS, step)
    first, second = (PULSE_STARTS[12], PULSE_TAUS[5]), (PULSE_STARTS[22], PULSE_TAUS[8])
    tail = -0.08 * (pulse_area(grid, *first) - pulse_area(grid, *second))
    volts, found_first, found_second = coupling_law(grid, tail, 0.0, tau)
    assert volts == pytest.approx(0.08, rel=0.02)
    assert found_first == pytest.approx(first)
    assert found_second == pytest.approx(second)


def switching_table(delays, width=60 * PS):
    """Clock edges at 5, 15 and 25 ns, and each step cell turning with its own delay on both sides."""
    t = np.arange(0, 35 * NS, 2 * PS)
    clock = 1.2 * np.clip(((t - 5 * NS) % (10 * NS)) / (100 * PS), 0, 1) * (((t - 5 * NS) % (10 * NS)) < 5 * NS)
    clock[t < 5 * NS] = 0
    table = {"time": t, "v(clk)": clock}
    for weight, name in STEP_CELLS.items():
        edge_delay = 50 * PS + delays[weight]
        on = np.clip((t - 15 * NS - edge_delay) / width + 0.5, 0, 1) - np.clip((t - 25 * NS - edge_delay) / width + 0.5, 0, 1)
        share = on if weight == 16 else 1 - on
        table[f"i(vp_{name})"] = weight * 3.9e-6 * share
        table[f"i(vn_{name})"] = weight * 3.9e-6 * (1 - share)
    return table


@pytest.mark.parametrize("eight, one", [(10 * PS, -25 * PS), (-25 * PS, 10 * PS)])
def test_skew_takes_the_larger_delay_difference_in_either_order(eight, one):
    delays = {16: 400 * PS, 8: 400 * PS + eight, 4: 400 * PS, 2: 400 * PS, 1: 400 * PS + one}
    ramps, edges = cell_ramps(switching_table(delays))
    assert edges == pytest.approx([15 * NS + 50 * PS, 25 * NS + 50 * PS], abs=1 * PS)
    figures = dict(skew_figures(ramps))
    assert figures["delay_16_ps"] == pytest.approx(400, abs=1)
    assert figures["skew_8_ps"] == pytest.approx(eight / PS, abs=1)
    assert figures["skew_1_ps"] == pytest.approx(one / PS, abs=1)
    assert figures["skew_ps"] == pytest.approx(25, abs=1)


def test_skew_without_its_table_fails(tmp_path):
    with pytest.raises(ValueError):
        skew(tmp_path)
    (tmp_path / "skew.dat").write_text(" time v(clk) i(vp_t7)\n 0 0 0\n 1e-9 1 0\n")
    with pytest.raises(ValueError):
        skew(tmp_path)


NETLIST = """* cells
.subckt miyodac_array vbn vcas tm0 tm1 tb3 vss
Cw0 tm0 tm1 4.29e-14
Cw1 tm1 tm0 1e-15
Cw2 tb3 tm1 2.1E-14
Cw3 tm0 vss 9e-15
Cw4 sm0_0 tm0 1e-16
C5 tm1 tb3 0.5f
.ends
.subckt other a b
C1 tm0 tm1 1p
.ends
"""


def test_tail_capacitances_are_read_from_the_array_alone():
    matrix = tail_capacitances(NETLIST)
    assert matrix.shape == (CELLS, CELLS)
    assert matrix[0, 1] == matrix[1, 0] == pytest.approx(43.9e-15)
    assert matrix[18, 1] == matrix[1, 18] == pytest.approx(21.5e-15)
    assert np.count_nonzero(matrix) == 4


@pytest.mark.parametrize("text", [NETLIST.replace("miyodac_array", "miyodac_other"),
                                  NETLIST.replace("4.29e-14", "4.29x-14"), NETLIST.replace("1e-15", "-1e-15")])
def test_tail_capacitances_of_a_garbled_netlist_fail(text):
    with pytest.raises(ValueError):
        tail_capacitances(text)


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


def test_header_needs_nineteen_finite_cells_and_a_whole_wake():
    static = ideal_static()
    text = format_header("test", static)
    assert "localparam bit DYNAMIC = 1'b0;" in text
    assert text.count("6.274509804e-05") == 30 and "3.921568627e-06" in text
    with pytest.raises(ValueError):
        format_header("test", dict(static, cells=static["cells"][:18]))
    with pytest.raises(ValueError):
        format_header("test", dict(static, term_ohm=float("nan")))
    dynamic = {"output_tau_s": 250 * PS, "wake_s": 100 * NS, "wake_tau_s": None}
    with pytest.raises(ValueError):
        format_header("test", static, dynamic)
