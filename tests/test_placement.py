import pytest

from miyodac_measure.bowl import MODEL_CELLS, bowl_factors, bowl_static, load_placement

placement = load_placement()


def unit_factors(**changed):
    factors = {name: 1.0 for name in placement.OUTPUTS}
    factors.update(changed)
    return factors


# INL of the array's placement

def test_equal_cells_have_no_inl():
    assert placement.worst_inl(unit_factors()) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("units, inl", [(17, 17 * 255 / 256 - 16), (15, 15 * 255 / 254 - 16)])
def test_one_unit_more_or_less_in_the_first_cell(units, inl):
    # tm0 switches at code 16, and full scale holds the extra or missing unit too
    factors = unit_factors(tm0=units / 16)
    assert placement.worst_inl(factors) == pytest.approx(abs(inl), rel=1e-9)


def test_binary_cell_error_shows_at_its_own_code():
    # tb3 alone at code 8, with 9 units in place of 8: 9 * 255 / 256 - 8
    assert placement.worst_inl(unit_factors(tb3=9 / 8)) == pytest.approx(9 * 255 / 256 - 8, rel=1e-9)


def test_bowl_is_one_percent_at_the_farthest_slot_and_zero_at_the_centre():
    bowl = placement.GRADIENTS["bowl"]
    assert bowl(placement.FARTHEST_X, placement.FARTHEST_Y) == pytest.approx(0.01)
    assert bowl(-placement.FARTHEST_X, placement.FARTHEST_Y) == pytest.approx(0.01)
    assert bowl(0.0, 0.0) == 0.0
    corner = placement.position((placement.COLUMNS - 1, placement.ROWS - 1))
    assert corner == pytest.approx((placement.FARTHEST_X, placement.FARTHEST_Y))


def test_drawn_placement_passes_its_own_check(capsys):
    assert placement.check(placement.placement()) == []
    assert "inl_bowl_lsb = " in capsys.readouterr().out


def test_outside_in_sequence_fails_the_bowl_check():
    # the cells switched in the order of their mean y squared, outermost first
    slots = placement.placement()
    letters = {name: letter for letter, name in placement.SYMBOLS.items()}
    spread = {letters[name]: sum(y * y for _, y in units) for name, units in placement.unit_positions(slots).items()
              if name in placement.THERMOMETER}
    outside_in = sorted(spread, key=spread.get, reverse=True)
    reordered = {(column, row): placement.THERMOMETER[outside_in.index(letters[name])] if name in placement.THERMOMETER
                 else name for (column, row), name in slots.items()}
    figures = dict(placement.gradient_figures(reordered))
    assert figures["bowl_y"] > placement.LIMIT_LSB
    assert figures["gradient_x"] == pytest.approx(0.0, abs=1e-9)
    assert any("bowl in y" in failure for failure in placement.check(reordered))


def test_asymmetric_map_is_refused(monkeypatch):
    rows = list(placement.MAP)
    rows[0] = rows[0].replace("C B", "B C", 1)
    monkeypatch.setattr(placement, "MAP", rows)
    failures = placement.check(placement.placement())
    assert any("mirror" in failure for failure in failures)


@pytest.mark.parametrize("row, text", [(0, "C B r A B A A 3 C C B C r B"), (3, "L K r J K J J r L L K L r K x")])
def test_garbled_map_fails(monkeypatch, row, text):
    rows = list(placement.MAP)
    rows[row] = text
    monkeypatch.setattr(placement, "MAP", rows)
    with pytest.raises(ValueError):
        placement.placement()


def test_sequence_must_name_every_cell_once(monkeypatch):
    monkeypatch.setattr(placement, "SEQUENCE", "GEOBMFLHAKJCNIG")
    with pytest.raises(ValueError):
        placement.placement()


# the spectrum bench's bowl

def static(count=19):
    return {"vdda_v": 1.2, "term_ohm": 100.0, "cells": [(1e-6 * (index + 1), 2e-6 * (index + 1)) for index in range(count)]}


def test_bowl_scales_each_cell_by_its_own_factor():
    factors = [1.0] * 19
    factors[3], factors[17] = 1.5, 0.5
    scaled = bowl_static(static(), factors)
    assert scaled["cells"][3] == pytest.approx((6e-6, 12e-6))
    assert scaled["cells"][17] == pytest.approx((9e-6, 18e-6))
    assert scaled["cells"][0] == pytest.approx((1e-6, 2e-6))
    assert scaled["term_ohm"] == 100.0 and static()["cells"][3] == pytest.approx((4e-6, 8e-6))


def test_bowl_factors_follow_the_model_cell_order():
    factors = bowl_factors(placement)
    assert MODEL_CELLS[15] == "tb0" and factors[15] == 1.0
    assert all(1.0 < factor < 1.01 for factor in factors[:15] + factors[16:])
    by_name = placement.cell_factors(placement.GRADIENTS["bowl"])
    assert factors[18] == by_name["tb3"] and factors[7] == by_name["tm7"]


def test_bowl_needs_a_factor_for_every_cell():
    with pytest.raises(ValueError, match="18 cells against 19"):
        bowl_static(static(count=18), [1.0] * 19)


def test_missing_placement_fails(tmp_path):
    with pytest.raises(ValueError):
        load_placement(tmp_path / "miyodac_placement.py")
