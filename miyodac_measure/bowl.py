"""Cell currents of the model under an imposed 1% bowl at the drawn units' places."""

import importlib.util
from pathlib import Path

PLACEMENT = Path(__file__).resolve().parent.parent / "layout" / "miyodac_placement.py"

# cell order of the model's parameter file
MODEL_CELLS = [f"tm{k}" for k in range(15)] + [f"tb{k}" for k in range(4)]


def load_placement(path=PLACEMENT):
    """The layout's placement module, loaded by path because layout/ is no package."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    spec = importlib.util.spec_from_file_location("miyodac_placement", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def bowl_factors(placement=None):
    """Mean of 1 + bowl over each model cell's units, in model cell order."""
    placement = placement or load_placement()
    factors = placement.cell_factors(placement.GRADIENTS["bowl"])
    return [factors[name] for name in MODEL_CELLS]


def bowl_static(static, factors):
    """The model's static parameters with both currents of cell N scaled by factors[N]."""
    cells = static["cells"]
    if len(cells) != len(factors):
        raise ValueError(f"{len(cells)} cells against {len(factors)} bowl factors")
    return dict(static, cells=[(current_p * factor, current_n * factor)
                               for (current_p, current_n), factor in zip(cells, factors)])
