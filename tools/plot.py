"""Small XY plots drawn as a KLayout layout and saved as PNG, so that the datasheet's figures need no
plotting package beyond the klayout module that the layout already uses."""
import math
import os
import tempfile

import klayout.db as db
import klayout.lay as lay

# one layer a colour; the frame and its labels are black
COLOURS = ["#1f4e9c", "#c0392b", "#2e8b57", "#8e44ad", "#d4a017", "#555555"]
FRAME = 100
TEXT = 101

WIDTH = 100.0
HEIGHT = 62.0


def ticks(low, high, count=5):
    """Round tick values that cover low to high."""
    span = high - low
    raw = span / count
    step = 10 ** math.floor(math.log10(raw))
    for factor in (1, 2, 2.5, 5, 10):
        if raw <= factor * step:
            step *= factor
            break
    first = math.ceil(low / step - 1e-9) * step
    values = []
    value = first
    while value <= high + 1e-9 * span:
        values.append(round(value, 10))
        value += step
    return values


def label(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


class Plot:
    def __init__(self, title, xlabel, ylabel, xrange, yrange):
        self.title = title
        self.xlabel = xlabel
        self.ylabel = ylabel
        self.xrange = xrange
        self.yrange = yrange
        self.series = []

    def line(self, xs, ys, name, markers=False):
        self.series.append((list(xs), list(ys), name, markers))

    def _xy(self, x, y):
        (x0, x1), (y0, y1) = self.xrange, self.yrange
        return db.DPoint(WIDTH * (x - x0) / (x1 - x0), HEIGHT * (y - y0) / (y1 - y0))

    def _text(self, cell, layer, string, x, y, size, halign, valign):
        text = db.DText(string, db.DTrans(db.DVector(x, y)))
        text.size = size
        text.halign = halign
        text.valign = valign
        cell.shapes(layer).insert(text)

    def save(self, png, width_px=900):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell("plot")
        frame = layout.layer(FRAME, 0)
        text = layout.layer(TEXT, 0)

        # frame, grid ticks and their values
        cell.shapes(frame).insert(db.DPath([db.DPoint(0, 0), db.DPoint(WIDTH, 0), db.DPoint(WIDTH, HEIGHT),
                                            db.DPoint(0, HEIGHT), db.DPoint(0, 0)], 0.25))
        for x in ticks(*self.xrange):
            point = self._xy(x, self.yrange[0])
            cell.shapes(frame).insert(db.DPath([point, point + db.DVector(0, 1.5)], 0.2))
            self._text(cell, text, label(x), point.x, -2.0, 2.6, db.HAlign.HAlignCenter, db.VAlign.VAlignTop)
        for y in ticks(*self.yrange):
            point = self._xy(self.xrange[0], y)
            cell.shapes(frame).insert(db.DPath([point, point + db.DVector(1.5, 0)], 0.2))
            self._text(cell, text, label(y), -1.5, point.y, 2.6, db.HAlign.HAlignRight, db.VAlign.VAlignCenter)
        self._text(cell, text, self.xlabel, WIDTH / 2, -7.5, 3.0, db.HAlign.HAlignCenter, db.VAlign.VAlignTop)
        self._text(cell, text, self.ylabel, 0, HEIGHT + 2.0, 3.0, db.HAlign.HAlignLeft, db.VAlign.VAlignBottom)
        self._text(cell, text, self.title, WIDTH / 2, HEIGHT + 7.0, 3.4, db.HAlign.HAlignCenter, db.VAlign.VAlignBottom)

        # curves, clipped to the frame, and the legend beside it
        for index, (xs, ys, name, markers) in enumerate(self.series):
            layer = layout.layer(index + 1, 0)
            for segment in segments(xs, ys):
                points = [self._xy(x, y) for x, y in segment]
                inside = [p for p in points if -1e-6 <= p.x <= WIDTH + 1e-6 and -1e-6 <= p.y <= HEIGHT + 1e-6]
                if len(inside) > 1 and not markers:
                    cell.shapes(layer).insert(db.DPath(inside, 0.45))
                if markers:
                    for p in inside:
                        cell.shapes(layer).insert(db.DBox(p.x - 0.8, p.y - 0.8, p.x + 0.8, p.y + 0.8))
            y = HEIGHT - 3.0 - 4.5 * index
            cell.shapes(layer).insert(db.DPath([db.DPoint(WIDTH + 4, y), db.DPoint(WIDTH + 9, y)], 0.8))
            self._text(cell, text, name, WIDTH + 10.5, y, 2.6, db.HAlign.HAlignLeft, db.VAlign.VAlignCenter)

        view = lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "true")
        view.set_config("text-color", "#000000")
        view.set_config("default-text-size", "2.6")
        view.set_config("text-font", "0")
        view.set_config("apply-text-trans", "true")
        path = layout_file(layout)
        index = view.load_layout(path, False)
        view.cellview(index).set_cell_name("plot")
        for layer_index, colour in [(FRAME, "#000000"), (TEXT, "#000000")] + \
                [(i + 1, COLOURS[i % len(COLOURS)]) for i in range(len(self.series))]:
            props = lay.LayerProperties()
            props.source = f"{layer_index}/0@1"
            props.fill_color = int(colour[1:], 16)
            props.frame_color = int(colour[1:], 16)
            props.dither_pattern = 0
            props.width = 1
            view.insert_layer(view.end_layers(), props)
        view.max_hier()

        box = db.DBox(-14, -13, WIDTH + 36, HEIGHT + 12)
        height_px = round(width_px * box.height() / box.width())
        view.resize(width_px, height_px)
        view.zoom_box(box)
        view.save_image(png, width_px, height_px)
        os.remove(path)


def segments(xs, ys):
    """Runs of points between None entries, which break a curve."""
    run = []
    for x, y in zip(xs, ys):
        if x is None or y is None:
            if run:
                yield run
            run = []
        else:
            run.append((x, y))
    if run:
        yield run


def layout_file(layout):
    """LayoutView loads from a file; the plot's layout goes to a temporary GDS."""
    handle, path = tempfile.mkstemp(suffix=".gds")
    os.close(handle)
    layout.write(path)
    return path
