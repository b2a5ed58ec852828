# Own layout rules

`rules/check.py` measures three rules on GDS files: the kit's latch-up rule
LU.b, the kit's wide-line spacing rules, and our own guard-ring rule from case
R9 of the design review. For every rule it prints the worst value and where it lies, and
it fails on any violation. It needs only `klayout.db` and the standard
library, so it runs in the project's Python and under `klayout -zz`.

`make rules` runs it after `make cells` on every cell in `library.cells` of
`signoff/primitives.toml`, and `make test` runs it after pytest. A listed cell
whose GDS is missing fails the target.

## Layers

The layer numbers are read at run time from the layer definitions of the
kit's KLayout DRC deck, by the deck's own names (`activ_drw`, `psd_drw`,
`nsd_block` and so on). A name that is missing, or defined twice with
different numbers, stops the run. The derived layers are the deck's common
derivations, which follow the SG13G2 Layout Rules (section 2, Layer Table,
for PWell, and section 5.11, nSD:block, for N+ Activ).

| Layer | Derivation |
|---|---|
| PWell | extent of the top cell, without PWell:block, NWell and the 1 nm edge of DigiSub |
| N+ Activ | Activ without pSD and nSD:block |
| P+ Activ | Activ under pSD |
| substrate tie | P+ Activ in PWell |
| well tie | N+ Activ in NWell |
| N+ Activ outside NWell | N+ Activ in PWell |
| NMOS gate | GatPoly over Activ, outside NWell |
| PMOS gate | GatPoly over Activ, inside NWell |

## Rules

**LU.b** (SG13G2 Layout Rules, section 7.2.2, Additional Rules for Substrate
and NWell Ties). Every point of N+ Activ outside NWell must lie within
20 um of a substrate tie. We report the largest distance from a point of N+
Activ to its nearest tie. The ties are grown by a radius r, with every edge
swept outwards by r and a sector of a circle of radius r on every convex
corner. The radius is doubled from 20 um until the grown ties cover all N+
Activ and then bisected to 1 nm. The sectors are polygons inscribed in their
arcs to within 0.25 nm, so the figure can read high by at most 1.25 nm and
never reads low. A figure of exactly 20.000 um passes.

Note that the kit's deck flags only N+ Activ shapes that no tie reaches
within 20 um at all. It grows the ties by 20 um in octagon steps and keeps the
N+ shapes that do not touch the grown ties, so an N+ area that starts at
19.9 um and ends at 20.05 um passes there and fails here (case `lu_b_past`).

**Wide-line spacing** (sections 5.16, Metal1, 5.17, Metal(n=2-5), and 5.25,
TopMetal2). The space beside a wide line, over a parallel run longer than the
run threshold, must be at least:

| Rule | Layer | Line wider than (um) | Run more than (um) | Space at least (um) |
|---|---|---|---|---|
| M1.e | Metal1 | 0.30 | 1.0 | 0.22 |
| M2.e to M5.e | Metal2 to Metal5 | 0.39 | 1.0 | 0.24 |
| M1.f, M2.f to M5.f | Metal1 to Metal5 | 10.0 | 10.0 | 0.60 |
| TM2.bR | TopMetal2 | 5.0 | 50.0 | 5.0 |

We derive them as the kit's deck does. The wide part of a layer is what
remains after shrinking it by half the width and growing it back, so a line of
exactly 0.30 um is not wide. The space is measured from any shape of the layer
to the wide part, Euclidean and shielded, between edges whose projection on
each other is at least the run plus 1 nm. TM2.bR is a recommended rule in the
kit and, as there, shapes under IND are not counted as wide. We report the
least space found within five times the limit, or that there is none.

**Guard rings** (`ring`). Every NMOS gate must lie inside a hole of the
merged substrate ties, and every PMOS gate inside a hole of the well ties in
its own NWell. A ring with a gap of one grid step has no hole, so the gates
inside it fail. We report the number of gates, how many lie outside a closed
ring and the first of them (lowest left edge). The case `ring_nmos_outside`
is the fault of case R9, an NMOS beside a closed ring: it meets LU.b and fails
this rule.

## Running it

    make rules                                      # every cell of library.cells
    make rules CELLS="ring_ptap ring_ntap"     # some of them
    .venv/bin/python rules/check.py build/gds/ring_ptap.gds
    klayout -zz -r rules/check.py -rd gds=build/gds/ring_ptap.gds,build/gds/ring_ntap.gds
    klayout -zz -r rules/check.py -rd library=signoff/primitives.toml -rd cells=ring_ptap

`PDK_ROOT` must point at the kit. `make rules` uses the project's Python,
because KLayout alone takes about 4.6 s to start on this machine. Each file
gets a header line and one line per rule with its verdict, figure, limit and
place. Places are in um in the coordinates of the top cell.

    build/gds/ring_ptap.gds: top cell ring_ptap, 0.03 s
      LU.b   pass     1.235 um  farthest N+ Activ from a substrate tie, limit 20.000 um, at ring_ptap (0.564, 0.314)
      M1.e   pass            -  none closer than 1.100 um beside a line wider than 0.300 um
      ring   pass       1 gate  none outside a closed ring (1 NMOS, 0 PMOS)

The exit status is 0 when every rule holds in every file, 1 when a rule is
broken, and 2 when a file could not be checked: a missing file, a file that
is not a layout, a layout without exactly one top cell, a kit layer that can't
be resolved, `PDK_ROOT` unset, an unreadable configuration, or any error
inside the script.

## Tests

`tests/test_rules.py` writes the layouts of `tests/cases/rules_cases.py` into
a temporary folder and runs the script on them. Every spacing class has a case
5 nm inside and 5 nm past its limit with the width and run 5 nm past their
thresholds, one exactly at the limit, and two at the smaller space that must
pass, one with the width exactly at its threshold and one with the run exactly
at its threshold. LU.b has N+ Activ ending 19.95, 20.00 and 20.05 um from a
tie, the same off a corner of the tie, and an area under nSD:block. The
guard-ring cases cover closed rings, a one-grid gap in Activ and in pSD, a
device outside every ring, an NMOS in an ntap ring, a PMOS in a ptap ring and
a PMOS in a well of its own inside another well's ring. Worst values are
checked with the worse case placed first and last. Missing and garbled files,
layouts with no or two top cells, an unresolved kit layer and a broken
configuration must exit with 2.

As a second tool, the kit's own `run_drc.py` (tables latchup and metal1) is
run on three files. On one holding the LU.b and M1.e cases just past their
limits it flags LU.b and M1.e, as our script does, and on one holding both
cases just inside it flags neither. On `lu_b_past` it flags nothing, for the
reason given above.

## Results on the library

From `.venv/bin/python rules/check.py --library signoff/primitives.toml` on
2026-12-25, on every cell of `library.cells`. Every rule holds on every cell.

| Cell | LU.b farthest N+ (um) | M1.e least space (um) | M5.e and M5.f | Gates, all inside a closed ring |
|---|---|---|---|---|
| `diffpair_cc_n` | 7.815 | 0.960 | no wide line | 24 NMOS |
| `diffpair_id_p` | no N+ outside NWell | none within 1.1 | no wide line | 20 PMOS |
| `ring_ptap` | 1.235 | none within 1.1 | none within 1.2 | 1 NMOS |
| `ring_ntap` | no N+ outside NWell | none within 1.1 | none within 1.2 | 1 PMOS |
| `mirror_n_1to4` | 4.643 | 0.960 | no wide line | 14 NMOS |
| `rppd_serp_10k` | no N+ outside NWell | 0.590 | no wide line | none |
| `cmim_array_1p` | no N+ outside NWell | no wide line | none within 1.2 and 3.0 | none |
| `pair_sweep` | 11.660 | 0.960 | no wide line | 144 NMOS, 140 PMOS |
| `ring_sweep` | 2.010 | 0.550 | none within 1.2 | 6 NMOS, 6 PMOS |
| `mirror_sweep` | 8.815 | 0.960 | no wide line | 239 NMOS, 248 PMOS |
| `cmim_sweep` | no N+ outside NWell | no wide line | none within 1.2 and 3.0 | none |
| `rppd_sweep` | no N+ outside NWell | 0.590 | no wide line | none |

No cell has a line wider than 0.39 um on Metal2 to Metal4 or TopMetal2. The
MIM arrays have Metal5 plates wider than 10 um, with no other Metal5 within
3 um. For the amplifier's size, an array of 6 by 8 copies of `pair_sweep`
(0.87 by 0.94 mm, 13632 gates), made by a short `klayout.db` script that is
not kept, took 8.6 s.
