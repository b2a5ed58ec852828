"""Rows of transistor units and dummies on Metal2 buses, strapped on Metal3 and ringed, for the pair, the mirror and the group."""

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


def source_of(terminals):
    """A unit kind's source net: its third net, or the shared source s."""
    return terminals[2] if len(terminals) > 2 else "s"


def per_row(buses, rows):
    """One bus list for each row, from a list for all rows or a list of lists."""
    if buses and isinstance(buses[0], (list, tuple)):
        if len(buses) != len(rows):
            raise ValueError(f"buses: {len(buses)} lists for {len(rows)} rows")
        return [list(row) for row in buses]
    return [list(buses)] * len(rows)


@dataclass(frozen=True)
class UnitArray:
    """Units of `fingers` gates each, finger width `w` and length `l` in um, placed as `rows` gives them.

    `nets` gives the drain and gate net of every unit kind but the dummy D, and a source net as
    a third entry where it is not the shared source s. Shorter rows are centred under the longest.
    `below` lists the buses under a row from the top down and `above` the gate buses over it
    from the bottom up, either once for all rows or as one list per row. `straps` places each
    net's Metal3 straps as (side, track), track 0 lying 0.6 um outside the ring and each further
    track one bus pitch out. A bus on the bulk gets no strap and ends on the ring instead.

    A dummy's drain and source sit on `dummy`. When that is the bulk, its gate joins its first
    column, so a dummy may stand anywhere in a row; otherwise the gate runs to the ring from the
    end of the row, where the dummy must then stand.

    An array whose units would lie farther from the ring than the latch-up rules allow is
    refused, naming `w` or `l` for one unit too large and `counted` for too many.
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
    dummy: str = "s"
    counted: str = "rows"

    def build(self, layout, prefix=""):
        import klayout.db as db

        from .. import pcells, route

        bulk = tech.DEVICES[self.device]["bulk"]
        every = [net for buses in per_row(self.below, self.rows) + per_row(self.above, self.rows) for net in buses]
        loose = [net for net in dict.fromkeys(every) if net not in self.straps and net != bulk]
        if loose:
            raise ValueError(f"straps: buses of {', '.join(loose)} have no strap and are not on the bulk")

        cell = layout.create_cell(self.name)
        device = pcells.transistor(layout, self.device, round(self.w * self.fingers, 4), self.l, self.fingers)
        columns, gates, width = unit.geometry(layout, device)
        activ = pcells.bbox(device, layout.layer(*tech.LAYERS["Activ"]))
        height = self.w
        pitch = width + UNIT_GAP

        # vertical stack of each row, from the Activ bottom
        strap_top = height + tech.RULES["Gat.c"] + unit.STRAP_HEIGHT
        stacks = []
        for below, above in zip(per_row(self.below, self.rows), per_row(self.above, self.rows)):
            gate_buses = [strap_top + 0.30 + 0.145 + index * BUS_PITCH for index in range(len(above))]
            drain_buses = [-(0.55 + index * BUS_PITCH) for index in range(len(below))]
            row_top = gate_buses[-1] + BUS_WIDTH / 2 if gate_buses else strap_top
            row_bottom = drain_buses[-1] - BUS_WIDTH / 2 if drain_buses else 0.0
            # a net may have buses on both sides of a row (a diode), and each side has its own vias
            bus_of, gate_bus_of = {}, {}
            for net, level in zip(below, drain_buses):
                bus_of.setdefault(net, []).append(level)
            for net, level in zip(above, gate_buses):
                gate_bus_of.setdefault(net, []).append(level)
            stacks.append((gate_buses, drain_buses, row_top, row_bottom, bus_of, gate_bus_of))

        longest = max(len(row) for row in self.rows)
        length = longest * pitch - UNIT_GAP
        buses = {net: [] for net in self.straps}
        dummy_gates = []
        dummy_ties = []
        device_box = db.DBox()
        actives = []
        offset = 0.0
        for row_number, row in enumerate(self.rows):
            gate_buses, drain_buses, _, row_bottom, bus_of, gate_bus_of = stacks[row_number]
            shift = tech.snap((longest - len(row)) * pitch / 2)
            for index, kind in enumerate(row):
                x = shift + index * pitch
                pcells.place(cell, device, x, offset)
                device_box += db.DBox(x, offset, x + width, offset + height)
                actives.append((x + activ.left, offset + activ.bottom, x + activ.right, offset + activ.top))

                # gate strap and contacts
                pad, top = unit.strap(cell, gates, x, offset, height)
                device_box += db.DBox(gates[0].left + x, offset, gates[-1].right + x, top)

                # gate riser to the top bus, via on its own bus
                centre = x + width / 2
                if kind == "D" and self.dummy == bulk:
                    dummy_ties.append((pad, columns[0].moved(db.DVector(x, offset))))
                elif kind == "D":
                    dummy_gates.append((pad, index == 0))
                else:
                    left, right = route.span(centre, 0.16)
                    route.box(cell, "Metal1", left, pad[3] - 0.05, right, offset + gate_buses[-1])
                    for level in gate_bus_of.get(self.nets[kind][1], []):
                        route.via(cell, "Metal1", "Metal2", centre, offset + level)

                # source and drain columns down to the bottom bus, via on their own bus
                for number, column in enumerate(columns):
                    column_x = column.center().x + x
                    if kind == "D":
                        net = self.dummy
                    else:
                        net = self.nets[kind][0] if number % 2 else source_of(self.nets[kind])
                    left, right = route.span(column_x, 0.16)
                    route.box(cell, "Metal1", left, offset + drain_buses[-1], right, offset)
                    for level in bus_of.get(net, []):
                        route.via(cell, "Metal1", "Metal2", column_x, offset + level)

            for net in [*bus_of, *gate_bus_of]:
                buses.setdefault(net, [])
            for net in buses:
                buses[net] += [offset + level for level in bus_of.get(net, []) + gate_bus_of.get(net, [])]
            if row_number + 1 < len(self.rows):
                offset -= stacks[row_number + 1][2] - row_bottom + ROW_GAP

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

        # latch-up: the ring is the only tie, so every unit must lie within LU.a or LU.b of it
        unit.within_reach(actives, (hole.left, hole.bottom, hole.right, hole.top), bulk,
                          len(self.rows), max(len(row) for row in self.rows), self.counted)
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

        # dummies on the bulk: the gate pad down to the first column
        for pad, column in dummy_ties:
            route.box(cell, "Metal1", column.left, column.center().y, column.right, pad[3])
            route.box(cell, "Metal1", column.left, pad[1], pad[2], pad[3])

        # buses on the bulk end on both sides of the ring, through a via onto its Metal1
        ends = (hole.left - ring.width / 2, hole.right + ring.width / 2)
        for level in buses.get(bulk, []):
            route.box(cell, "Metal2", ends[0] - BUS_WIDTH / 2, level - BUS_WIDTH / 2, ends[1] + BUS_WIDTH / 2, level + BUS_WIDTH / 2)
            for end in ends:
                route.via(cell, "Metal1", "Metal2", end, level)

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
                route.label(cell, "Metal3", route.pin(prefix, net, bulk == "vss"), strap, (low + high) / 2)
        return cell
