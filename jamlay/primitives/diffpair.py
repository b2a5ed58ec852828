"""Differential pair: interdigitated (ABAB) or common-centroid (ABBA rows) in its own guard ring."""

from dataclasses import dataclass

from .. import sizes, tech
from ..sizes import SizeError
from . import unit
from .guardring import GuardRing

PORTS = ["d1", "d2", "g1", "g2", "s"]
BUS_WIDTH = 0.38
BUS_PITCH = 0.68
UNIT_GAP = 0.30
ROW_GAP = 0.60
CLEARANCE = 0.40


@dataclass(frozen=True)
class DiffPair:
    """Units of `fingers` gates each; `units` units per side, finger width `w` and length `l` in um."""

    name: str
    device: str = "sg13_hv_nmos"
    w: float = 4.0
    l: float = 1.0
    fingers: int = 2
    units: int = 4
    style: str = "cc"

    def __post_init__(self):
        sizes.device(self.device)
        sizes.count("fingers", self.fingers, 2)
        if self.fingers % 2:
            raise SizeError(f"fingers: {self.fingers} is odd; a unit needs an even count so that its source is outermost")
        sizes.transistor(self.device, self.w * self.fingers, self.l, self.fingers)
        sizes.count("units", self.units, 1)
        if self.style not in ("cc", "id"):
            raise SizeError(f"style: {self.style!r} is not cc (common centroid) or id (interdigitated)")
        if self.style == "cc" and self.units % 2:
            raise SizeError(f"units: {self.units} is odd; a common-centroid pair needs an even count per side")

    @property
    def bulk(self):
        return tech.DEVICES[self.device]["bulk"]

    @property
    def ring_kind(self):
        return "ptap" if self.bulk == "vss" else "ntap"

    def rows(self):
        """Unit order in each row, dummies (D) at both ends."""
        if self.style == "id":
            return ["D" + "AB" * self.units + "D"]
        first = ("ABBA" * self.units)[: self.units]
        second = first.translate(str.maketrans("AB", "BA"))
        return ["D" + first + "D", "D" + second + "D"]

    # Netlist
    def devices(self):
        total = round(self.w * self.fingers, 4)
        size = f"w={total:g}u l={self.l:g}u ng={self.fingers}"
        nets = {"A": ("d1", "g1"), "B": ("d2", "g2")}
        lines, count = [], {"A": 0, "B": 0, "D": 0}
        for row in self.rows():
            for kind in row:
                count[kind] += 1
                if kind == "D":
                    lines.append(f"XD{count[kind]} s {self.bulk} s {self.bulk} {self.device} {size}")
                else:
                    drain, gate = nets[kind]
                    lines.append(f"X{kind}{count[kind]} {drain} {gate} s {self.bulk} {self.device} {size}")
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
        gate_buses = [strap_top + 0.30 + 0.145 + index * BUS_PITCH for index in range(2)]
        # Each drain bus runs between two source buses, so d1 and d2 see the same neighbours
        # and the lower row's gate buses never couple to a drain of the row above.
        drain_buses = [-(0.55 + index * BUS_PITCH) for index in range(5)]
        row_top = gate_buses[-1] + BUS_WIDTH / 2
        row_bottom = drain_buses[-1] - BUS_WIDTH / 2
        bus_of = {"s": drain_buses[0::2], "d1": drain_buses[1:2], "d2": drain_buses[3:4],
                  "g1": gate_buses[0:1], "g2": gate_buses[1:2]}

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

                # gate riser to the top bus, via on its own bus
                centre = x + width / 2
                if kind == "D":
                    dummy_gates.append((pad, index == 0))
                else:
                    gate_net = "g1" if kind == "A" else "g2"
                    route.box(cell, "Metal1", centre - 0.08, pad[3] - 0.05, centre + 0.08, offset + gate_buses[-1])
                    for level in bus_of[gate_net]:
                        route.via(cell, "Metal1", "Metal2", centre, offset + level)

                # source and drain columns down to the bottom bus, via on their own bus
                for number, column in enumerate(columns):
                    column_x = column.center().x + x
                    if kind == "D" or number % 2 == 0:
                        net = "s"
                    else:
                        net = "d1" if kind == "A" else "d2"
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

        # guard ring around everything drawn on Metal1 and below, the PCells' own oxide and wells included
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

        # Side A's nets leave on the left and side B's on the right, in mirrored order, so both
        # drains run the same length past the ring and cross the same straps. The source leaves
        # on both sides.
        straps = {"s": [outer[0] - 0.6, outer[2] + 0.6],
                  "d1": [outer[0] - 0.6 - BUS_PITCH], "d2": [outer[2] + 0.6 + BUS_PITCH],
                  "g1": [outer[0] - 0.6 - 2 * BUS_PITCH], "g2": [outer[2] + 0.6 + 2 * BUS_PITCH]}
        for net in PORTS:
            places = straps[net]
            left = min(places + [-0.2])
            right = max(places + [length + 0.2])
            for level in buses[net]:
                route.box(cell, "Metal2", left - BUS_WIDTH / 2, level - BUS_WIDTH / 2, right + BUS_WIDTH / 2, level + BUS_WIDTH / 2)
            low, high = min(buses[net]), max(buses[net])
            for strap in places:
                for level in buses[net]:
                    route.via(cell, "Metal2", "Metal3", strap, level)
                route.box(cell, "Metal3", strap - BUS_WIDTH / 2, low - BUS_WIDTH / 2, strap + BUS_WIDTH / 2, high + BUS_WIDTH / 2)
                route.label(cell, "Metal3", route.pin(prefix, net), strap, (low + high) / 2)
        return cell
