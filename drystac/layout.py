"""A thin drawing layer over klayout.db that works in um on the 5 nm grid."""

import klayout.db as kdb

from drystac import pdk


class DrawError(ValueError):
    pass


def snap(value_dbu):
    step = pdk.to_dbu(pdk.GRID_UM)
    return int(round(value_dbu / step)) * step


def down(value_dbu):
    step = pdk.to_dbu(pdk.GRID_UM)
    return int(value_dbu) // step * step


def up(value_dbu):
    return -down(-value_dbu)


class Canvas:
    def __init__(self, name):
        self.layout = kdb.Layout()
        self.layout.dbu = pdk.DBU_UM
        self.cell = self.layout.create_cell(name)
        self.name = name
        self._index = {}

    def layer(self, key):
        if key not in pdk.LAYERS:
            raise DrawError(f"unknown layer '{key}'")
        if key not in self._index:
            number, datatype = pdk.LAYERS[key]
            self._index[key] = self.layout.layer(number, datatype)
        return self._index[key]

    def box(self, key, x1, y1, x2, y2):
        """Draw a rectangle given in database units; every edge must lie on the grid."""
        corners = [int(v) for v in (x1, y1, x2, y2)]
        step = pdk.to_dbu(pdk.GRID_UM)
        if any(c % step for c in corners):
            raise DrawError(f"{key} box ({x1}, {y1}, {x2}, {y2}) is off the {pdk.GRID_UM} um grid")
        left, right = sorted(corners[0::2])
        bottom, top = sorted(corners[1::2])
        if left == right or bottom == top:
            raise DrawError(f"{key} box ({x1}, {y1}, {x2}, {y2}) is empty")
        shape = kdb.Box(left, bottom, right, top)
        self.cell.shapes(self.layer(key)).insert(shape)
        return shape

    def region(self, key):
        return kdb.Region(self.cell.begin_shapes_rec(self.layer(key)))

    def merged(self, key):
        """Replace the shapes of a layer by their merged polygons."""
        merged = self.region(key).merged()
        self.cell.shapes(self.layer(key)).clear()
        self.cell.shapes(self.layer(key)).insert(merged)
        return merged

    def pin(self, metal, net, x1, y1, x2, y2):
        self.box(f"{metal}.pin", x1, y1, x2, y2)
        step = pdk.to_dbu(pdk.GRID_UM)
        x = (x1 + x2) // 2 // step * step
        y = (y1 + y2) // 2 // step * step
        text = kdb.Text(net, kdb.Trans(x, y))
        self.cell.shapes(self.layer(f"{metal}.label")).insert(text)

    def write(self, path):
        self.layout.write(str(path))
