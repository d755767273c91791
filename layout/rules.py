"""Rules of the kit that the sign-off deck does not run, measured on a drawn cell.

The kit's KLayout deck that signoff runs has no rule for how far hvi must reach past a thick-oxide
diffusion or tap; the SkyWater periphery rules ask 0.18 um (diff/tap.22). This measures it."""

from .coverage import region

HVI_ENCLOSURE = 0.18


def hvi_enclosure_misses(cell, least=HVI_ENCLOSURE):
    """Places (x, y, um) where a diffusion or tap under hvi comes nearer than least to hvi's edge,
    or crosses or touches it (0 um). A cell with no hvi or no diffusion has nothing to measure and is
    refused."""
    dbu = cell.layout().dbu
    hvi = region(cell, ["hvi"])
    difftap = region(cell, ["diff", "tap"])
    if hvi.is_empty():
        raise ValueError(f"{cell.name}: no hvi")
    if difftap.is_empty():
        raise ValueError(f"{cell.name}: no diffusion or tap")
    misses = []
    for pair in hvi.enclosing_check(difftap, round(least / dbu)).each():
        centre = pair.bbox().center()
        misses.append((round(centre.x * dbu, 3), round(centre.y * dbu, 3), round(pair.distance() * dbu, 3)))
    # a diffusion that crosses hvi's edge, or touches it from outside, is not enclosed in full
    for polygon in (difftap.interacting(hvi) - hvi).each():
        centre = polygon.bbox().center()
        misses.append((round(centre.x * dbu, 3), round(centre.y * dbu, 3), 0.0))
    return sorted(misses)
