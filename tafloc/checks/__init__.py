# ----------------------------------------------------------------------------
# checks   layout checks run on the generated GDS
# ----------------------------------------------------------------------------
from tafloc import sizing


def entry_field(name, key, cells, error):
    """Value KEY of cell NAME in CELLS (sizing.ALL by default), or ERROR raised."""
    cells = sizing.ALL if cells is None else cells
    if name not in cells:
        raise error(f"cell {name} is not in sizing.ALL")

    # A missing key is an error rather than an empty value, so that a cell
    # whose entry was never filled in cannot pass.
    if key not in cells[name]:
        raise error(f"sizing.ALL[{name!r}] has no {key} entry")
    return cells[name][key]
