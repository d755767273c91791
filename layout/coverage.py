"""What light reaches in a drawn cell: the photodiodes' open area and the diffusion that no metal covers."""

import klayout.db as db

from .kit import LAYERS

# li and every metal and MIM plate keep light off a junction; a shield is metal alone
OBSTRUCTIONS = ("li", "met1", "met2", "met3", "met4", "met5", "capm")
SHIELDS = ("met1", "met2", "met3", "met4", "met5")
OUTLINE = LAYERS["outline"]


def region(cell, layers):
    """The merged shapes of some layers in a cell and everything under it."""
    layout = cell.layout()
    found = db.Region()
    for name in layers:
        spec = LAYERS[name] if isinstance(name, str) else name
        index = layout.find_layer(*spec)
        if index is not None:
            found += db.Region(cell.begin_shapes_rec(index))
    found.merge()
    return found


def um2(cell, found):
    return found.area() * cell.layout().dbu ** 2


def junctions(cell):
    """Photodiode junctions: diffusion under the diode marker. A cell without one is refused."""
    found = region(cell, ["diff"]) & region(cell, ["diode"])
    if found.is_empty():
        raise ValueError(f"{cell.name}: no photodiode junction (diff under the diode marker)")
    return found


def outline_um2(cell):
    found = region(cell, [OUTLINE])
    if found.is_empty():
        raise ValueError(f"{cell.name}: no outline (prBoundary)")
    return um2(cell, found)


def open_junction_um2(cell):
    """Junction area with no li, metal or MIM above it."""
    return um2(cell, junctions(cell) - region(cell, OBSTRUCTIONS))


def fill_factor(cell):
    """Open junction area over the cell's outline."""
    return open_junction_um2(cell) / outline_um2(cell)


def uncovered_diffusion_um2(cell):
    """Diffusion and taps outside the photodiodes that no metal covers."""
    diffusion = region(cell, ["diff", "tap"])
    if diffusion.is_empty():
        raise ValueError(f"{cell.name}: no diffusion")
    outside = diffusion - (region(cell, ["diff"]) & region(cell, ["diode"]))
    return um2(cell, outside - region(cell, SHIELDS))
