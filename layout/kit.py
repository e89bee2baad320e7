"""Drawing primitives on IHP SG13G2 for the block scripts, on gdstk.

Devices come from the kit's PCells (layout/pcells.py, run once a block under
$PYTHON_EXE). Wires, contacts and vias are drawn here by hand with the kit's rules
(sg13g2_tech.json): a cut array is centred in the box asked for, with the larger
array spacing always, and every metal encloses its cuts by the end-cap rule on all
sides, so that no cut depends on the direction of the wire that reaches it.
Coordinates are in um on the 5 nm grid.
"""
import json
import math
import os
import subprocess
import sys

import gdstk

GRID = 0.005

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
    "NWell": (31, 0), "MIM": (36, 0), "Substrate": (40, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Metal4.pin": (50, 2), "Metal4.text": (50, 25),
    "Via4": (66, 0), "Metal5": (67, 0), "Metal5.pin": (67, 2), "Metal5.text": (67, 25),
    "EXTBlock": (111, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopMetal1.pin": (126, 2), "TopMetal1.text": (126, 25),
    "Vmim": (129, 0), "prBoundary": (189, 4),
}

# Conductors from the bottom up, and the cut between each and the next.
STACK = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUT = {"GatPoly": "Cont", "Activ": "Cont", "Metal1": "Via1", "Metal2": "Via2",
       "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}
# cut: (size, spacing in arrays, enclosure by the layer below, enclosure by the layer above)
CUT_RULES = {
    "Cont": (0.16, 0.20, 0.07, 0.05),      # Cnt.a, Cnt.b1, Cnt.c/Cnt.d, M1.c1
    "Via1": (0.19, 0.29, 0.05, 0.05),      # V1.a, V1.b1, M1.c1, Mn.c1
    "Via2": (0.19, 0.29, 0.05, 0.05),      # Vn.a, Vn.b1, Mn.c1
    "Via3": (0.19, 0.29, 0.05, 0.05),
    "Via4": (0.19, 0.29, 0.05, 0.05),
    "TopVia1": (0.42, 0.42, 0.10, 0.42),   # TV1.a, TV1.b, TV1.c, TV1.d
}
MIN_WIDTH = {"GatPoly": 0.13, "Activ": 0.15, "Metal1": 0.16, "Metal2": 0.20, "Metal3": 0.20,
             "Metal4": 0.20, "Metal5": 0.20, "TopMetal1": 1.64}


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def pdk_python():
    exe = os.environ.get("PYTHON_EXE")
    if not exe:
        raise SystemExit("layout: PYTHON_EXE is not set; it names the Python that has the klayout module")
    return exe


class Placed:
    """A device cell placed in the block, with its shapes in block coordinates."""

    def __init__(self, cell, reference):
        self.cell = cell
        self.reference = reference

    def boxes(self, layer):
        """Bounding boxes (x0, y0, x1, y1) of the device's shapes on one layer, sorted by x then y."""
        number, datatype = LAYERS[layer]
        found = []
        for polygon in self.cell.get_polygons(layer=number, datatype=datatype):
            polygon = polygon.copy()
            polygon.transform(magnification=1, x_reflection=self.reference.x_reflection,
                              rotation=self.reference.rotation, translation=self.reference.origin)
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((snap(x0), snap(y0), snap(x1), snap(y1)))
        if not found:
            raise ValueError(f"{self.cell.name} has nothing on {layer}")
        return sorted(found)

    def bbox(self):
        (x0, y0), (x1, y1) = self.reference.bounding_box()
        return snap(x0), snap(y0), snap(x1), snap(y1)


class Block:
    """One drawn block: kit devices placed and wired by hand, written as one GDS."""

    def __init__(self, name, build_dir):
        self.name = name
        self.build_dir = build_dir
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.top = gdstk.Cell(name)
        self.library.add(self.top)
        self.specs = {}
        self.cells = None

    # DEVICES
    def device(self, key, pcell, **params):
        """Ask for a kit PCell variant under the cell name NAME_key; drawn by make_devices()."""
        cell_name = f"{self.name}_{key}"
        if cell_name in self.specs:
            raise ValueError(f"device {key} asked for twice")
        self.specs[cell_name] = [pcell, {k: v for k, v in params.items()}]
        return cell_name

    def make_devices(self):
        os.makedirs(self.build_dir, exist_ok=True)
        spec_path = os.path.join(self.build_dir, f"{self.name}_devices.json")
        gds_path = os.path.join(self.build_dir, f"{self.name}_devices.gds")
        with open(spec_path, "w") as f:
            json.dump(self.specs, f, indent=1)
        script = os.path.join(os.path.dirname(os.path.abspath(__file__)), "pcells.py")
        subprocess.run([pdk_python(), script, spec_path, gds_path], check=True)
        devices = gdstk.read_gds(gds_path)
        self.cells = {cell.name: cell for cell in devices.cells}
        missing = set(self.specs) - set(self.cells)
        if missing:
            raise SystemExit(f"layout: the PCells did not draw {sorted(missing)}")
        for cell in devices.cells:
            self.library.add(cell)

    def place(self, key, x, y, rotation=0, mirror_x=False):
        """Place device KEY with its own origin at (x, y); rotation in degrees, mirror about the x axis first."""
        cell = self.cells[f"{self.name}_{key}"]
        reference = gdstk.Reference(cell, (snap(x), snap(y)), rotation=math.radians(rotation),
                                    x_reflection=mirror_x)
        self.top.add(reference)
        return Placed(cell, reference)

    # SHAPES
    def rect(self, layer, x0, y0, x1, y1):
        number, datatype = LAYERS[layer]
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 < MIN_WIDTH.get(layer, 0) - 1e-9 or y1 - y0 < MIN_WIDTH.get(layer, 0) - 1e-9:
            raise ValueError(f"{layer} box {x0},{y0},{x1},{y1} is under the minimum width")
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
        return x0, y0, x1, y1

    def wire(self, layer, points, width):
        """A Manhattan wire of one width through the points, drawn as a box per segment with square ends."""
        half = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if xa != xb and ya != yb:
                raise ValueError(f"wire segment {xa},{ya} to {xb},{yb} is not Manhattan")
            self.rect(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)

    def cuts(self, cut, x0, y0, x1, y1):
        """An array of CUT centred in the box, as many as fit with the enclosure of the layer below."""
        size, space, below, _ = CUT_RULES[cut]
        pitch = size + space
        nx = max(1, int((x1 - x0 - 2 * below + space) / pitch + 1e-9))
        ny = max(1, int((y1 - y0 - 2 * below + space) / pitch + 1e-9))
        width, height = nx * pitch - space, ny * pitch - space
        cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
        xs, ys = snap(cx - width / 2), snap(cy - height / 2)
        for i in range(nx):
            for j in range(ny):
                self.rect(cut, xs + i * pitch, ys + j * pitch, xs + i * pitch + size, ys + j * pitch + size)
        return xs, ys, xs + width, ys + height

    def via(self, bottom, top, x0, y0, x1, y1):
        """Cuts and landing boxes from layer BOTTOM up to layer TOP, inside and around the box.

        Each level's box is the given one grown, where needed, to enclose its cuts."""
        metals = STACK[1:]
        if top not in metals:
            raise ValueError(f"no via up to {top}")
        if bottom in ("Activ", "GatPoly"):
            levels = [bottom] + metals[:metals.index(top) + 1]
        elif bottom in metals and metals.index(bottom) < metals.index(top):
            levels = metals[metals.index(bottom):metals.index(top) + 1]
        else:
            raise ValueError(f"no via from {bottom} to {top}")
        box = (x0, y0, x1, y1)
        for lower, upper in zip(levels, levels[1:]):
            cut = CUT[lower]
            _, _, below, above = CUT_RULES[cut]
            ax0, ay0, ax1, ay1 = self.cuts(cut, *box)
            self.rect(lower, min(box[0], ax0 - below), min(box[1], ay0 - below),
                      max(box[2], ax1 + below), max(box[3], ay1 + below))
            grown = (min(box[0], ax0 - above), min(box[1], ay0 - above),
                     max(box[2], ax1 + above), max(box[3], ay1 + above))
            grown = _widen(grown, MIN_WIDTH[upper])
            self.rect(upper, *grown)
            box = grown
        return box

    def label(self, net, layer, x0, y0, x1, y1):
        """A port: a pin box on LAYER's pin purpose with the net's name on its text purpose."""
        self.rect(f"{layer}.pin", x0, y0, x1, y1)
        number, datatype = LAYERS[f"{layer}.text"]
        self.top.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=number, texttype=datatype))

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.library.write_gds(path)
        (x0, y0), (x1, y1) = self.top.bounding_box()
        print(f"{self.name}: {x1 - x0:.2f} um x {y1 - y0:.2f} um, {path}")


def _widen(box, width):
    x0, y0, x1, y1 = box
    if x1 - x0 < width:
        cx = (x0 + x1) / 2
        x0, x1 = snap(cx - width / 2), snap(cx + width / 2)
    if y1 - y0 < width:
        cy = (y0 + y1) / 2
        y0, y1 = snap(cy - width / 2), snap(cy + width / 2)
    return x0, y0, x1, y1


def main_args():
    if len(sys.argv) != 2:
        raise SystemExit("usage: BLOCK.py OUT.gds")
    return sys.argv[1]
