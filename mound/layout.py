import klayout.db as db


class Canvas:
    """One cell of a layout, drawn in um on the kit's manufacturing grid."""

    def __init__(self, tech, layout, name):
        self.tech = tech
        self.layout = layout
        self.cell = layout.create_cell(name)

    @classmethod
    def new(cls, tech, name):
        layout = db.Layout()
        layout.dbu = tech.dbu
        return cls(tech, layout, name)

    def index(self, layer):
        number, datatype = self.tech.layer(layer)
        return self.layout.layer(number, datatype)

    def dbu(self, value):
        return self.tech.to_dbu(value)

    def box(self, layer, x0, y0, x1, y1):
        shape = db.Box(self.dbu(min(x0, x1)), self.dbu(min(y0, y1)), self.dbu(max(x0, x1)), self.dbu(max(y0, y1)))
        self.cell.shapes(self.index(layer)).insert(shape)
        return shape

    def centred(self, layer, x, y, width, height):
        return self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def ring(self, layer, x0, y0, x1, y1, width):
        """A closed ring whose outer edge is the box given, as one polygon with a hole."""
        outer = db.Region(db.Box(self.dbu(x0), self.dbu(y0), self.dbu(x1), self.dbu(y1)))
        inner = db.Region(db.Box(self.dbu(x0 + width), self.dbu(y0 + width), self.dbu(x1 - width), self.dbu(y1 - width)))
        self.cell.shapes(self.index(layer)).insert(outer - inner)

    def region(self, layer, region):
        self.cell.shapes(self.index(layer)).insert(region)

    def cuts(self, layer, x0, y0, x1, y1, size, space, along=None):
        """As many square cuts as fit in the box, centred in it. along='x' or 'y' keeps one row or column."""
        placed = []
        span_x, span_y = x1 - x0, y1 - y0
        count_x = max(1, int((span_x + space) / (size + space) + 1e-9))
        count_y = max(1, int((span_y + space) / (size + space) + 1e-9))
        if along == "x":
            count_y = 1
        elif along == "y":
            count_x = 1
        start_x = (x0 + x1) / 2 - (count_x * size + (count_x - 1) * space) / 2
        start_y = (y0 + y1) / 2 - (count_y * size + (count_y - 1) * space) / 2
        for i in range(count_x):
            for j in range(count_y):
                left = self.tech.snap(start_x + i * (size + space))
                bottom = self.tech.snap(start_y + j * (size + space))
                placed.append(self.box(layer, left, bottom, left + size, bottom + size))
        return placed

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index(layer)).insert(db.Text(text, db.Trans(db.Point(self.dbu(x), self.dbu(y)))))

    def pin(self, metal, text, x, y, width, height):
        """A port: a pin shape on the metal's pin purpose with its name at the centre."""
        self.centred(metal, x, y, width, height)
        self.centred(f"{metal}_pin", x, y, width, height)
        self.label(f"{metal}_pin", text, x, y)
        self.label(f"{metal}_label", text, x, y)

    def write(self, path):
        self.layout.write(str(path))
