"""Ratioed current mirror: reference and output units interleaved about a common centre, in its own guard ring."""

from dataclasses import dataclass

from .. import sizes, tech
from ..sizes import SizeError
from . import unit
from .guardring import GuardRing

PORTS = ["dref", "dout", "g", "s"]
LARGEST_RATIO = 16
BUS_WIDTH = 0.38
BUS_PITCH = 0.68
UNIT_GAP = 0.30
ROW_GAP = 0.60
CLEARANCE = 0.40


@dataclass(frozen=True)
class Mirror:
    """A 1:ratio mirror of units of `fingers` gates each, finger width `w` and length `l` in um."""

    name: str
    device: str = "sg13_hv_nmos"
    w: float = 2.0
    l: float = 2.0
    fingers: int = 2
    ratio: int = 4

    def __post_init__(self):
        sizes.device(self.device)
        sizes.count("fingers", self.fingers, 1)
        sizes.transistor(self.device, self.w * self.fingers, self.l, self.fingers)
        sizes.count("ratio", self.ratio, 1)
        if self.ratio > LARGEST_RATIO:
            raise SizeError(f"ratio: 1:{self.ratio} is above the largest of 1:{LARGEST_RATIO}")

    @property
    def bulk(self):
        return tech.DEVICES[self.device]["bulk"]

    @property
    def ring_kind(self):
        return "ptap" if self.bulk == "vss" else "ntap"

    def rows(self):
        """Unit order in each row: R reference, O output, D dummy.

        An even ratio puts the one reference unit in the middle of one row. An odd ratio has no
        middle place, so the mirror doubles to two reference and 2N output units in two rows,
        the second the first reversed, and the two reference units sit either side of the centre.
        """
        half = self.ratio // 2
        if self.ratio % 2 == 0:
            return ["D" + "O" * half + "R" + "O" * half + "D"]
        first = "O" * half + "R" + "O" * (half + 1)
        return ["D" + first + "D", "D" + first[::-1] + "D"]

    # Netlist
    def devices(self):
        total = round(self.w * self.fingers, 4)
        size = f"w={total:g}u l={self.l:g}u ng={self.fingers}"
        drains = {"R": "dref", "O": "dout"}
        lines, count = [], {"R": 0, "O": 0, "D": 0}
        for row in self.rows():
            for kind in row:
                count[kind] += 1
                if kind == "D":
                    lines.append(f"XD{count[kind]} s {self.bulk} s {self.bulk} {self.device} {size}")
                else:
                    lines.append(f"X{kind}{count[kind]} {drains[kind]} g s {self.bulk} {self.device} {size}")
        return lines

    def subcircuit(self):
        ring = GuardRing(self.name + "_ring", self.ring_kind, (0, 0, 10, 10))
        body = "\n".join(self.devices()) + "\n" + ring.netlist()
        return f".subckt {self.name} {' '.join(PORTS)} {self.bulk}\n{body}.ends {self.name}\n"

    # Layout
    def build(self, layout, prefix=""):
        import klayout.db as db

        from .. import pcells, route

        cell = layout.create_cell(self.name)
        device = pcells.transistor(layout, self.device, round(self.w * self.fingers, 4), self.l, self.fingers)
        columns, gates, width = unit.geometry(layout, device)
        height = self.w
        pitch = width + UNIT_GAP

        # vertical stack of one row, from the Activ bottom
        strap_top = height + tech.RULES["Gat.c"] + unit.STRAP_HEIGHT
        gate_bus = strap_top + 0.30 + 0.145
        # Both drain buses lie between two source buses, so dref and dout see the same neighbours.
        drain_buses = [-(0.55 + index * BUS_PITCH) for index in range(5)]
        row_top = gate_bus + BUS_WIDTH / 2
        row_bottom = drain_buses[-1] - BUS_WIDTH / 2
        bus_of = {"s": drain_buses[0::2], "dref": drain_buses[1:2], "dout": drain_buses[3:4], "g": [gate_bus]}

        rows = self.rows()
        length = len(rows[0]) * pitch - UNIT_GAP
        buses = {net: [] for net in PORTS}
        dummy_gates = []
        device_box = db.DBox()
        offset = 0.0
        for row in rows:
            for index, kind in enumerate(row):
                x = index * pitch
                pcells.place(cell, device, x, offset)
                device_box += db.DBox(x, offset, x + width, offset + height)

                # gate strap and contacts
                pad, top = unit.strap(cell, gates, x, offset, height)
                device_box += db.DBox(gates[0].left + x, offset, gates[-1].right + x, top)

                # gate riser to the gate bus
                centre = x + width / 2
                if kind == "D":
                    dummy_gates.append((pad, index == 0))
                else:
                    route.box(cell, "Metal1", centre - 0.08, pad[3] - 0.05, centre + 0.08, offset + gate_bus)
                    route.via(cell, "Metal1", "Metal2", centre, offset + gate_bus)

                # source and drain columns down past the last bus, via on their own bus
                for number, column in enumerate(columns):
                    column_x = column.center().x + x
                    if kind == "D" or number % 2 == 0:
                        net = "s"
                    else:
                        net = "dref" if kind == "R" else "dout"
                    route.box(cell, "Metal1", column_x - 0.08, offset + drain_buses[-1], column_x + 0.08, offset)
                    for level in bus_of[net]:
                        route.via(cell, "Metal1", "Metal2", column_x, offset + level)

            for net in PORTS:
                buses[net] += [offset + level for level in bus_of[net]]
            offset -= row_top - row_bottom + ROW_GAP

        # thick oxide and implants over the whole array
        grow = tech.RULES["TGO.c"] + 0.06
        oxide = device_box.enlarged(grow, grow)
        route.box(cell, "ThickGateOx", oxide.left, oxide.bottom, oxide.right, oxide.top)
        if self.bulk == "vdd":
            implant = device_box.enlarged(0.18, 0.18)
            route.box(cell, "pSD", implant.left, implant.bottom, implant.right, implant.top)

        # guard ring around everything drawn on Metal1 and below
        inner = db.DBox()
        for name in ("Activ", "GatPoly", "ThickGateOx", "pSD", "NWell", "Metal1"):
            inner += pcells.bbox(cell, layout.layer(*tech.LAYERS[name]))
        hole = inner.enlarged(CLEARANCE, CLEARANCE)
        ring = GuardRing(self.name + "_ring", self.ring_kind, (hole.left, hole.bottom, hole.right, hole.top),
                         contents=(inner.left, inner.bottom, inner.right, inner.top))
        outer = ring.draw(cell, prefix=prefix)

        # dummy gates to the ring, so the dummies stay off
        for pad, leftmost in dummy_gates:
            if leftmost:
                route.box(cell, "Metal1", hole.left - ring.width / 2, pad[1], pad[2], pad[3])
            else:
                route.box(cell, "Metal1", pad[0], pad[1], hole.right + ring.width / 2, pad[3])

        # The reference drain leaves on the left and the output drain on the right, each between
        # a source strap and a gate strap, so both run the same length past the ring.
        left, right = outer[0] - 0.6, outer[2] + 0.6
        straps = {"s": [left, right], "dref": [left - BUS_PITCH], "dout": [right + BUS_PITCH],
                  "g": [left - 2 * BUS_PITCH, right + 2 * BUS_PITCH]}
        for net in PORTS:
            places = straps[net]
            start = min(places + [-0.2])
            end = max(places + [length + 0.2])
            for level in buses[net]:
                route.box(cell, "Metal2", start - BUS_WIDTH / 2, level - BUS_WIDTH / 2, end + BUS_WIDTH / 2, level + BUS_WIDTH / 2)
            low, high = min(buses[net]), max(buses[net])
            for strap in places:
                for level in buses[net]:
                    route.via(cell, "Metal2", "Metal3", strap, level)
                route.box(cell, "Metal3", strap - BUS_WIDTH / 2, low - BUS_WIDTH / 2, strap + BUS_WIDTH / 2, high + BUS_WIDTH / 2)
                route.label(cell, "Metal3", route.pin(prefix, net), strap, (low + high) / 2)
        return cell
