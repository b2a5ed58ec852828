"""A cell of many primitives side by side, so that one DRC and one LVS run cover a spread of sizes."""

from dataclasses import dataclass

from .. import route, tech

GAP = 6.0
ROW_WIDTH = 160.0


def ports(netlist):
    """The port list of the first .subckt line of a primitive's subcircuit."""
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            return words[2:]
    raise ValueError("sweep: a member's subcircuit has no .subckt line")


def on_substrate(netlist):
    """Whether a member's vss is the substrate: a ptap tie of its own sits on it."""
    for line in netlist.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0].startswith("X") and words[-1] == "ptap1" and "vss" in words[1:-1]:
            return True
    return False


def lift_pins(layout, child, top, transform):
    """Move a member's labels and pin shapes into the top cell, where signoff looks for ports."""
    for name in tech.LAYERS:
        if not name.endswith((".label", ".pin")):
            continue
        index = route.layer(layout, name)
        moved = top.shapes(index)
        shapes = child.shapes(index)
        for shape in shapes.each():
            if shape.is_text():
                moved.insert(shape.dtext.transformed(transform))
            else:
                moved.insert(shape.dbox.transformed(transform))
        shapes.clear()


@dataclass(frozen=True)
class Sweep:
    """Members are primitives with distinct names; member i's pins are labelled and netted as m<i>_<pin>."""

    name: str
    members: tuple

    def __post_init__(self):
        from ..sizes import SizeError

        if not self.members:
            raise SizeError("members: a sweep cell needs at least one primitive")
        names = [member.name for member in self.members]
        if len(set(names)) != len(names):
            raise SizeError(f"members: names repeat in {names}")

    @staticmethod
    def prefix(index):
        return f"m{index}_"

    def pins(self):
        every = []
        for index, member in enumerate(self.members):
            netlist = member.subcircuit()
            for port in ports(netlist):
                name = route.pin(self.prefix(index), port, on_substrate(netlist))
                if name not in every:
                    every.append(name)
        return every

    def subcircuit(self):
        children = "".join(member.subcircuit() for member in self.members)
        lines = [f".subckt {self.name} {' '.join(self.pins())}"]
        for index, member in enumerate(self.members):
            netlist = member.subcircuit()
            nets = [route.pin(self.prefix(index), port, on_substrate(netlist)) for port in ports(netlist)]
            lines.append(f"X{index} {' '.join(nets)} {member.name}")
        return children + "\n".join(lines) + f"\n.ends {self.name}\n"

    def build(self, layout):
        import klayout.db as db

        cell = layout.create_cell(self.name)

        # rows filled left to right, each member's lower left corner on the row's baseline
        x = y = row_height = 0.0
        for index, member in enumerate(self.members):
            child = member.build(layout, prefix=self.prefix(index))
            box = child.dbbox()
            if x > 0 and x + box.width() > ROW_WIDTH:
                x, y = 0.0, y + row_height + GAP
                row_height = 0.0
            shift = db.DVector(tech.snap(x - box.left), tech.snap(y - box.bottom))
            cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(shift)))
            lift_pins(layout, child, cell, db.DTrans(shift))
            x += tech.snap(box.width() + GAP)
            row_height = max(row_height, box.height())
        return cell
