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


def open_met5(cell):
    """The part of the cell's outline that met5 leaves open."""
    outline = region(cell, [OUTLINE])
    if outline.is_empty():
        raise ValueError(f"{cell.name}: no outline (prBoundary)")
    return outline - region(cell, ["met5"])


def open_met5_um2(cell):
    return um2(cell, open_met5(cell))


def open_met5_off_junctions_um2(cell):
    """Open met5 that lies over no photodiode junction."""
    return um2(cell, open_met5(cell) - (region(cell, ["diff"]) & region(cell, ["diode"])))


def open_met5_over_instances(cell, child):
    """Open met5 (um2) inside the outline of each instance of a child cell, bottom to top, left to right."""
    layout = cell.layout()
    if not layout.has_cell(child):
        raise ValueError(f"{cell.name}: no {child} cell")
    found = layout.cell_by_name(child)
    outline = region(layout.cell(found), [OUTLINE])
    if outline.is_empty():
        raise ValueError(f"{child}: no outline (prBoundary)")
    boxes = [outline.transformed(instance.cplx_trans) for instance in cell.each_inst() if instance.cell_index == found]
    if not boxes:
        raise ValueError(f"{cell.name}: no instance of {child}")
    boxes.sort(key=lambda box: (box.bbox().bottom, box.bbox().left))
    opened = open_met5(cell)
    return [um2(cell, opened & box) for box in boxes]
