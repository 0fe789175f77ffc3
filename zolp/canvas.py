# ------------------------------------------------------------------------------
# canvas.py  Rectangles in microns on a klayout.db cell
# ------------------------------------------------------------------------------

import klayout.db as db

from zolp import layers, rules


def nm(value):
    """Microns to database units, on the 5 nm grid."""
    return round(rules.on_grid(round(value, 6), "coordinate") * 1000)


def snap(value):
    """Microns to database units, rounded to the 5 nm grid."""
    return round(value / rules.GRID) * round(rules.GRID * 1000)


class Canvas:
    """A flat cell drawn in microns."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.name = name

    def layer(self, pair):
        return self.layout.layer(*pair)

    def rect(self, pair, x1, y1, x2, y2):
        box = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        if box.width() <= 0 or box.height() <= 0:
            raise rules.RuleError(f"{self.name}: empty rectangle on {pair} at ({x1}, {y1})")
        self.cell.shapes(self.layer(pair)).insert(box)
        return box

    def text(self, pair, label, x, y):
        self.cell.shapes(self.layer(pair)).insert(db.Text(label, snap(x), snap(y)))

    def region(self, pair):
        return db.Region(self.cell.begin_shapes_rec(self.layer(pair))).merged()

    def merge(self):
        for pair in self.pairs():
            if pair in (layers.METAL1_TEXT, layers.METAL2_TEXT):
                continue
            index = self.layer(pair)
            merged = db.Region(self.cell.shapes(index)).merged()
            self.cell.shapes(index).clear()
            self.cell.shapes(index).insert(merged)

    def pairs(self):
        return [(info.layer, info.datatype) for info in self.layout.layer_infos()]

    # Port label and pin shape on Metal1
    def pin(self, label, x1, y1, x2, y2):
        self.rect(layers.METAL1, x1, y1, x2, y2)
        self.rect(layers.METAL1_PIN, x1, y1, x2, y2)
        self.text(layers.METAL1_TEXT, label, (x1 + x2) / 2, (y1 + y2) / 2)
