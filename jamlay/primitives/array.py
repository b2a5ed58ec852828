"""Rows of transistor units and dummies on Metal2 buses, strapped on Metal3 and ringed, for the pair and the mirror."""

from dataclasses import dataclass

from .. import tech
from . import unit
from .guardring import GuardRing

BUS_WIDTH = 0.38
BUS_PITCH = 0.68
UNIT_GAP = 0.30
ROW_GAP = 0.60
CLEARANCE = 0.40


def subcircuit(name, device, w, l, fingers, rows, nets, ports):
    """One instance per unit in row order, dummies with drain, source and gate tied off, and the ring's tie."""
    bulk = tech.DEVICES[device]["bulk"]
    size = f"w={round(w * fingers, 4):g}u l={l:g}u ng={fingers}"
    lines, count = [], {kind: 0 for kind in [*nets, "D"]}
    for row in rows:
        for kind in row:
            count[kind] += 1
            if kind == "D":
                lines.append(f"XD{count[kind]} s {bulk} s {bulk} {device} {size}")
            else:
                drain, gate = nets[kind]
                lines.append(f"X{kind}{count[kind]} {drain} {gate} s {bulk} {device} {size}")
    ring = GuardRing(name + "_ring", "ptap" if bulk == "vss" else "ntap", (0, 0, 10, 10))
    body = "\n".join(lines) + "\n" + ring.netlist()
    return f".subckt {name} {' '.join(ports)} {bulk}\n{body}.ends {name}\n"


@dataclass(frozen=True)
class UnitArray:
    """Units of `fingers` gates each, finger width `w` and length `l` in um, placed as `rows` gives them.

    `nets` gives the drain and gate net of every unit kind but the dummy D. `below` lists the
    buses under a row from the top down and `above` the gate buses over it from the bottom up.
    `straps` places each net's Metal3 straps as (side, track), track 0 lying 0.6 um outside the
    ring and each further track one bus pitch out.
    """

    name: str
    device: str
    w: float
    l: float
    fingers: int
    rows: list
    nets: dict
    below: list
    above: list
    straps: dict

    def build(self, layout, prefix=""):
        import klayout.db as db

        from .. import pcells, route

        cell = layout.create_cell(self.name)
        device = pcells.transistor(layout, self.device, round(self.w * self.fingers, 4), self.l, self.fingers)
        columns, gates, width = unit.geometry(layout, device)
        height = self.w
        pitch = width + UNIT_GAP
        bulk = tech.DEVICES[self.device]["bulk"]

        # vertical stack of one row, from the Activ bottom
        strap_top = height + tech.RULES["Gat.c"] + unit.STRAP_HEIGHT
        gate_buses = [strap_top + 0.30 + 0.145 + index * BUS_PITCH for index in range(len(self.above))]
        drain_buses = [-(0.55 + index * BUS_PITCH) for index in range(len(self.below))]
        row_top = gate_buses[-1] + BUS_WIDTH / 2
        row_bottom = drain_buses[-1] - BUS_WIDTH / 2
        bus_of = {net: [] for net in self.straps}
        for net, level in zip(self.below + self.above, drain_buses + gate_buses):
            bus_of[net].append(level)

        length = len(self.rows[0]) * pitch - UNIT_GAP
        buses = {net: [] for net in self.straps}
        dummy_gates = []
        device_box = db.DBox()
        offset = 0.0
        for row in self.rows:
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
                    left, right = route.span(centre, 0.16)
                    route.box(cell, "Metal1", left, pad[3] - 0.05, right, offset + gate_buses[-1])
                    for level in bus_of[self.nets[kind][1]]:
                        route.via(cell, "Metal1", "Metal2", centre, offset + level)

                # source and drain columns down to the bottom bus, via on their own bus
                for number, column in enumerate(columns):
                    column_x = column.center().x + x
                    net = "s" if kind == "D" or number % 2 == 0 else self.nets[kind][0]
                    left, right = route.span(column_x, 0.16)
                    route.box(cell, "Metal1", left, offset + drain_buses[-1], right, offset)
                    for level in bus_of[net]:
                        route.via(cell, "Metal1", "Metal2", column_x, offset + level)

            for net in buses:
                buses[net] += [offset + level for level in bus_of[net]]
            offset -= row_top - row_bottom + ROW_GAP

        # thick oxide and implants over the whole array
        grow = tech.RULES["TGO.c"] + 0.06
        oxide = device_box.enlarged(grow, grow)
        route.box(cell, "ThickGateOx", oxide.left, oxide.bottom, oxide.right, oxide.top)
        if bulk == "vdd":
            implant = device_box.enlarged(0.18, 0.18)
            route.box(cell, "pSD", implant.left, implant.bottom, implant.right, implant.top)

        # guard ring around everything drawn on Metal1 and below, the PCells' own oxide and wells included
        inner = db.DBox()
        for name in ("Activ", "GatPoly", "ThickGateOx", "pSD", "NWell", "Metal1"):
            inner += pcells.bbox(cell, layout.layer(*tech.LAYERS[name]))
        hole = inner.enlarged(CLEARANCE, CLEARANCE)
        ring = GuardRing(self.name + "_ring", "ptap" if bulk == "vss" else "ntap",
                         (hole.left, hole.bottom, hole.right, hole.top),
                         contents=(inner.left, inner.bottom, inner.right, inner.top))
        outer = ring.draw(cell, prefix=prefix)

        # dummy gates to the ring, so the dummies stay off
        for pad, leftmost in dummy_gates:
            if leftmost:
                route.box(cell, "Metal1", hole.left - ring.width / 2, pad[1], pad[2], pad[3])
            else:
                route.box(cell, "Metal1", pad[0], pad[1], hole.right + ring.width / 2, pad[3])

        # Metal2 buses out to the straps, Metal3 straps across the rows
        sides = {"left": (outer[0] - 0.6, -BUS_PITCH), "right": (outer[2] + 0.6, BUS_PITCH)}
        for net, places in self.straps.items():
            places = [sides[side][0] + track * sides[side][1] for side, track in places]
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
