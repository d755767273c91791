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


# layers that carry a net up from a diffusion, in order, each joined to the next through the cut between
WIRING = ("licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4")
LABELLED = ("li", "met1", "met2", "met3", "met4")


def n_plus_nets(cell):
    """The n+ source, drain and junction diffusion of a cell, by the net that its contacts reach:
    {name: Region}. A net with no label is named by its number."""
    layout = cell.layout()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def layer(name):
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            return l2n.make_layer(name)
        return l2n.make_layer(index, name)

    diffusion = layer("diff") - layer("poly")
    n_plus = diffusion & layer("nsdm")
    l2n.register(n_plus, "n_plus")
    # a MIM's via3 lands on its capm, the top plate, not on the bottom plate's met3
    wiring = [layer(name) for name in WIRING]
    wiring[WIRING.index("via3")] -= layer("capm")
    l2n.connect(n_plus)
    l2n.connect(n_plus, wiring[0])
    for lower, upper in zip(wiring, wiring[1:]):
        l2n.connect(lower)
        l2n.connect(lower, upper)
    l2n.connect(wiring[-1])
    for name in LABELLED:
        index = layout.find_layer(*LAYERS[name + ".label"]) if name + ".label" in LAYERS else None
        if index is not None:
            l2n.connect(wiring[WIRING.index(name)], l2n.make_text_layer(index, name + ".label"))
    l2n.extract_netlist()

    found = {}
    for circuit in l2n.netlist().each_circuit_top_down():
        for net in circuit.each_net():
            shapes = l2n.shapes_of_net(net, n_plus, True)
            if shapes.is_empty():
                continue
            name = net.name or f"unlabelled {net.cluster_id}"
            found[name] = found.get(name, db.Region()) + shapes
        break
    if not found:
        raise ValueError(f"{cell.name}: no n+ diffusion")
    return found


def distance(box, found, dbu):
    """Least distance in um from a box (x1, y1, x2, y2, in um) to a region of Manhattan polygons;
    0 where they touch or overlap."""
    least = None
    for polygon in found.each():
        points = [(point.x * dbu, point.y * dbu) for point in polygon.each_point_hull()]
        for (x1, y1), (x2, y2) in zip(points, points[1:] + points[:1]):
            if x1 != x2 and y1 != y2:
                raise ValueError("distance: an edge that is neither upright nor level")
            dx = max(box[0] - max(x1, x2), 0.0, min(x1, x2) - box[2])
            dy = max(box[1] - max(y1, y2), 0.0, min(y1, y2) - box[3])
            gap = (dx * dx + dy * dy) ** 0.5
            least = gap if least is None else min(least, gap)
    if least is None:
        raise ValueError("distance: an empty region")
    return least


def foreign_n_plus(cell, opening, pitch, own=("pd", "vdd")):
    """Distance in um from an opening to the n+ diffusion of every other node: the cell's own nets
    but those in own, and every net but vdd in the eight copies of the cell one pitch (x, y) away.
    Returns {label: distance}, the neighbours' nets labelled 'neighbour NAME'."""
    found = n_plus_nets(cell)
    dbu = cell.layout().dbu
    distances = {}
    for name, region in found.items():
        if name not in own:
            distances[name] = distance(opening, region, dbu)
        if name == "vdd":
            continue
        shifts = [(dx, dy) for dx in (-1, 0, 1) for dy in (-1, 0, 1) if (dx, dy) != (0, 0)]
        copies = db.Region()
        for dx, dy in shifts:
            copies += region.moved(round(dx * pitch[0] / dbu), round(dy * pitch[1] / dbu))
        distances[f"neighbour {name}"] = distance(opening, copies, dbu)
    return distances
