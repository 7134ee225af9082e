import math

import numpy as np
import pytest

from miyodac_measure.spectrum import (CELLS, read_cells, read_record, sine_codes, spectrum_figures,
                                      static_parameters)

UNIT = 1e-3 / 255


def cells_text(on_p=None, drop=None, extra=""):
    weights = [16] * 15 + [1, 2, 4, 8]
    on_p = on_p or [w * UNIT for w in weights]
    lines = ["vdda 1.2", "vout_p 1.1", "vout_n 1.1", "vout_low 1.0"]
    for cell, current, weight in zip(CELLS, on_p, weights):
        lines += [f"on_p {cell} {current:.9e}", f"on_n {cell} {weight * UNIT:.9e}",
                  f"low_p {cell} {current - weight * 1e-9:.9e}"]
    lines = [line for line in lines if line != drop]
    return "\n".join(lines) + "\n" + extra


def test_cells_give_termination_and_output_conductance(tmp_path):
    path = tmp_path / "cells.dat"
    path.write_text(cells_text())
    levels, currents = read_cells(path)
    static = static_parameters(levels, currents)
    # 1 mA through 0.1 V is 100 ohm, and 1 nA a unit over 0.1 V is 10 nS
    assert static["term_ohm"] == pytest.approx(100.0, rel=1e-6)
    assert static["unit_gout_s"] == pytest.approx(1e-8, rel=1e-3)
    assert (static["vdda_v"], static["cell_vout_v"]) == (1.2, 1.1)
    assert len(static["cells"]) == 19
    assert static["cells"][18] == pytest.approx((8 * UNIT, 8 * UNIT), rel=1e-9)
    assert static["cells"][15] == pytest.approx((UNIT, UNIT), rel=1e-9)


@pytest.mark.parametrize("drop, extra", [("on_n b3 3.137254902e-05", ""), ("", "vdda 1.2\n"), ("", "on_p t99 1e-6\n"),
                                         ("", "vout_p one\n")])
def test_cells_file_must_be_whole_and_readable(tmp_path, drop, extra):
    path = tmp_path / "cells.dat"
    path.write_text(cells_text(drop=drop, extra=extra))
    with pytest.raises(ValueError):
        read_cells(path)


def test_missing_cells_file_fails(tmp_path):
    with pytest.raises(ValueError):
        read_cells(tmp_path / "cells.dat")


def test_dead_cell_fails(tmp_path):
    path = tmp_path / "cells.dat"
    currents = [16 * UNIT] * 15 + [UNIT, 2 * UNIT, 0.0, 8 * UNIT]
    path.write_text(cells_text(on_p=currents))
    with pytest.raises(ValueError):
        static_parameters(*read_cells(path))


def test_sine_codes_are_full_scale_and_coherent():
    codes = sine_codes(4096, 41)
    assert min(codes) == 0 and max(codes) == 255
    assert codes[0] == 128
    with pytest.raises(ValueError):
        sine_codes(4096, 64)


def test_record_must_match_the_codes_sent(tmp_path):
    path = tmp_path / "sine.out"
    path.write_text("3 2e-3 1e-3 1.9e-3 1.1e-3\n4 3e-3 0.5e-3 2.9e-3 0.4e-3\n")
    settled, mean = read_record(path, [3, 4])
    assert settled == pytest.approx([1e-3, 2.5e-3])
    assert mean == pytest.approx([0.8e-3, 2.5e-3])
    with pytest.raises(ValueError):
        read_record(path, [4, 3])
    with pytest.raises(ValueError):
        read_record(path, [3, 4, 5])
    path.write_text("3 2e-3 1e-3 1.9e-3\n4 3e-3 0.5e-3 2.9e-3 0.4e-3\n")
    with pytest.raises(ValueError):
        read_record(path, [3, 4])
    path.write_text("3 2e-3 1e-3 1.9e-3 nan\n4 3e-3 0.5e-3 2.9e-3 0.4e-3\n")
    with pytest.raises(ValueError):
        read_record(path, [3, 4])


def figures_of(sweep, transistor=None, mean=None):
    codes = sine_codes(4096, 41)
    settled = np.array(codes, dtype=float)
    transistor = np.arange(256.0) if transistor is None else transistor
    return dict(spectrum_figures(sweep, settled, settled if mean is None else mean, codes, transistor))


def test_ideal_sweep_has_no_error_and_the_ideal_record_passes():
    figures = figures_of(np.arange(256.0))
    assert figures["model_dnl_lsb"] == pytest.approx(0, abs=1e-12)
    assert figures["dnl_superposition_lsb"] == pytest.approx(0, abs=1e-12)
    assert figures["sfdr_dbc"] == pytest.approx(figures["sfdr_ideal_dbc"])
    assert figures["sfdr_static_dbc"] == pytest.approx(figures["sfdr_ideal_dbc"])
    assert figures["sfdr_ideal_dbc"] == pytest.approx(67.4, abs=0.05)
    assert figures["sfdr_pass"] == 1


@pytest.mark.parametrize("first, second", [(0.3, -0.6), (-0.6, 0.3)])
def test_worst_dnl_and_superposition_take_the_larger_error_in_either_order(first, second):
    # Steps into codes 100 and 200 move by first and second, and the end
    # points stay, so the endpoint LSB is unchanged
    sweep = np.arange(256.0)
    sweep[100:200] += first
    sweep[200:255] += first + second
    figures = figures_of(sweep)
    assert figures["model_dnl_lsb"] == pytest.approx(0.6, abs=1e-9)
    assert figures["dnl_superposition_lsb"] == pytest.approx(0.6, abs=1e-9)
    assert figures["model_inl_lsb"] == pytest.approx(max(abs(first), abs(first + second)), abs=1e-9)
    assert figures["inl_superposition_lsb"] == pytest.approx(max(abs(first), abs(first + second)), abs=1e-9)
    assert figures["transistor_dnl_lsb"] == pytest.approx(0, abs=1e-12)


def test_a_harmonic_in_the_means_fails_the_55_dbc_mark_and_leaves_the_static_figure():
    codes = sine_codes(4096, 41)
    n = np.arange(4096)
    mean = np.array(codes, dtype=float) + 0.3 * np.sin(2 * math.pi * 3 * 41 * n / 4096)
    figures = figures_of(np.arange(256.0), mean=mean)
    # a third harmonic 0.3 LSB against 127.5 LSB is 52.6 dBc
    assert figures["sfdr_dbc"] == pytest.approx(52.6, abs=0.3)
    assert figures["sfdr_pass"] == 0
    assert figures["sfdr_static_dbc"] == pytest.approx(67.4, abs=0.05)


def test_sweeps_need_every_code():
    with pytest.raises(ValueError):
        figures_of(np.arange(255.0))
