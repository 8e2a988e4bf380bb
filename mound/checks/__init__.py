import dataclasses
from pathlib import Path

import klayout.db as db


class CheckError(Exception):
    pass


@dataclasses.dataclass
class Result:
    check: str
    file: str
    passed: bool
    measure: str
    figure: float | None = None
    unit: str = ""
    messages: list = dataclasses.field(default_factory=list)

    def line(self):
        if self.passed:
            return f"PASS {self.check} {self.file}: {self.measure} {self.figure:.4g} {self.unit}"
        return f"FAIL {self.check} {self.file}: {'; '.join(self.messages)}"


def load(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} does not exist or is not a file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"KLayout cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise CheckError(f"{path} has {len(tops)} top cells ({names}) where a check reads exactly one")
    return layout, tops[0]


def index(layout, tech, name):
    return layout.layer(*tech.layer(name))


def region(layout, cell, tech, name):
    return db.Region(cell.begin_shapes_rec(index(layout, tech, name)))


def texts(layout, cell, tech, name):
    return db.Texts(cell.begin_shapes_rec(index(layout, tech, name)))


def steps(layout, value, what):
    """A length in um as a whole number of the file's database units."""
    count = value / layout.dbu
    if abs(count - round(count)) > 1e-6:
        raise CheckError(f"the {what} of {value} um is not a whole number of {layout.dbu} um database units")
    return int(round(count))


def um(layout, value, halves=False):
    value = value * layout.dbu / (2 if halves else 1)
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def where(layout, box):
    return f"({um(layout, box.left)}, {um(layout, box.bottom)})-({um(layout, box.right)}, {um(layout, box.top)}) um"
