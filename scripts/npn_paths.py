"""Wiring resistance of npn_array's paths from its GDS"""

import os
import sys

# One thread: the runs share their cores
for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[name] = "1"

import numpy
import klayout.db as db

# Kit layers and typical sheet and cut resistances (ohm per square, ohm per cut)
METALS = [("Metal1", (8, 0), 0.110), ("Metal2", (10, 0), 0.088), ("Metal3", (30, 0), 0.088),
          ("Metal4", (50, 0), 0.088), ("Metal5", (67, 0), 0.088)]
VIAS = [("Via1", (19, 0), 9.0), ("Via2", (29, 0), 9.0), ("Via3", (49, 0), 9.0), ("Via4", (66, 0), 9.0)]
PINS = {"qa": (67, 2), "qb": (50, 2), "vss": (10, 2)}
CONTACT = (6, 0)
GRID_UM = 0.05
CURRENT = 5e-6


def fail(message):
    print(f"npn_paths: {message}")
    sys.exit(1)


def region(layout, cell, layer):
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def raster(shapes, origin, shape, step):
    """Cells whose centres lie inside the shapes"""
    mask = numpy.zeros(shape, dtype=bool)
    for polygon in shapes.each():
        box = polygon.bbox()
        i0 = max(int(numpy.ceil((box.left - origin[0]) / step - 0.5)), 0)
        i1 = min(int(numpy.floor((box.right - origin[0]) / step - 0.5)), shape[0] - 1)
        j0 = max(int(numpy.ceil((box.bottom - origin[1]) / step - 0.5)), 0)
        j1 = min(int(numpy.floor((box.top - origin[1]) / step - 0.5)), shape[1] - 1)
        if i1 < i0 or j1 < j0:
            continue
        if polygon.is_box():
            mask[i0:i1 + 1, j0:j1 + 1] = True
            continue
        for i in range(i0, i1 + 1):
            for j in range(j0, j1 + 1):
                point = db.Point(int(origin[0] + (i + 0.5) * step), int(origin[1] + (j + 0.5) * step))
                if polygon.inside(point):
                    mask[i, j] = True
    return mask


class Grid:
    """Resistor grid of the five metals and their vias"""

    def __init__(self, path):
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            fail(f"cannot read {path}: {error}")
        if len(self.layout.top_cells()) != 1:
            fail(f"{path} has no single top cell")
        self.top = self.layout.top_cell()
        dbu = self.layout.dbu
        self.step = GRID_UM / dbu
        box = self.top.bbox()
        self.origin = (box.left, box.bottom)
        self.shape = (int(numpy.ceil(box.width() / self.step)), int(numpy.ceil(box.height() / self.step)))
        self.metal = [raster(region(self.layout, self.top, layer), self.origin, self.shape, self.step)
                      for _, layer, _ in METALS]

        # Node numbers over every metal cell
        count = self.shape[0] * self.shape[1]
        self.number = numpy.full((len(METALS), count), -1, dtype=numpy.int64)
        total = 0
        for level, mask in enumerate(self.metal):
            cells = numpy.flatnonzero(mask.ravel())
            self.number[level, cells] = numpy.arange(total, total + cells.size)
            total += cells.size
        self.nodes = total

        # Edges inside each metal
        first, second, conductance = [], [], []
        for level, (_, _, sheet) in enumerate(METALS):
            grid = self.number[level].reshape(self.shape)
            for a, b in ((grid[:-1, :], grid[1:, :]), (grid[:, :-1], grid[:, 1:])):
                both = (a >= 0) & (b >= 0)
                first.append(a[both])
                second.append(b[both])
                conductance.append(numpy.full(both.sum(), 1.0 / sheet))

        # Vias: each cut's conductance shared by the cells it covers
        for level, (name, layer, per_cut) in enumerate(VIAS):
            cuts = region(self.layout, self.top, layer)
            lower = self.number[level].reshape(self.shape)
            upper = self.number[level + 1].reshape(self.shape)
            for cut in cuts.each():
                mask = raster(db.Region(cut), self.origin, self.shape, self.step)
                both = mask & (lower >= 0) & (upper >= 0)
                if not both.any():
                    continue
                first.append(lower[both])
                second.append(upper[both])
                conductance.append(numpy.full(both.sum(), 1.0 / (per_cut * both.sum())))
        self.first = numpy.concatenate(first)
        self.second = numpy.concatenate(second)
        self.conductance = numpy.concatenate(conductance)

    def cells(self, level, shapes):
        """Node numbers of a metal's cells under the shapes"""
        mask = raster(shapes, self.origin, self.shape, self.step)
        numbers = self.number[level].reshape(self.shape)[mask]
        return numbers[numbers >= 0]

    def pin(self, name):
        shapes = region(self.layout, self.top, PINS[name])
        level = [layer for _, layer, _ in METALS].index((PINS[name][0], 0))
        nodes = self.cells(level, shapes)
        if nodes.size == 0:
            fail(f"no pin shape of {name}")
        return nodes

    def reach(self, start):
        """Nodes joined to the start nodes by metal and vias"""
        if not hasattr(self, "ends"):
            both = numpy.concatenate([self.first, self.second])
            order = numpy.argsort(both, kind="stable")
            self.ends = numpy.concatenate([self.second, self.first])[order]
            self.starts = numpy.searchsorted(both[order], numpy.arange(self.nodes + 1))
        seen = numpy.zeros(self.nodes, dtype=bool)
        seen[start] = True
        frontier = numpy.unique(start)
        while frontier.size:
            lengths = self.starts[frontier + 1] - self.starts[frontier]
            offsets = numpy.cumsum(lengths) - lengths
            index = numpy.repeat(self.starts[frontier] - offsets, lengths) + numpy.arange(lengths.sum())
            following = numpy.unique(self.ends[index])
            frontier = following[~seen[following]]
            seen[frontier] = True
        return seen

    def solve(self, ground, injections):
        """Node voltages with the ground nodes at 0 V and currents injected, by conjugate gradients"""
        # Only the ground's own net, renumbered
        inside = self.reach(ground)
        renumber = numpy.full(self.nodes, -1, dtype=numpy.int64)
        count = int(inside.sum())
        renumber[inside] = numpy.arange(count)
        keep = inside[self.first] & inside[self.second]
        first, second, conductance = renumber[self.first[keep]], renumber[self.second[keep]], self.conductance[keep]
        fixed = numpy.zeros(count, dtype=bool)
        fixed[renumber[ground]] = True
        source = numpy.zeros(count)
        for nodes, current in injections:
            if not inside[nodes].all():
                fail("a current is injected into a net that the ground does not reach")
            numpy.add.at(source, renumber[nodes], current / nodes.size)
        diagonal = numpy.bincount(first, conductance, count) + numpy.bincount(second, conductance, count)
        free = (~fixed[first]) & (~fixed[second])
        first, second, conductance = first[free], second[free], conductance[free]

        def apply(voltage):
            result = diagonal * voltage
            result -= numpy.bincount(first, conductance * voltage[second], count)
            result -= numpy.bincount(second, conductance * voltage[first], count)
            result[fixed] = 0.0
            return result

        source[fixed] = 0.0
        inverse = numpy.where(diagonal > 0, 1.0 / numpy.where(diagonal > 0, diagonal, 1.0), 0.0)
        inverse[fixed] = 0.0
        voltage = numpy.zeros(count)
        residual = source.copy()
        direction = inverse * residual
        rho = residual @ direction
        norm = numpy.linalg.norm(source)
        for iteration in range(20000):
            product = apply(direction)
            alpha = rho / (direction @ product)
            voltage += alpha * direction
            residual -= alpha * product
            if numpy.linalg.norm(residual) < 1e-9 * norm:
                result = numpy.zeros(self.nodes)
                result[inside] = voltage
                return result
            preconditioned = inverse * residual
            rho, previous = residual @ preconditioned, rho
            direction = preconditioned + (rho / previous) * direction
        fail("the grid did not converge in 20000 iterations")


def units(grid):
    """Placements of the kit's npn13G2 in the top cell, by group of the net on their collector"""
    found = []
    for instance in grid.top.each_inst():
        if grid.layout.cell(instance.cell_index).name != "npn13G2":
            continue
        found.append(instance.trans)
    if len(found) != 64:
        fail(f"{len(found)} npn13G2 placements found, 64 expected")
    return found


def between(path):
    """Resistance from the qb pin to the qa pin of a layout"""
    grid = Grid(path)
    voltage = grid.solve(grid.pin("qa"), [(grid.pin("qb"), CURRENT)])
    print(f"resistance_ohm = {voltage[grid.pin('qb')].mean() / CURRENT:.6g}")


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "--between":
        between(sys.argv[2])
        return
    if len(sys.argv) != 2:
        fail("usage: npn_paths.py npn_array.gds, or npn_paths.py --between layout.gds")
    grid = Grid(sys.argv[1])
    for level, (name, _, _) in enumerate(METALS):
        if not grid.metal[level].any():
            fail(f"{sys.argv[1]} has no {name}")
    print(f"npn_paths: {grid.nodes} grid nodes at {GRID_UM} um")
    npn = grid.layout.cell("npn13G2")
    contacts = region(grid.layout, npn, CONTACT)
    metal1 = region(grid.layout, npn, (8, 0))
    # The collector contact row lies below the emitter, the base row above it; the emitter stripe is the
    # Metal1 in the middle, which Via1 lifts to the emitter grid
    collector = db.Region([polygon for polygon in contacts.each() if polygon.bbox().top < -900])
    emitter = db.Region([polygon for polygon in metal1.each() if polygon.bbox().bottom > -900 and polygon.bbox().top < 900])
    if collector.count() == 0 or emitter.count() != 1:
        fail("the kit's npn13G2 has no collector contact row or no single emitter stripe")

    # Terminals of each placement: Metal1 over its collector contacts, and its emitter stripe
    terminals = []
    for trans in units(grid):
        nodes = grid.cells(0, collector.transformed(trans))
        emitters = grid.cells(0, emitter.transformed(trans))
        if nodes.size == 0 or emitters.size == 0:
            fail(f"a placement at {trans} has no Metal1 over its contacts")
        terminals.append((nodes, emitters))

    # A unit belongs to the port whose net reaches its collector
    net_a, net_b = grid.reach(grid.pin("qa")), grid.reach(grid.pin("qb"))
    groups = {"A": [], "B": []}
    for nodes, emitters in terminals:
        if net_a[nodes].all():
            groups["A"].append((nodes, emitters))
        elif net_b[nodes].all():
            groups["B"].append((nodes, emitters))
    if len(groups["A"]) != 4 or len(groups["B"]) != 32:
        fail(f"{len(groups['A'])} A and {len(groups['B'])} B units reached from the ports, 4 and 32 expected")
    print("npn_paths: 4 A and 32 B units reached from qa and qb")

    # Collector paths: each group's current from its port, shared equally by its units
    figures = {}
    for group, port in (("A", "qa"), ("B", "qb")):
        members = groups[group]
        share = CURRENT / len(members)
        voltage = grid.solve(grid.pin(port), [(nodes, share) for nodes, _ in members])
        drops = [voltage[nodes].mean() for nodes, _ in members]
        figures[f"npn_{group.lower()}_path_ohm"] = numpy.mean(drops) / CURRENT
        figures[f"npn_{group.lower()}_unit_spread_uv"] = (max(drops) - min(drops)) * 1e6
        print(f"npn_paths: {group} collector path {numpy.mean(drops) / CURRENT:.3f} ohm, units within "
              f"{(max(drops) - min(drops)) * 1e6:.3f} uV at {CURRENT * 1e6:.0f} uA")

    # Emitter grid: both groups' currents return to the vss pin together
    injections = [(emitters, -CURRENT / 4) for _, emitters in groups["A"]] \
        + [(emitters, -CURRENT / 32) for _, emitters in groups["B"]]
    voltage = grid.solve(grid.pin("vss"), injections)
    for group in ("A", "B"):
        rise = -numpy.mean([voltage[emitters].mean() for _, emitters in groups[group]])
        figures[f"npn_{group.lower()}_emitter_ohm"] = rise / CURRENT
        print(f"npn_paths: {group} emitters {rise * 1e6:.3f} uV above vss, {rise / CURRENT:.3f} ohm at {CURRENT * 1e6:.0f} uA a group")

    # A against B: collector and emitter wiring in each diode's loop
    figures["npn_ab_path_ohm"] = abs(figures["npn_a_path_ohm"] + figures["npn_a_emitter_ohm"]
                                     - figures["npn_b_path_ohm"] - figures["npn_b_emitter_ohm"])
    for name in sorted(figures):
        print(f"{name} = {figures[name]:.4g}")


if __name__ == "__main__":
    main()
