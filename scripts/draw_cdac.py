#!/usr/bin/env python3
"""Draw the capacitor arrays cdac_p and cdac_n as GDS, one cap_mim_m3_1 of 1 x 1 um a unit."""

import argparse
import math
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from radix_sar.arrays import (  # noqa: E402
    BRIDGE_UNITS,
    FINE_GROUPS,
    N_GROUPS,
    P_GROUPS,
)

MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
BOUNDARY = (235, 4)
LABEL_TYPE = 5

# capm, its contact and the met4 pad as the kit's magic procedure
# sky130_fd_pr__cap_mim_m3_1_draw makes them for w=1 l=1 (its gencell refuses
# sizes under 2 um, both decks accept 1 um), with capm's corner at the origin.
# the bottom plate's via2 sits on the plate's right extension
CAPM_BOX = (0.0, 0.0, 1.0, 1.0)
MIMCC_BOX = (0.4, 0.4, 0.6, 0.6)
PAD_BOX = (0.195, 0.195, 0.805, 0.805)
PLATE_BOX = (-0.15, -0.15, 1.54, 1.15)
PLATE_VIA_X = (1.25, 1.45)
GROUND_VIA_X = (-0.35, -0.15)
GROUND_PLATE_X = -0.44
STUB_X = (1.165, 1.535)
VIA1_X = (1.275, 1.425)
EXIT_X = (2.05, 2.45)
LINE_Y = (0.505, 0.805)

# pitch: capm to a neighbour's met3 at least 1.34 um (capm.11 in magic's deck)
PITCH_X = 2.9
TRACK_PITCH = 0.4
TRACK_START = 0.2
# tracks are drawn at the minimum width and widened only at their vias, so
# neighbouring tracks are 0.26 um apart and not 0.14 um
TRACK_HALF = 0.07
VIA1_PAD = (0.16, 0.13)
VIA1_HALF = 0.075
STUB_TOP = 0.685
# a stub ends 0.16 um below its track's centre, and the stub of the row below
# starts 0.28 um lower still (met2.3a beside the shield)
ROW_BASE = 1.125
SHIELD_GAP = 0.3
# a band shield keeps 1.36 um from every capm (capm.11) and 1.22 um from every
# bottom plate (capm.2b_a), so it fits only at a row pitch of 4.02 um or more
BAND_SHIELD_Y = (2.36, 1.36)
BAND_SHIELD_X = (0.7, 2.3)
BAND_VIA_X = (2.0, 2.2)
SHIELD_MARGIN = 4.0
PIECE_MIN = 3.5
TRUNK_WIDTH = 0.4
TRUNK_PITCH = 0.7
MARGIN = 2.0

DUMMY = "dummy"
TIED = "tied"
BRIDGE = "bridge"


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


def via1(cell, x, y):
    box(cell, VIA1, x - VIA1_HALF, y - VIA1_HALF, x + VIA1_HALF, y + VIA1_HALF)
    box(cell, MET1, x - VIA1_PAD[0], y - VIA1_PAD[1], x + VIA1_PAD[0], y + VIA1_PAD[1])


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=LABEL_TYPE))


# placement

def smooth_round_robin(weights, slots):
    """Spread slots over keys in proportion to their weights, evenly interleaved."""
    credit = {key: 0 for key in weights}
    total = sum(weights.values())
    order = []
    for _ in range(slots):
        for key, weight in weights.items():
            credit[key] += weight
        best = max(credit, key=lambda key: credit[key])
        credit[best] -= total
        order.append(best)
    return order


def grid_size(units):
    """Odd rows and columns for a count of units, with the fewest spare cells."""
    best = None
    for rows in range(3, 200, 2):
        cols = math.ceil(units / rows)
        cols += 1 - cols % 2
        if not 0.6 <= rows / cols <= 1.7:
            continue
        key = (rows * cols - units, abs(rows - cols))
        if best is None or key < best[0]:
            best = (key, rows, cols)
    return best[1], best[2]


def place(rows, cols, matched, others):
    """Grid of bottom-plate nets, matched groups point-symmetric about the centre.

    An odd matched group takes the centre, or one cell of the pair beside it,
    so its centroid is off by at most a pitch over its count. Spare cells
    take the centre for an odd number and pairs about it.
    """
    cells = rows * cols
    if rows % 2 == 0 or cols % 2 == 0:
        raise ValueError("the grid needs a centre cell")
    spares = cells - sum(units for _, units in matched) - sum(units for _, units in others)
    if spares < 0:
        raise ValueError(f"{-spares} units more than {cells} cells")

    grid = [[None] * cols for _ in range(rows)]
    centre = cells // 2

    def mirror(index):
        return cells - 1 - index

    singles = [net for net, units in matched if units % 2]
    if len(singles) > 2:
        raise ValueError("at most two matched groups of odd count")

    reserved = {}
    pool = []
    beside = [centre - 1 - step for step in range(centre)]
    if spares % 2:
        reserved[centre] = TIED
    elif singles:
        reserved[centre] = singles.pop(0)
    if singles:
        index = beside.pop(0)
        reserved[index] = singles.pop(0)
        if singles:
            reserved[mirror(index)] = singles.pop(0)
        else:
            pool.append(mirror(index))
    if centre not in reserved:
        pool.append(centre)
    for _ in range(spares // 2):
        index = beside.pop(0)
        reserved[index] = TIED
        reserved[mirror(index)] = TIED

    pair_indices = [index for index in range(centre)
                    if index not in reserved and mirror(index) not in reserved]
    weights = {net: units // 2 for net, units in matched}
    weights[None] = len(pair_indices) - sum(weights.values())
    if weights[None] < 0:
        raise ValueError("matched groups overflow the grid")
    for index, net in zip(pair_indices, smooth_round_robin(weights, len(pair_indices))):
        if net is None:
            pool += [index, mirror(index)]
        else:
            reserved[index] = net
            reserved[mirror(index)] = net

    pool.sort()
    fill = [net for net, units in others for _ in range(units)]
    if len(fill) != len(pool):
        raise ValueError(f"{len(fill)} units for {len(pool)} free cells")
    for index, net in zip(pool, fill):
        reserved[index] = net
    for index, net in reserved.items():
        row, col = divmod(index, cols)
        grid[row][col] = net
    return grid


def centroid(grid, net):
    points = [(row, col) for row, line in enumerate(grid) for col, cell in enumerate(line)
              if cell == net]
    return (sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points))


# cells of the library

def unit_cell(library, name, plate_via=None, grounded=False, tie_top=False):
    cell = gdstk.Cell(name)
    box(cell, CAPM, *CAPM_BOX)
    box(cell, VIA3, *MIMCC_BOX)
    box(cell, MET4, *PAD_BOX)
    box(cell, MET3, *PLATE_BOX)
    if plate_via:
        box(cell, VIA2, PLATE_VIA_X[0], 0.4, PLATE_VIA_X[1], 0.6)
    if grounded:
        # a grounded plate lands on the shield through a via on its left,
        # clear of the slots around the stubs
        box(cell, MET3, GROUND_PLATE_X, PLATE_BOX[1], PLATE_BOX[0], PLATE_BOX[3])
        box(cell, VIA2, GROUND_VIA_X[0], 0.4, GROUND_VIA_X[1], 0.6)
    if tie_top:
        # top plate tied to its own met3, so the device is a shorted dummy
        box(cell, VIA3, PLATE_VIA_X[0], 0.7, PLATE_VIA_X[1], 0.9)
        box(cell, MET4, PAD_BOX[0], 0.61, PLATE_VIA_X[1] + 0.09, 0.99)
    library.add(cell)
    return cell


class Array:
    def __init__(self, name, grid, fine_row=None):
        self.name = name
        self.top = gdstk.Cell(name)
        # ring of dummies around the inner grid
        cols = len(grid[0]) + 2
        self.rows = [[DUMMY] * cols]
        for line in grid:
            self.rows.append([DUMMY] + list(line) + [DUMMY])
        self.main_rows = (1, len(grid))
        if fine_row is not None:
            self.rows.append([DUMMY] + list(fine_row) + [DUMMY])
        self.rows.append([DUMMY] * cols)
        self.cols = cols
        self.tracks = [self.row_tracks(line) for line in self.rows]
        self.most = max(len(tracks) for tracks in self.tracks)
        depth = ROW_BASE + TRACK_START + TRACK_PITCH * (self.most - 1)
        self.pitch_y = max(2.5, math.ceil(depth * 10 + 0.15) / 10)
        self.stubs = []

    @staticmethod
    def row_tracks(line):
        tracks = []
        for net in line:
            if net not in (DUMMY, TIED, BRIDGE, "vss") and net not in tracks:
                tracks.append(net)
        return tracks

    def origin(self, row, col):
        return col * PITCH_X, row * self.pitch_y

    def track_y(self, row, track):
        return row * self.pitch_y - TRACK_START - TRACK_PITCH * track

    def draw(self, library):
        unit = unit_cell(library, f"{self.name}_unit", plate_via=True)
        grounded = unit_cell(library, f"{self.name}_unit_vss", grounded=True)
        dummy = unit_cell(library, f"{self.name}_dummy", grounded=True, tie_top=True)
        tied = unit_cell(library, f"{self.name}_tied", tie_top=True)
        floating = unit_cell(library, f"{self.name}_bridge")
        nets = []
        for row, line in enumerate(self.rows):
            for col, net in enumerate(line):
                x, y = self.origin(row, col)
                kind = {DUMMY: dummy, TIED: tied, BRIDGE: floating, "vss": grounded}.get(net, unit)
                self.top.add(gdstk.Reference(kind, (snap(x), snap(y))))
                if kind is unit:
                    if net not in nets:
                        nets.append(net)
                    self.stub(row, col, net)
        self.trunks(nets)
        self.shield_plane()
        self.top_lines()
        self.band_shields()
        self.outline()
        library.add(self.top)
        return nets

    def stub(self, row, col, net):
        # every stub runs down to the last track of its rows, so that each
        # unit's stub couples alike to the top plate's wiring
        x, y = self.origin(row, col)
        track = self.tracks[row].index(net)
        track_y = self.track_y(row, track)
        first, last = self.main_rows
        depth = self.most - 1 if first <= row <= last else len(self.tracks[row]) - 1
        end = self.track_y(row, depth) - VIA1_HALF - 0.085
        box(self.top, MET2, x + STUB_X[0], end, x + STUB_X[1], y + STUB_TOP)
        via1(self.top, x + sum(VIA1_X) / 2, track_y)
        self.stubs.append((x + STUB_X[0], end, x + STUB_X[1], y + STUB_TOP))

    def trunks(self, nets):
        plane_left = -1.0
        self.trunk_x = {}
        for index, net in enumerate(nets):
            right = plane_left - SHIELD_GAP - TRUNK_PITCH * index
            self.trunk_x[net] = (right - TRUNK_WIDTH, right)
        self.left = plane_left - SHIELD_GAP - TRUNK_PITCH * len(nets) - MARGIN
        bottom = -MARGIN - SHIELD_MARGIN
        self.bottom = bottom
        highest = {}
        for row, tracks in enumerate(self.tracks):
            for track, net in enumerate(tracks):
                columns = [col for col, cell in enumerate(self.rows[row]) if cell == net]
                y = self.track_y(row, track)
                x0, x1 = self.trunk_x[net]
                far = self.origin(row, max(columns))[0] + sum(VIA1_X) / 2
                box(self.top, MET1, x0, y - TRACK_HALF, far, y + TRACK_HALF)
                via1(self.top, (x0 + x1) / 2, y)
                highest[net] = max(highest.get(net, y), y)
        for net, (x0, x1) in self.trunk_x.items():
            box(self.top, MET2, x0, bottom, x1, highest[net] + 0.2)
            label(self.top, MET2, net, (x0 + x1) / 2, bottom + 0.2)

    def top_lines(self):
        # one line along each row over the pads, which keeps the top plate's
        # wiring over the shield short. the lines meet on a riser beside the
        # left column of dummies, where no slot opens the shield, and leave
        # through the ring at the top
        first, last = self.main_rows
        x1, _ = self.origin(0, self.cols - 2)
        for row in range(first, last + 1):
            _, y = self.origin(row, 0)
            box(self.top, MET4, EXIT_X[0], y + LINE_Y[0], x1 + PAD_BOX[2], y + LINE_Y[1])
        _, y0 = self.origin(first, 0)
        box(self.top, MET4, EXIT_X[0], y0 + LINE_Y[0], EXIT_X[1], self.top_edge)
        label(self.top, MET4, "top", sum(EXIT_X) / 2, self.top_edge - 0.2)

    def shield_plane(self):
        rows = len(self.rows)
        x1 = (self.cols - 1) * PITCH_X + PLATE_BOX[2] + 1.0
        y1 = (rows - 1) * self.pitch_y + PLATE_BOX[3] + SHIELD_MARGIN
        self.right, self.top_edge = x1 + MARGIN, y1 + MARGIN
        # the plane is drawn as abutting strips. a short piece of plane
        # between two slots trips magic's met2.3a, so such slots are merged
        left, bottom = -1.0, -SHIELD_MARGIN
        edges = [left]
        slots = {}
        for a, b, c, d in self.stubs:
            column = (snap(a - SHIELD_GAP), snap(c + SHIELD_GAP))
            slots.setdefault(column, []).append((b - SHIELD_GAP, d + SHIELD_GAP))
        for column in sorted(slots):
            edges += list(column)
        edges.append(x1)
        for start, end in zip(edges[0::2], edges[1::2]):
            box(self.top, MET2, start, bottom, end, y1)
        for (start, end), spans in slots.items():
            y = bottom
            for low, high in sorted(spans):
                if low - y >= PIECE_MIN:
                    box(self.top, MET2, start, y, end, low)
                y = max(y, high)
            if y1 - y >= PIECE_MIN:
                box(self.top, MET2, start, y, end, y1)
        label(self.top, MET2, "vss", -0.5, -0.5)

    def band_shields(self):
        # grounded met3 across the middle of each band between rows. it covers
        # the slots where the tracks cross them, which otherwise couple a
        # group's track to the top plate by its length and not by its units
        low, high = BAND_SHIELD_Y[0], self.pitch_y - BAND_SHIELD_Y[1]
        if high - low < 0.3:
            return
        x0, _ = self.origin(0, 1)
        x1, _ = self.origin(0, self.cols - 2)
        middle = (low + high) / 2
        for row in range(len(self.rows) - 1):
            _, y = self.origin(row, 0)
            box(self.top, MET3, x0 + BAND_SHIELD_X[0], y + low, x1 + BAND_SHIELD_X[1], y + high)
            for col in range(1, self.cols - 1):
                x, _ = self.origin(row, col)
                box(self.top, VIA2, x + BAND_VIA_X[0], y + middle - 0.1, x + BAND_VIA_X[1], y + middle + 0.1)

    def outline(self):
        box(self.top, BOUNDARY, self.left, self.bottom, self.right, self.top_edge)


def draw_fine(array, fine_row_index):
    """Top plates of the fine groups and the bridge on their own bar, out through the top ring."""
    line = array.rows[fine_row_index]
    columns = [col for col, net in enumerate(line) if net not in (DUMMY, TIED)]
    bridge_col = [col for col in columns if line[col] == BRIDGE][0]
    x0, y = array.origin(fine_row_index, min(columns))
    x1, _ = array.origin(fine_row_index, max(columns))
    box(array.top, MET4, x0 + PAD_BOX[0], y + PAD_BOX[1], x1 + PAD_BOX[2], y + PAD_BOX[3])
    xm, _ = array.origin(fine_row_index, columns[len(columns) // 2 - 1])
    box(array.top, MET4, xm + EXIT_X[0], y + PAD_BOX[1], xm + EXIT_X[1], array.top_edge)
    label(array.top, MET4, "fine", xm + sum(EXIT_X) / 2, array.top_edge - 0.2)

    # the bridge's met3 plate goes down to the top plate's line in the row below
    xb, yb = array.origin(fine_row_index, bridge_col)
    _, ys = array.origin(fine_row_index - 1, bridge_col)
    box(array.top, VIA3, xb + PLATE_VIA_X[0], yb + 0.1, xb + PLATE_VIA_X[1], yb + 0.3)
    box(array.top, MET4, xb + PLATE_VIA_X[0] - 0.09, ys + LINE_Y[0], xb + PLATE_VIA_X[1] + 0.09, yb + 0.39)
    box(array.top, MET4, xb + PAD_BOX[2] - 0.1, ys + LINE_Y[0], xb + PLATE_VIA_X[1] + 0.09, ys + LINE_Y[1])


def matched_and_others(groups, matched_names):
    matched = [(net, units) for net, units in groups if net in matched_names]
    others = [(net, units) for net, units in groups if net not in matched_names]
    return matched, others


def cdac_p(library):
    groups = [("vss" if group == "vss" else f"p{group}", units) for group, units in P_GROUPS]
    matched, others = matched_and_others(groups, ("pdp1", "pdp2", "pup2", "pdp3", "pdp4", "pup4"))
    # the odd groups pdp4 and pup4 take the centre and the cell beside it
    matched.sort(key=lambda item: (item[1] % 2 == 0, item[0] != "pdp4"))
    # pt6 fills the last rows, after the fixed units. in table order it shares
    # a row with up8 to up10, and ten tracks there stretch the row pitch of
    # the whole array
    others.sort(key=lambda item: item[0] == "pt6")
    grid = place(*grid_size(sum(units for _, units in groups)), matched, others)

    fine = [f"p{group}" for group, units in FINE_GROUPS for _ in range(units)] + [BRIDGE] * BRIDGE_UNITS
    width = len(grid[0])
    start = (width - len(fine)) // 2
    fine_row = [DUMMY] * start + fine + [DUMMY] * (width - start - len(fine))
    array = Array("cdac_p", grid, fine_row)
    array.draw(library)
    draw_fine(array, len(array.rows) - 2)
    return array, grid


def cdac_n(library):
    groups = [("vss" if group == "vss" else f"n{group}", units) for group, units in N_GROUPS]
    matched, others = matched_and_others(groups, ("ndn1", "ndn3"))
    grid = place(*grid_size(sum(units for _, units in groups)), matched, others)
    array = Array("cdac_n", grid)
    array.draw(library)
    return array, grid


def report(array, grid, matched):
    rows, cols = len(grid), len(grid[0])
    print(f"{array.name}: {rows} x {cols} inside a ring of dummies, pitch {PITCH_X} x {array.pitch_y} um, "
          f"at most {max(len(t) for t in array.tracks)} tracks a row")
    for net in matched:
        row, col = centroid(grid, net)
        dx = (col - (cols - 1) / 2) * PITCH_X
        dy = (row - (rows - 1) / 2) * array.pitch_y
        print(f"  {net}: centroid off by {dx:+.3f}, {dy:+.3f} um")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build" / "layout"))
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)

    for name, draw, matched in (
            ("cdac_p", cdac_p, ("pdp1", "pdp2", "pup2", "pdp3", "pdp4", "pup4")),
            ("cdac_n", cdac_n, ("ndn1", "ndn3"))):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        array, grid = draw(library)
        library.write_gds(out / f"{name}.gds")
        report(array, grid, matched)


if __name__ == "__main__":
    main()
