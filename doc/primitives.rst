Layout primitives
=================

Every primitive is a Python object that draws its cell on the PDK's own
SG13_dev PCells (nmosHV, pmosHV, ptap1, ntap1) and writes the matching SPICE
subcircuit from the same parameters. The sizes are checked when the object is
made, so a size that the kit can't draw stops with a message before any
geometry exists. Layout code runs in KLayout's own Python and imports only
``klayout.db`` and the standard library.

The library's reference cells are built by

.. code-block:: sh

   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r jamlay/build.py -rd root=.

which writes ``build/gds/CELL.gds`` and ``build/spice/CELL.spice`` for every
cell in ``jamlay/cells.py``. ``-rd cells=diffpair_cc_n,ring_ptap`` builds a
few of them, ``-rd out=DIR`` writes elsewhere, and ``-rd case=FILE -rd
entry=NAME`` builds one ``[[case]]`` of a TOML case file such as
``tests/cases/sizes.toml`` (``entry=A,B`` builds several). Every cell is drawn before the first file is
written, so a refused size leaves no file. The exit status is 0 when every cell
was written, 2 for a refused size and 1 for any other error (a case file that
can't be read, an unknown cell).

Differential pair
-----------------

``DiffPair`` places units of the kit's HV transistor in one row
(interdigitated, ``ABAB``) or two rows (common centroid, ``ABBA`` over
``BAAB``), with one dummy unit at each end of every row. A unit has an even
number of fingers so that its source columns are outermost and neighbouring
units share nothing but the source bus. The dummies have drain and source on
the shared source net and the gate on the bulk, so they conduct nothing. The drain buses of both sides run the full
length of the array on Metal2 and every unit drops to them through the same via
stack. Below each row the buses run in the order ``s``, ``d1``, ``s``,
``d2``, ``s``, so each drain bus lies between two source buses and sees the
same neighbours as the other, and no drain runs beside the gate buses of the
next row. Side A's nets leave the array on the left and side B's on the right,
in mirrored order, so both drains run the same length past the ring to their
Metal3 straps. The source leaves on both sides. The pair sits inside its own ring
(ptap for NMOS, ntap in NWell for PMOS), and the ring ties the bulk.

.. code-block:: python

   from jamlay.primitives.diffpair import DiffPair

   pair = DiffPair("input_pair", "sg13_hv_nmos", w=4.0, l=1.0, fingers=2, units=4, style="cc")
   cell = pair.build(layout)          # under klayout -zz, layout.technology_name = "sg13g2"
   netlist = pair.subcircuit()

.. list-table:: DiffPair parameters
   :header-rows: 1
   :widths: 14 14 72

   * - Parameter
     - Default
     - Meaning and limit
   * - ``device``
     - sg13_hv_nmos
     - ``sg13_hv_nmos`` or ``sg13_hv_pmos``, nothing else
   * - ``w``
     - 4.0
     - Finger width in um, at least 0.3 um and a multiple of 10 nm
   * - ``l``
     - 1.0
     - Gate length in um, at least 0.45 um (NMOS) or 0.4 um (PMOS), on the 5 nm grid
   * - ``fingers``
     - 2
     - Fingers per unit, even and at least 2
   * - ``units``
     - 4
     - Units per side, at least 1, even for a common-centroid pair
   * - ``style``
     - cc
     - ``cc`` (common centroid, two rows) or ``id`` (interdigitated, one row)

.. list-table:: DiffPair pins
   :header-rows: 1
   :widths: 14 86

   * - Pin
     - Function
   * - ``d1``, ``d2``
     - Drains of side A and side B
   * - ``g1``, ``g2``
     - Gates of side A and side B
   * - ``s``
     - Shared source (the tail)
   * - ``vss`` or ``vdd``
     - Bulk and ring (``vss`` for NMOS, ``vdd`` for PMOS)

The subcircuit has one instance per unit (``XA1``, ``XB1``, ``XD1`` and so on,
with ``w`` the unit's total width and ``ng`` its fingers), never an ``m=``
multiplier, and the ring's tie as the kit's ``ptap1`` or ``ntap1`` device. The
kit's KLayout LVS deck extracts the tie as a device, and signoff reads it as a
wire.


Guard rings
-----------

``GuardRing`` draws a closed ring of the kit's tap PCells around a hole given as
(left, bottom, right, top) in um, the hole being the ring's inner Activ edge.
A ptap ring ties the substrate to ``vss``. An ntap ring lies in its own NWell,
which it encloses by NW.e, and ties the well to ``vdd``. The ntap ring is 1 um
wide by default, so that the kit's deck accepts it under NBL.a, and the ptap
ring is 0.78 um wide. The top and bottom sides run the full width and the left
and right sides stop 0.3 um short of them, because the PCells' contact arrays
would otherwise come closer than Cnt.b at a corner. Plain tap diffusion fills
the gaps and Metal1 joins the four sides, so the ring is closed in Activ and in
Metal1.

.. list-table:: GuardRing parameters
   :header-rows: 1
   :widths: 14 14 72

   * - Parameter
     - Default
     - Meaning and limit
   * - ``kind``
     - (none)
     - ``ptap`` or ``ntap``
   * - ``hole``
     - (none)
     - Inner edge (left, bottom, right, top) in um, each side at least 1.38 um
   * - ``width``
     - 0.78 or 1.0
     - Ring width in um, at least 0.78 um (ptap) or 1.0 um (ntap)
   * - ``contents``
     - none
     - Box that must fit inside the hole, else the ring is refused

``RingedTransistor`` is one transistor of finger width ``w`` and length ``l``
(the kit's minimum when 0) inside its ring, with pins ``d g s`` and the ring's
net. The reference cells ``ring_ptap`` and ``ring_ntap`` are made of it,
because the kit's LVS deck needs a device inside the ring to see the ring tie
a body. The drain is taken up the full via stack to a pin on TopMetal1, so the
stack from Metal1 to TopMetal1 (``jamlay.route.stack``) goes through DRC and
LVS in every sign-off run. The gate and source pins are on Metal1.


Ratioed current mirror
----------------------

``Mirror`` is a 1:N current mirror of identical units of the kit's HV
transistor, with N from 1 to 16. The reference units (R) and the output units
(O) are placed about a common centre, and every row has one dummy unit (D) at
each end. When N is even, one row holds a single reference unit in the middle
with N/2 output units on either side, as in ``D O O R O O D`` for 1:4. When N
is odd there is no middle place for one reference unit, so the mirror is
doubled to two reference units and 2N output units in two rows, the second
row being the first reversed (``D O R O O D`` over ``D O O R O D`` for 1:3,
``D R O D`` over ``D O R D`` for 1:1). The ratio stays 1:N, and the two
reference units sit half a pitch either side of the centre, so the reference
and output groups share their centroid in both directions.

.. list-table:: Unit order
   :header-rows: 1
   :widths: 14 86

   * - Ratio
     - Rows
   * - 1:1
     - ``DROD`` over ``DORD``
   * - 1:2
     - ``DOROD``
   * - 1:3
     - ``DOROOD`` over ``DOOROD``
   * - 1:4
     - ``DOOROOD``
   * - 1:5
     - ``DOOROOOD`` over ``DOOOROOD``
   * - 1:8
     - ``DOOOOROOOOD``
   * - 1:16
     - ``DOOOOOOOOROOOOOOOOD``

The wiring follows the differential pair. Each unit's gates are strapped above
its Activ and rise on Metal1 to one Metal2 gate bus above the row. The source
and drain columns run down on Metal1 past five Metal2 buses below the row, in
the order ``s``, ``dref``, ``s``, ``dout``, ``s``, and every column drops to
its own bus through one Via1. Both drain buses therefore lie between two
source buses and see the same via stack from each unit. The reference drain
leaves the array on the left and the output drain on the right, each to a
Metal3 strap placed between a source strap on the inside and a gate strap on
the outside, so both drains run the same length past the ring and have the
same neighbours. The gate and the source leave on both sides.

The gate is a pin of its own and is not tied to ``dref`` inside the cell,
because the amplifier's load mirror has a low-voltage cascode whose gate sits
on the cascode's drain. The dummies have drain and source on ``s`` and the
gate on the bulk, so they conduct nothing. The whole mirror sits in its own
ring (ptap for NMOS, ntap in NWell for PMOS), which ties the bulk.

Any finger count is allowed, because every unit has its own diffusion. With an
odd count the drain column is outermost on the right. The first unit after the
left dummy then faces a source column where every other unit faces a drain
column 0.3 um away, which is a difference in Metal1 coupling only.

.. code-block:: python

   from jamlay.primitives.mirror import Mirror

   mirror = Mirror("bias_mirror", "sg13_hv_nmos", w=4.0, l=2.0, fingers=2, ratio=4)
   cell = mirror.build(layout)        # under klayout -zz, layout.technology_name = "sg13g2"
   netlist = mirror.subcircuit()

.. list-table:: Mirror parameters
   :header-rows: 1
   :widths: 14 14 72

   * - Parameter
     - Default
     - Meaning and limit
   * - ``device``
     - sg13_hv_nmos
     - ``sg13_hv_nmos`` or ``sg13_hv_pmos``, nothing else
   * - ``w``
     - 2.0
     - Finger width in um, at least 0.3 um and a multiple of 10 nm
   * - ``l``
     - 2.0
     - Gate length in um, at least 0.45 um (NMOS) or 0.4 um (PMOS), on the 5 nm grid
   * - ``fingers``
     - 2
     - Fingers per unit, a whole number of at least 1
   * - ``ratio``
     - 4
     - N of 1:N, a whole number from 1 to 16

.. list-table:: Mirror pins
   :header-rows: 1
   :widths: 14 86

   * - Pin
     - Function
   * - ``dref``
     - Drain of the reference units
   * - ``dout``
     - Drain of the output units
   * - ``g``
     - Gates of the reference and output units
   * - ``s``
     - Shared source, also the dummies' drain and source
   * - ``vss`` or ``vdd``
     - Bulk and ring (``vss`` for NMOS, ``vdd`` for PMOS)

The subcircuit has one instance per unit (``XR1``, ``XO1`` to ``XO4``,
``XD1`` and so on, with ``w`` the unit's total width and ``ng`` its fingers),
never an ``m=`` multiplier, and the ring's tie as the kit's ``ptap1`` or
``ntap1`` device. A ratio of 0, above 16 or not a whole number is refused
with a message that starts with ``ratio:``, and the transistor sizes are
checked as for the pair, except that one finger is allowed.

The sweep cell ``mirror_sweep`` holds 14 mirrors side by side and is signed
off with the reference cells, so that one DRC and one LVS run cover the range
of sizes below.

.. list-table:: Members of ``mirror_sweep``
   :header-rows: 1
   :widths: 12 24 16 16 16 16

   * - Member
     - Device
     - ``w`` (um)
     - ``l`` (um)
     - ``fingers``
     - ``ratio``
   * - 0
     - sg13_hv_nmos
     - 0.3
     - 0.45
     - 1
     - 1
   * - 1
     - sg13_hv_nmos
     - 1.0
     - 1.0
     - 2
     - 2
   * - 2
     - sg13_hv_nmos
     - 2.0
     - 2.0
     - 3
     - 3
   * - 3
     - sg13_hv_nmos
     - 0.5
     - 5.0
     - 2
     - 4
   * - 4
     - sg13_hv_nmos
     - 5.0
     - 0.5
     - 4
     - 5
   * - 5
     - sg13_hv_nmos
     - 1.0
     - 1.0
     - 8
     - 8
   * - 6
     - sg13_hv_nmos
     - 0.3
     - 0.45
     - 1
     - 16
   * - 7
     - sg13_hv_pmos
     - 0.3
     - 0.4
     - 1
     - 1
   * - 8
     - sg13_hv_pmos
     - 2.5
     - 1.0
     - 2
     - 2
   * - 9
     - sg13_hv_pmos
     - 1.0
     - 0.5
     - 5
     - 3
   * - 10
     - sg13_hv_pmos
     - 4.0
     - 2.0
     - 4
     - 4
   * - 11
     - sg13_hv_pmos
     - 0.8
     - 5.0
     - 1
     - 5
   * - 12
     - sg13_hv_pmos
     - 0.5
     - 0.4
     - 8
     - 8
   * - 13
     - sg13_hv_pmos
     - 1.0
     - 1.5
     - 2
     - 16


Group of matched transistors
----------------------------

``Group`` is a set of transistors of one size in one array that share
nothing but their bulk. Each unit kind, a capital letter other than D, has
its own drain, gate and source net, and the rows give the order of the units,
D standing for a dummy. The amplifier draws its cascode pairs, the bias
core's multi-output mirrors, its diodes and its single devices as groups
(``blocks`` in ``jamlay/tia/netlist.py``).

.. code-block:: python

   from jamlay.primitives.group import Group

   core = Group("bias_n", "sg13_hv_nmos", w=5.0, l=4.0, fingers=2, rows=("DBBABBPSD", "DTTTTD"),
                nets={"A": ("nbg", "nbg", "vss"), "B": ("b2", "nbg", "rb"), "P": ("pcas", "nbg", "vss"),
                      "S": ("vcp", "nbg", "vss"), "T": ("bt", "nbg", "vss")})
   cell = core.build(layout)          # under klayout -zz, layout.technology_name = "sg13g2"
   netlist = core.subcircuit()

A group is drawn by the same unit array as the pair and the mirror
(``jamlay/primitives/array.py``). Each unit's gates are strapped above its
Activ and rise on Metal1 to the gate buses over the row, and its source and
drain columns run down on Metal1 past the Metal2 buses under it, each column
dropping through one Via1 onto the bus of its own net. Where the pair has one
source ``s``, every kind of a group brings its own source, so each row gets a
bus for every net that its units use: the sources first, then the drains, both
in the order of the kinds, and the bulk last, next to the gate buses of the
row below. A net that is the drain of one kind and the source of another has
one bus. The gate and the drain of a diode are on separate buses above and
below the row, joined by their straps.

Rows may differ in length. A shorter row is centred under the longest to the
5 nm grid, so ``DTTTTD`` under ``DBBABBPSD`` sits one and a half unit pitches
in. A dummy has all four terminals on the bulk. Its gate pad is joined on
Metal1 to its first column and its columns drop to the bulk bus, so a dummy
may stand anywhere in a row. We put one at each end of a row, which gives the
end units the same neighbours as those in the middle. A single unit such as
``("S",)`` needs none. The bulk buses run across the array onto the left and
right sides of the ring, where one Via1 at each end ties them to the ring's
Metal1, and so does a gate bus on the bulk. A row without a dummy and without
a drain or source on the bulk has no bulk bus under it.

The group sits in its own ring, ptap for NMOS and ntap in its NWell for PMOS.
The ring's net is the bulk (``vss`` or ``vdd``), labelled on the ring's
Metal1. Every other port leaves on Metal3 straps outside the ring, as in the
pair. A net of one kind leaves on the left for the first, third and fifth
kind and on the right for the others, and a net that several kinds share
leaves on both sides, on the innermost track. In ``group_cascode_p`` this
puts ``d1`` and ``p1`` on the left and ``out`` and ``p2`` on the right at the
same tracks, with the shared gate ``vcp`` inside them on both sides. Note that
the well of a PMOS group is on its bulk port, so the level above may wire it
to any net. The amplifier puts the pair's cascodes in a well on ``tail`` and
the clamp in one on ``in``.

.. list-table:: Group parameters
   :header-rows: 1
   :widths: 14 86

   * - Parameter
     - Meaning and limit
   * - ``device``
     - ``sg13_hv_nmos`` or ``sg13_hv_pmos``, nothing else
   * - ``w``
     - Finger width in um, at least 0.3 um and a multiple of 10 nm
   * - ``l``
     - Gate length in um, at least 0.45 um (NMOS) or 0.4 um (PMOS), on the 5 nm grid
   * - ``fingers``
     - Fingers per unit, a whole number of at least 1
   * - ``rows``
     - One or more strings of unit kinds, D for a dummy, every kind placed at least once
   * - ``nets``
     - Drain, gate and source net of every kind, lower-case names

.. list-table:: Group pins
   :header-rows: 1
   :widths: 24 76

   * - Pin
     - Function
   * - every net of ``nets``
     - In the order of first use (drain, gate and source of each kind in turn), labelled on Metal3
   * - ``vss`` or ``vdd``
     - Bulk and ring (``vss`` for NMOS, ``vdd`` for PMOS). A drain, gate or source on this net is tied to the ring.

The subcircuit has one instance per unit in row order (``XA1``, ``XB1`` to
``XB4``, ``XD1`` and so on, with ``w`` the unit's total width and ``ng`` its
fingers), the dummies with all four terminals on the bulk, the ring's tie,
and never an ``m=``. A kind named D or not a capital letter, a kind without
three net names, a kind in a row without nets and a kind with nets in no row
are refused, each with a message that starts with ``nets:`` or ``rows:``.
The sizes are checked as for the mirror.

The reference cells are ``group_core_n``, shaped like the bias core's NMOS,
and ``group_cascode_p``, shaped like the pair's cascodes (see their
characterisation below). The sweep cell ``group_sweep`` holds the 16 groups
below (``GROUP_SWEEP`` in ``jamlay/cells.py``). ``odd_length_sweep`` also
holds three groups of one-finger units at odd multiples of 5 nm: an NMOS
group of 5.64/1.235 um in two unequal rows with a diode, a PMOS cascode pair
of 0.3/0.405 um and a single NMOS of 1/0.455 um.

.. list-table:: Members of ``group_sweep``
   :header-rows: 1
   :widths: 8 10 9 9 9 22 33

   * - Member
     - Device
     - ``w`` (um)
     - ``l`` (um)
     - ``fingers``
     - Rows
     - Shape
   * - 0
     - NMOS
     - 0.3
     - 0.45
     - 1
     - ``S``
     - single unit, no dummy
   * - 1
     - NMOS
     - 1.0
     - 1.235
     - 1
     - ``DABABD``
     - a source net for each kind
   * - 2
     - NMOS
     - 2.0
     - 1.0
     - 2
     - ``DBBABBD``, ``DCCD``
     - diode A with two mirror outputs, unequal rows
   * - 3
     - NMOS
     - 0.5
     - 5.0
     - 3
     - ``DAD``, ``DBD``, ``DAD``
     - B stacked on A (A's drain is B's source)
   * - 4
     - NMOS
     - 4.0
     - 0.5
     - 4
     - ``N``
     - single diode, source on the bulk
   * - 5
     - NMOS
     - 1.0
     - 2.0
     - 8
     - ``DADBD``
     - a dummy in the middle, B's gate on the bulk
   * - 6
     - NMOS
     - 0.6
     - 0.455
     - 1
     - ``DBBBABBBBPSD``, ``DTTTTD``
     - the bias core's shape, B's source on ``rb``
   * - 7
     - PMOS
     - 0.3
     - 0.4
     - 1
     - ``P``
     - single unit, no dummy
   * - 8
     - PMOS
     - 1.0
     - 0.405
     - 1
     - ``DABBAD``
     - sources on the bulk
   * - 9
     - PMOS
     - 2.0
     - 1.235
     - 1
     - ``DABABD``
     - cascode pair
   * - 10
     - PMOS
     - 5.0
     - 2.0
     - 2
     - ``DAVBND``, ``DRRRD``
     - the core's PMOS copies, unequal rows
   * - 11
     - PMOS
     - 0.8
     - 5.0
     - 5
     - ``C``
     - single diode
   * - 12
     - PMOS
     - 1.5
     - 1.0
     - 7
     - ``DTBD``, ``DBTD``
     - the start-up pull-up, B stacked on T
   * - 13
     - PMOS
     - 3.0
     - 0.5
     - 6
     - ``DFDCD``
     - F's source on the diode C
   * - 14
     - PMOS
     - 7.5
     - 0.5
     - 1
     - ``F``
     - the follower, drain on ``vss``, source on its own well
   * - 15
     - PMOS
     - 5.0
     - 0.4
     - 4
     - ``CC``
     - the input clamp, drain on ``vss``, source on ``in``

A fresh probe drew every group of the amplifier alone, C_filt and Cf without
dummies, and about 60 groups of shapes that no sweep cell held (one to eight
fingers, odd 5 nm lengths, rows of 1 to 62 units, dummies in mid-row, up to 12
kinds, stacked kinds, cross-coupled gates), and ran the kit's DRC decks, its
KLayout LVS deck and ``signoff run --only drc,lvs`` on them (2026-12-25,
scratch runs outside the repository). All of the amplifier's groups and MIM
arrays were clean. It found three faults, all mended:

- A group, pair or mirror whose units lie more than 20 um from its ring
  breaks LU.a (PMOS, found by the kit's deck) or LU.b (NMOS, found only by
  ``make rules``), because the ring is the array's only tie. A single
  unit of 40/38 um lies 20.14 um from it. The array now measures the
  farthest Activ from the ring's hole as it is drawn and refuses the size,
  naming ``w`` or ``l`` for one unit too large and ``rows``, ``ratio`` or
  ``units`` for too many (``tests/cases/latchup.toml``). The measure agrees
  with ``make rules`` within 5 nm on three cells up to 19.92 um
  (``tests/test_latchup.py``). ``RingedTransistor`` makes the same check.
- Net names that differ only in case (``out`` and ``oUt``) gave two nets in
  the layout and one in the kit's LVS deck. Net names are now refused unless
  they are lower case.
- A PMOS group with a drain on ``vss`` failed LVS inside a sweep cell, since
  its ``vss`` strap was labelled as the substrate (see Size sweeps). Members
  14 and 15 hold that case now.



Serpentine rppd array
---------------------

``Serpentine`` is a resistor made of straight segments of the kit's rppd
PCell (no bends, ``b = 0``), placed side by side and joined end to end by
Metal1 straps into a serpentine from ``a`` to ``b``. The strap after an odd
segment runs across the top heads and the strap after an even segment across
the bottom heads. One dummy segment of the same size stands at each end of the
row, with both heads tied to the dummy net (``vss`` unless given). A tap is a
pin on the strap after a given segment, so a tapped array gives ratios, and a
tap in the middle splits the array into two halves that can be matched.

The segments are 1 um apart, which leaves 0.6 um between the PCells'
SalBlocks (Sal.b asks for 0.42 um) and keeps their pSD and EXTBlock apart
too. Each dummy's heads reach out to a Metal1 bar beside it, and the two bars
meet in a third bar under the bottom heads. The array sits in a ptap ring,
0.5 um clear of everything the PCells draw, so that the EXTBlock keeps EXTB.c
(0.31 um) from the ring's pSD. The ring ties the substrate under the poly,
which is rppd's bulk terminal, to ``vss``. With dummies on ``vss`` the bars are
joined to the ring as well. All pins are labelled on Metal1, on the first
segment's bottom head (``a``), on the last segment's free head (``b``) and on
the middle of each tapped strap.

A target resistance ``r`` sets the segment length, and also the segment count
when ``segments`` is not given. The count is then the fewest segments of at
most ``longest`` um, and the length follows from the kit's sheet resistance at
tt and 27 C, its width offset and its contact resistance (see the
characterisation below), rounded to the 5 nm grid. The array is sized when the
object is made, so ``r`` needs ``PDK_ROOT`` to point at the kit.

.. code-block:: python

   from jamlay.primitives.resistor import Serpentine

   rf = Serpentine("rf", w=1.0, r=10000.0, segments=4, taps=(2,), tap_names=("m",))
   rf.segments, rf.l                  # 4 segments of 9.46 um
   divider = Serpentine("divider", w=2.0, segments=6, l=5.0, taps=(2, 4))
   cell = rf.build(layout)            # under klayout -zz, layout.technology_name = "sg13g2"
   netlist = rf.subcircuit()

.. list-table:: Serpentine parameters
   :header-rows: 1
   :widths: 14 14 72

   * - Parameter
     - Default
     - Meaning and limit
   * - ``w``
     - 1.0
     - Segment width in um, at least 0.5 um (Rppd.a) and on the 5 nm grid
   * - ``r``
     - none
     - Target resistance from ``a`` to ``b`` in Ohm at tt and 27 C, at least the
       resistance of the segment count at the minimum length. Give ``r`` or
       ``l``, not both
   * - ``segments``
     - none
     - Number of segments in series, at least 1. Set from ``r`` when not given
   * - ``l``
     - none
     - Segment length in um, at least 0.5 um (Rppd.e) and on the 5 nm grid.
       Set from ``r`` when not given
   * - ``taps``
     - ()
     - Rising segment numbers from 1 to ``segments`` - 1. Each tap is a pin on
       the strap after that segment
   * - ``tap_names``
     - t1, t2, ...
     - Pin names of the taps, in the same order
   * - ``dummy``
     - vss
     - Net of both heads of each dummy segment
   * - ``longest``
     - 10.0
     - Longest segment in um when ``r`` sets the count

.. list-table:: Serpentine pins
   :header-rows: 1
   :widths: 14 86

   * - Pin
     - Function
   * - ``a``, ``b``
     - Ends of the array, ``a`` at the first segment
   * - ``t1``, ``t2``, ... (or ``tap_names``)
     - Taps, in the order of ``taps``
   * - ``vss``
     - Bulk (the substrate under the poly) and ring
   * - the dummy net
     - Dummy segments, when it is not ``vss``

The subcircuit has one ``rppd`` instance per segment (``XR1`` to ``XRn``, with
``w``, ``l`` and ``b=0``), the dummies ``XD1`` and ``XD2`` with both ends on
the dummy net, the ring's ``ptap1`` tie, and no ``m=``. The nets between
segments are ``n1``, ``n2`` and so on, and a tapped strap carries its tap's
name. signoff's LVS reads this form as drawn. It drops the shorted dummies,
merges the segments in series between two pins and compares their width and
summed length within 1%. It does not compare resistor bodies, so the bulk
terminal is not matched. Magic extracts
every segment of ``rppd_serp_10k`` with ``w=1u l=9.46u b=0``, as in the
schematic. The kit's KLayout LVS deck also merges rppd in series when the
width and the bulk net agree, and ``make klvs`` matches both rppd cells (see
The kit's LVS deck).

The reference cell ``rppd_serp_10k`` is four segments of 1 x 9.46 um, about
10 kOhm, with the tap ``m`` after the second segment. It is the form planned
for the amplifier's feedback resistor Rf. The sweep cell ``rppd_sweep``
holds 15 arrays from 0.5 to 4 um wide, 0.5 to 50 um long and 1 to 16 segments,
with and without taps and all with dummies on ``vss``, two of them sized from
a target (``jamlay.cells.rppd_sweep``).


cap_cmim array
--------------

``CmimArray`` places ``rows`` x ``columns`` square units of the kit's cmim
PCell, each a cap_cmim from ``top`` to ``bot``, inside a ring of dummy units
of the same size. Every MIM of the array, dummies included, sits on one pitch
with the same gap to its neighbours, so each active unit sees the same
surroundings. The bottom plates lie on one Metal5 sheet under the whole array.
The top plates of the active units are joined by one TopMetal1 sheet that
covers them and the gaps between them. The dummies are covered by a TopMetal1
ring that lies TM1.b (1.64 um) clear of the sheet, and one TopVia1 beside each
outer dummy ties the ring down to the Metal5 sheet. Both plates of every dummy
are therefore on ``bot``, and signoff's LVS drops them as shorted dummies.

The sheet and the ring reach 0.1 um past the MIM edges they cover, so the gap
between MIMs is TM1.b plus twice that, 1.84 um. Units under 1.44 um get a
larger overhang, so that a sheet one unit wide still meets TM1.a, and a 1.145 um
unit has a gap of 2.14 um. The Metal5 sheet and the ring end 1.64 um past the
outer dummies. That holds the tie vias with TV1.c and TV1.d and keeps them
0.8 um from the dummy MIMs, which also meets the 1.17 um from Vmim to TopVia1
that Magic's own rules ask for. Inside a cell, Metal5 is one shape, and the
only space on TopMetal1 is the 1.64 um between the sheet and the ring, so the
wide-metal spacing rules have nothing else to measure. Note that the Metal5
sheet is wider than 10 um in every array but the smallest, so a neighbour that
runs beside it on Metal5 for more than 10 um must keep 0.6 um from it (M5.f).

.. code-block:: python

   from jamlay.primitives.capacitor import CmimArray

   array = CmimArray("c_filter", side=6.4, rows=4, columns=4)
   cell = array.build(layout)          # under klayout -zz, layout.technology_name = "sg13g2"
   netlist = array.subcircuit()

.. list-table:: CmimArray parameters
   :header-rows: 1
   :widths: 14 14 72

   * - Parameter
     - Default
     - Meaning and limit
   * - ``side``
     - 6.4
     - Unit side in um, from 1.145 um to 75 um, on the 5 nm grid
   * - ``rows``
     - 4
     - Rows of active units, at least 1
   * - ``columns``
     - 4
     - Columns of active units, at least 1
   * - ``dummies``
     - true
     - The ring of dummy units, its TopMetal1 and its ties. ``False`` draws the
       array without them (see below). Any value that is not a boolean is refused.

A square of 1.14 um meets MIM.a but has 1.2996 um² of MIM, under the
1.3 um² of MIM.f, and the kit's deck flags it. 1.145 um is the least side on
the grid that meets both. At 75 um a unit has 5625 um², the most that MIM.g
allows.

.. list-table:: CmimArray pins
   :header-rows: 1
   :widths: 14 86

   * - Pin
     - Function
   * - ``top``
     - Top plates of the active units, on TopMetal1 (the PLUS terminal of cap_cmim)
   * - ``bot``
     - Bottom plates, on Metal5. In the ringed form, both plates of every dummy and the TopMetal1 ring are on ``bot`` too.

The subcircuit has one cap_cmim instance per unit, ``XC1`` to ``XCn`` from
``top`` to ``bot`` and ``XD1`` onwards from ``bot`` to ``bot`` for the
dummies, each with the unit's ``w`` and ``l`` and never an ``m=``.

Array without dummies
~~~~~~~~~~~~~~~~~~~~~

A capacitor with no matching duty, such as the amplifier's C_filt, needs only
its value, and the ring more than triples the area of a small array.
``CmimArray(..., dummies=False)`` leaves out the dummy units, the TopMetal1
ring and the TopVia1 ties. The units then lie MIM.b (0.6 um) apart, because
no TopMetal1 has to pass between them. One TopMetal1 sheet covers the units
and the gaps with the same overhang as before (0.1 um, more on units under
1.44 um), and one Metal5 sheet ends MIM.c (0.6 um) past the outer units,
where the PCell's own Metal5 ends. The cell is therefore no larger than the
Metal5 enclosure of its MIMs. The ``bot`` label sits in that 0.6 um border,
clear of every MIM and of the top sheet, as it does in the ringed form. The cell has no TopVia1, so neither ``TIE_GAP`` nor Magic's 1.17 um
from Vmim to TopVia1 applies. The subcircuit holds only ``XC1`` to ``XCn``.

.. code-block:: python

   c_filt = CmimArray("c_filt", side=25.0, rows=4, columns=5, dummies=False)

The ringed form stays the default and is drawn exactly as before, so Cf keeps
it. C_filt moves to the plain form when the amplifier's layout is drawn. The
search's view (``jamlay/tia/view.py``) counts only units between two nets, so
both forms give it the same device.

Reference cells
~~~~~~~~~~~~~~~

The reference cell ``cmim_array_1p`` is 4 x 4 units of 6.4 um in a ring of 20
dummies, 50.88 um square (2588.8 um²). The sweep cell ``cmim_sweep`` holds the
13 arrays below side by side, with the pins of member i named ``mi_top`` and
``mi_bot``. Both passed DRC, LVS and extraction in ``signoff run
signoff/primitives.toml`` on 2026-12-25. The reference cell ``cmim_plain_1p``
holds the same 4 x 4 units without dummies and is 28.6 um square
(817.96 um²).

.. list-table:: Arrays in ``cmim_sweep``
   :header-rows: 1
   :widths: 25 25 25 25

   * - Member
     - Side (um)
     - Rows x columns
     - Gap (um)
   * - 0, 1
     - 1.145
     - 1 x 1, 2 x 3
     - 2.14
   * - 2, 3
     - 1.5, 2.0
     - 1 x 5, 3 x 1
     - 1.84
   * - 4, 5
     - 3.0, 4.0
     - 3 x 3, 2 x 4
     - 1.84
   * - 6, 7
     - 5.0, 7.5
     - 1 x 1, 2 x 2
     - 1.84
   * - 8, 9
     - 10, 15
     - 1 x 3, 2 x 1
     - 1.84
   * - 10, 11, 12
     - 25, 40, 75
     - 1 x 1, 1 x 2, 1 x 1
     - 1.84

The sweep cell ``cmim_plain_sweep`` holds the same sides without dummies
(``CMIM_PLAIN_SWEEP``), every gap 0.6 um, with member 10 in the form of
C_filt (4 x 5 units of 25 um). It passed DRC, LVS and extraction in the run of
``cmim_plain_1p`` given under Reference instances, and the kit's LVS deck and
our own rules in ``make klvs`` and ``make rules`` on 2026-12-25.

.. list-table:: Arrays in ``cmim_plain_sweep``
   :header-rows: 1
   :widths: 25 25 50

   * - Member
     - Side (um)
     - Rows x columns
   * - 0, 1
     - 1.145
     - 1 x 1, 2 x 3
   * - 2, 3
     - 1.5, 2.0
     - 1 x 5, 3 x 1
   * - 4, 5
     - 3.0, 4.0
     - 3 x 3, 2 x 4
   * - 6, 7
     - 5.0, 7.5
     - 1 x 1, 2 x 2
   * - 8, 9
     - 10, 15
     - 1 x 3, 2 x 1
   * - 10, 11, 12
     - 25, 40, 75
     - 4 x 5, 1 x 2, 1 x 1


Refused sizes
-------------

Each check names the parameter first (``w:``, ``l:``, ``units:``, ``hole:``
and so on) and then its limit, and the build exits with status 2. The cases in
``tests/cases/sizes.toml`` hold one size just past and one just inside each
limit, and ``tests/test_sizes.py`` builds every one of them through ``klayout
-zz``. Each refused size gets a run of its own, which must exit with 2, name
the parameter and its limit and write no file. The accepted sizes are drawn
together in one run, because every run spends about 2 s starting KLayout.

A size of the wrong kind is refused the same way before any arithmetic is
done on it. Every length, width, resistance and count goes through
``jamlay.sizes.number``, which takes only a finite real number and never a
string, a truth value, ``None``, nan or inf (``w: '2' is not a number``), and
counts must be whole numbers. The amplifier's size file is read with the same
check, and a refusal names the block and key (``design: [pair] w: '9.4' is
not a number``). ``tests/cases/design_sizes.toml`` holds such edits of
``design/tia.toml``, each run through the netlist generator, the bias rules
and the search's evaluator, which must all refuse it and write nothing.

The latch-up limit can only be judged once the array is drawn, so it is
measured in ``build`` and refused there, still before any file is written
(see Group of matched transistors).


Size sweeps
-----------

A reference cell checks one size. To cover a spread, each primitive also has a
sweep cell that places at least 12 instances of different kinds and sizes side
by side (``jamlay.primitives.sweep.Sweep``), and the sweep cells go through the
same DRC, LVS and extraction as the reference cells. Member ``i`` keeps its
own subcircuit, and its pins are renamed ``mi_PIN`` in the sweep's
subcircuit and labels. The labels are lifted into the sweep's top cell,
where signoff looks for ports. ``vss`` keeps its name because it is the
substrate, which joins every ptap ring anyway. That holds only for a member
with a ptap tie on ``vss``. In a PMOS group whose drain is on ``vss`` the net
is a wire of its own, so there it is renamed like any other pin
(``jamlay.primitives.sweep.on_substrate``).

.. list-table:: Sweep cells of the pair and the ring
   :header-rows: 1
   :widths: 18 82

   * - Cell
     - Members
   * - ``pair_sweep``
     - Six NMOS and six PMOS pairs, finger widths 0.3 to 10 um, lengths from
       the kit's minimum to 5 um, 2 to 8 fingers, 1 to 4 units a side, both
       styles (``jamlay/cells.py``, ``PAIR_SWEEP``)
   * - ``ring_sweep``
     - Six NMOS in ptap rings and six PMOS in ntap rings, widths 0.3 to 20 um,
       lengths from the kit's minimum to 10 um (``RING_SWEEP``)

The first run of ``ring_sweep`` failed M1.d on the two 0.3 um devices, whose
contact columns were too short on their own. ``RingedTransistor`` now
lengthens such a column downwards, away from the gate strap, to the rule's
area.

A unit of one or three fingers at a length that is an odd multiple of 5 nm has
its gate centre between two grid points. Its gate riser and the Via1 on it
were drawn about that centre with each edge snapped on its own, and the edges
rounded apart or together: ``Mirror("...", "sg13_hv_nmos", w=5.64, l=1.235,
fingers=1, ratio=8)`` gave 0.155 um of Metal1 (M1.a) and 0.185 um vias (V1.a)
in the kit's deck. ``jamlay.route`` now places a centred shape by snapping its
low edge and adding its exact size (``route.span``), in every via, via stack,
wire and riser. ``odd_length_sweep`` holds such units for every primitive that
draws transistor units: five mirrors of one and three fingers at 0.405, 0.455
and 1.235 um, two pairs, two ringed transistors and three groups
(``ODD_LENGTH_SWEEP``). ``tests/test_route.py`` holds the sizes of vias and
wires centred between grid points.


Reference instances
-------------------

The library's configuration ``signoff/primitives.toml`` signs off each
reference cell and each sweep cell alone, with the kit's DRC and LVS decks and
an extraction of its wiring capacitance. The figures below come from the
``signoff run signoff/primitives.toml`` inside ``HOME=$(mktemp -d) taskset -c
0,1 bash .ci/run`` on a clean clone of commit 6ab887e on 2026-12-25
(``build/signoff/primitives/report.json``), which ended ``SIGNOFF PASS``. The
rows of ``cmim_plain_1p`` and ``cmim_plain_sweep`` come from ``taskset -c 5-6
signoff run signoff/primitives.toml`` on 2026-12-25, which ended ``SIGNOFF
PASS`` and gave every other cell the figures in the table. The figures of
each characterisation row are in the primitive's own section below.

.. list-table:: Reference instances and sweep cells
   :header-rows: 1
   :widths: 18 50 16 16

   * - Cell
     - Contents
     - Area (um²)
     - Wiring (fF)
   * - ``diffpair_cc_n``
     - NMOS, 4 + 4 units of 8/1 um (2 fingers), ABBA over BAAB, in a ptap ring
     - 585.7
     - 81.9
   * - ``diffpair_id_p``
     - PMOS, 4 + 4 units of 6/0.5 um (2 fingers), ABAB, in an ntap ring
     - 362.1
     - 50.1
   * - ``ring_ptap``
     - one NMOS of 1 um at minimum length in a ptap ring
     - 18.2
     - 0.97
   * - ``ring_ntap``
     - one PMOS of 1 um at minimum length in an ntap ring
     - 30.9
     - 1.58
   * - ``mirror_n_1to4``
     - NMOS 1:4, units of 8/2 um (2 fingers), DOOROOD, in a ptap ring
     - 487.2
     - 57.9
   * - ``rppd_serp_10k``
     - four rppd segments of 1/9.46 um with a tap after the second, a dummy at each end, in a ptap ring
     - 203.3
     - 12.4
   * - ``cmim_array_1p``
     - 4 x 4 cap_cmim units of 6.4 um in a ring of 20 dummies
     - 2588.8
     - 61.1
   * - ``cmim_plain_1p``
     - the same 16 units without dummies
     - 818.0
     - 19.4
   * - ``pair_sweep``
     - 12 pairs (see Size sweeps)
     - 14965.8
     - 1010.5
   * - ``ring_sweep``
     - 12 ringed transistors
     - 3622.6
     - 44.0
   * - ``mirror_sweep``
     - 14 mirrors, NMOS and PMOS, ratios 1 to 16
     - 18098.2
     - 1267.2
   * - ``rppd_sweep``
     - 15 rppd arrays, widths 0.5 to 4 um, 1 to 16 segments
     - 18686.8
     - 290.5
   * - ``cmim_sweep``
     - 13 MIM arrays, units of 1.145 to 75 um
     - 122781.1
     - 990.2
   * - ``group_core_n``
     - NMOS group of 10/4 um units (2 fingers), DBBABBPSD over DTTTTD, in a ptap ring
     - 1907.9
     - 187.6
   * - ``group_cascode_p``
     - PMOS group of 10/0.5 um units (2 fingers), DABABABABD, in an ntap ring
     - 403.9
     - 50.6
   * - ``group_sweep``
     - 14 groups, NMOS and PMOS (see Group of matched transistors)
     - 11545.2
     - 487.1
   * - ``cmim_plain_sweep``
     - 13 MIM arrays without dummies, units of 1.145 to 75 um
     - 39882.7
     - 308.9

The rows of the groups come from ``taskset -c 2-4 signoff run
signoff/primitives.toml`` at commit 67c8541 on 2026-12-25, which also ended
``SIGNOFF PASS``. The
wiring figure is the sum of every extracted coupling capacitor of the
cell. The drains of both sides carry nearly the same wiring, as the table
below shows. It sums the extracted capacitors on each drain from the same run.
The earlier layout of commit 184ce83, with a single source bus between ``d1``
and ``d2``, gave in its ``signoff run`` of 2026-12-25
14.2 fF on ``d1`` and 15.8 fF on ``d2`` in ``diffpair_cc_n``, with 2.8 fF
from ``d2`` to ``g2``, because the ``d2`` bus of the upper row ran beside the
gate buses of the lower row. Shielding each drain bus with source buses costs
5 to 7 fF on each drain and 18% more area in ``diffpair_cc_n``, and about
4 fF on each drain and 15% more area in ``diffpair_id_p``.

.. list-table:: Drain wiring from the extraction, in fF
   :header-rows: 1
   :widths: 20 14 14 16 16 20

   * - Cell
     - ``d1``
     - ``d2``
     - ``d1`` to ``g1``
     - ``d2`` to ``g2``
     - ``d1`` to ``d2``
   * - ``diffpair_cc_n``
     - 21.31
     - 21.12
     - 1.79
     - 1.48
     - 0.19
   * - ``diffpair_id_p``
     - 12.95
     - 12.98
     - 0.68
     - 0.65
     - 0.16


Characterisation of the differential pairs
-------------------------------------------

The two reference pairs, ``diffpair_cc_n`` and ``diffpair_id_p``, each have
an offset row and a transconductance row in ``signoff/primitives.toml``. Both
rows are measured by one testbench per pair, ``benches/diffpair_cc_n.sp`` and
``benches/diffpair_id_p.sp``. The offset row takes 40 mismatch samples at the
typical corner, and the gm row is measured at tt, slow and fast without
mismatch.

Testbenches and bias
~~~~~~~~~~~~~~~~~~~~

Gate ``g1`` is held at a fixed common mode and both drains are held at a fixed
voltage by sources, so the drain currents are read from those sources. The tail
is an ideal current source in the testbench. A behavioural source drives ``g2``
to ``vcm`` plus a large gain times the difference of the drain currents, so
the operating point settles where the two currents are equal. The correction
is bounded to 0.5 V by a tanh, because a plain linear source converged to a
false solution with ``g2`` at hundreds of volts at the fast corner.

The loop actually holds the current difference at a small imposed value, and a
DC sweep sets it to -5, 0 and +5 uA. The 0 point gives the offset and the
slope between the outer points gives gm.

``offset_mv``
   ``v(g2) - v(g1)`` in mV at equal drain currents. For the NMOS pair it is
   positive when side B needs more gate drive than side A. For the PMOS pair
   more drive means a lower gate, so a weak side B shows up as ``g2`` below
   ``g1`` and a negative offset.

``gm_us``
   The slope of the drain-current difference over ``v(g2) - v(g1)`` at
   balance, in uS, with the sign chosen so that it is positive. With an ideal
   tail this equals the gm of one side, not twice it.

.. list-table:: Bias
   :header-rows: 1
   :widths: 20 16 16 16 32

   * - Pair
     - Current per side
     - ``g1``
     - Drains
     - Bulk and tail
   * - ``diffpair_cc_n``
     - 0.3 mA
     - 1.5 V
     - vdd - 1.0 V
     - bulk at ground, ideal 0.6 mA tail from ``s`` to ground
   * - ``diffpair_id_p``
     - 0.1 mA
     - 1.2 V
     - 1.0 V
     - bulk (NWell) at vdd, ideal 0.2 mA tail from vdd into ``s``

The NMOS current is the amplifier's input-pair current. Its drains sit one
PMOS diode drop below vdd, as on the amplifier's load mirror, and 1.5 V at the
gates leaves 0.32 to 0.43 V at the common source, which is room for a real
tail device with a VDSAT near 0.2 V. The PMOS drains sit about one NMOS diode
drop above ground, as on an NMOS mirror load. The PMOS pair has no counterpart in the amplifier yet, so
0.1 mA per side was chosen as a moderate current for its size. Both pairs stay
in saturation at every corner with more than 1 V to spare. The figures below
come from ``pytest tests/test_pelgrom.py -k saturated -s`` (2026-12-25), which
runs each testbench on the schematic at the three corners and requires
VDS - VDSAT of at least 0.1 V on a unit of each side.

.. list-table:: Operating point on the schematic, one unit of side A (side B is the same)
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Pair
     - Corner
     - Source (V)
     - abs VDS (V)
     - abs VDSAT (V)
   * - ``diffpair_cc_n``
     - tt, 3.3 V, 27 C
     - 0.373
     - 1.927
     - 0.334
   * - ``diffpair_cc_n``
     - slow, ss, 3.0 V, 85 C
     - 0.319
     - 1.681
     - 0.377
   * - ``diffpair_cc_n``
     - fast, ff, 3.6 V, -40 C
     - 0.427
     - 2.173
     - 0.292
   * - ``diffpair_id_p``
     - tt, 3.3 V, 27 C
     - 2.484
     - 1.484
     - 0.279
   * - ``diffpair_id_p``
     - slow, ss, 3.0 V, 85 C
     - 2.440
     - 1.440
     - 0.304
   * - ``diffpair_id_p``
     - fast, ff, 3.6 V, -40 C
     - 2.513
     - 1.513
     - 0.252

Offset limit
~~~~~~~~~~~~

The kit draws mismatch for every instance of ``sg13_hv_nmos`` and
``sg13_hv_pmos`` separately (``sg13g2_moshv_mod_mismatch.lib``). The threshold
shift and the mobility factor scale with the instance's area, and width and
length get an absolute spread.

.. math::

   \sigma_{VT} = \frac{\mathrm{delvto\_mm}}{\sqrt{W L}}, \quad
   \sigma_{\mu}/\mu = \frac{\mathrm{factuo\_mm}}{\sqrt{W L}}, \quad
   \sigma_W = \mathrm{dw\_mm}, \quad \sigma_L = \mathrm{dl\_mm}

Here W is the instance's total width over all its fingers and W L is in um².
The values are read from ``sg13g2_moshv_mismatch.lib`` by ``jamlay.pelgrom``,
which also checks that the subcircuit applies them in exactly these forms and
raises an error on a missing file or a value it can't parse.

.. list-table:: Kit mismatch parameters, 1 sigma per instance
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Device
     - delvto_mm (V um)
     - factuo_mm (um)
     - dw_mm (m)
     - dl_mm (m)
   * - ``sg13_hv_nmos``
     - 0.007
     - 0.005
     - 3e-9
     - 3e-9
   * - ``sg13_hv_pmos``
     - 0.0045
     - 0.004
     - 3e-9
     - 3e-9

A side is N instances in parallel at the same gate and source, so its
effective shift is the mean of N independent draws. The offset is the
difference of the two sides, which gives a factor 2/N on the variance. The
mobility and width terms change the current, and enter the offset through
ID/gm. The length term uses dVGS/dL at constant current, which also contains
the threshold's change with length.

.. math::

   \sigma_{os}^2 = \frac{2}{N} \left[ \sigma_{VT}^2
     + \left(\frac{I_D}{g_m}\right)^2 \left( (\sigma_\mu/\mu)^2 + (\sigma_W/W)^2 \right)
     + \left(\frac{\partial V_{GS}}{\partial L}\, \sigma_L\right)^2 \right]

``jamlay.pelgrom`` takes gm/ID and dVGS/dL from a nominal operating point of one
unit at the testbench bias at tt, with copies of the unit at l - 5 nm and l + 5
nm at the same source voltage. For the PMOS pair at L = 0.5 um, dVGS/dL is
0.70 mV/nm against 0.37 mV/nm from 1/L in the current alone, so the roll-off of
the threshold doubles the length term. Leaving it out makes the hand figure
about 15% low for that pair. At L = 1 um the NMOS slope is 0.243 mV/nm against
0.207 mV/nm.

The schematic has four instances of two fingers per side. Magic extracts every
finger as its own instance, so the extracted netlist has eight instances of
half the width. The area terms are the same either way. The width term grows by
the square root of 2, and the length term shrinks by the same factor.

.. list-table:: Hand offset, 1 sigma, from ``python -m jamlay.pelgrom`` (2026-12-25)
   :header-rows: 1
   :widths: 24 12 12 12 10 10 10 10

   * - Pair and instances
     - gm/ID (1/V)
     - dVGS/dL (mV/nm)
     - sigma (mV)
     - VT (mV)
     - mobility (mV)
     - W (mV)
     - L (mV)
   * - ``diffpair_cc_n``, 4 x 8/1 um per side
     - 4.833
     - 0.243
     - 1.843
     - 1.750
     - 0.259
     - 0.055
     - 0.515
   * - ``diffpair_cc_n``, 8 x 4/1 um per side
     - 4.833
     - 0.243
     - 1.808
     - 1.750
     - 0.259
     - 0.078
     - 0.364
   * - ``diffpair_id_p``, 4 x 6/0.5 um per side
     - 5.353
     - 0.701
     - 2.383
     - 1.837
     - 0.305
     - 0.066
     - 1.486
   * - ``diffpair_id_p``, 8 x 3/0.5 um per side
     - 5.353
     - 0.701
     - 2.140
     - 1.837
     - 0.305
     - 0.093
     - 1.051

signoff's ``3sigma`` statistic gives the two ends of mean ± 3 s over the 40
samples, where s is the sample standard deviation about the sample mean. The
offset is signed, so each row has min = -L and max = +L. Both ends must then
lie inside the band, which means that abs(mean) + 3 s must not exceed L. A lone
max would pass any negative lower end, and signoff fails a figure that meets a
lone max only by its sign.

With 40 samples, s has a relative spread of about 11% and the mean a spread of
sigma/sqrt(40). We set L = k sigma, where k is the 99th percentile of
(abs(mean) + 3 s)/sigma for 40 normal samples. ``jamlay.pelgrom.allowance``
computes it by integrating over the chi distribution of s, and gets k = 3.955.
A pair whose true sigma equals the hand figure therefore passes 99 runs in 100.
A pair with twice the hand sigma lands near 6.2 times the hand figure and
fails. The larger of the two hand figures per pair is used, which is the
schematic's.

.. list-table:: Offset limits, from ``python -m jamlay.pelgrom`` (2026-12-25)
   :header-rows: 1
   :widths: 30 25 20 25

   * - Row
     - Hand sigma (mV)
     - k
     - L (mV)
   * - ``diffpair_cc_n_offset``
     - 1.843
     - 3.955
     - 7.3
   * - ``diffpair_id_p_offset``
     - 2.383
     - 3.955
     - 9.4

Transconductance range
~~~~~~~~~~~~~~~~~~~~~~

The hand model for gm is the inversion-coefficient form with no velocity
saturation or vertical-field mobility reduction:

.. math::

   \frac{g_m}{I_D} = \frac{1}{n U_T \left(\sqrt{IC + 0.25} + 0.5\right)}, \quad
   IC = \frac{I_D}{2 n \mu_0 C_{ox} U_T^2 \, (W/L)}

The zero-field mobility is the PSP model's ``uo`` scaled with temperature by
its ``stbeto`` exponent. Cox comes from ``toxo``, which the corner library
multiplies by 1.04 at ss and 0.96 at ff, and n = 1 + gamma/(2 sqrt(2 phiF + VSB)) comes
from ``nsubo`` with phiF at 300 K and VSB from the operating point table.
Velocity saturation, mobility reduction and series resistance only lower gm, so
this is a ceiling.

.. list-table:: Kit parameters for the hand model (``sg13g2_moshv_parm.lib``)
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Device
     - uo (m²/Vs)
     - stbeto
     - toxo (nm)
     - nsubo (m⁻³)
   * - ``sg13_hv_nmos``
     - 0.046687
     - 1.6942
     - 7.4256
     - 1.8552e23
   * - ``sg13_hv_pmos``
     - 0.018428
     - 1.6489
     - 6.945
     - 4.2268e23

.. list-table:: Hand ceiling at each corner
   :header-rows: 1
   :widths: 22 22 14 14 14 14

   * - Pair
     - Corner
     - n
     - IC
     - gm/ID (1/V)
     - gm (uS)
   * - ``diffpair_cc_n``, W/L = 32, 0.3 mA
     - tt, 27 C
     - 1.240
     - 26.0
     - 5.54
     - 1663
   * - ``diffpair_cc_n``
     - slow, ss, 85 C
     - 1.255
     - 25.3
     - 4.65
     - 1394
   * - ``diffpair_cc_n``
     - fast, ff, -40 C
     - 1.225
     - 27.3
     - 7.07
     - 2119
   * - ``diffpair_id_p``, W/L = 48, 0.1 mA
     - tt, 27 C
     - 1.287
     - 13.2
     - 7.21
     - 721
   * - ``diffpair_id_p``
     - slow, ss, 85 C
     - 1.323
     - 12.6
     - 6.00
     - 600
   * - ``diffpair_id_p``
     - fast, ff, -40 C
     - 1.256
     - 14.2
     - 9.22
     - 922

The maximum is the ceiling at the cold fast corner, where it is highest. A gm
above it means that the cell is wider or shorter than intended, or that the
testbench current is wrong. The minimum is two thirds of the ceiling at the
hot slow corner, where it is lowest. The two thirds come from the amplifier's
supply rejection budget (jamlay architecture, section Supply rejection), where
the stage gain A0 = 75 must stay at 50 or more for the PSRR row, so the input
pair may lose at most a third of its gm to everything the hand model leaves
out. The same rule is applied to the PMOS pair. Limits are rounded to
10 uS.

.. list-table:: gm limits
   :header-rows: 1
   :widths: 30 35 35

   * - Row
     - min (uS)
     - max (uS)
   * - ``diffpair_cc_n_gm``
     - 930 (2/3 of 1394)
     - 2120
   * - ``diffpair_id_p_gm``
     - 400 (2/3 of 600)
     - 920

The simulated gm is 0.81 to 0.89 of the ceiling for the NMOS pair and 0.65 to
0.80 for the PMOS pair, whose shorter channel loses more to velocity
saturation.

Note that the reference NMOS pair runs at gm/ID 4.8 at 0.3 mA per side, not at
the gm/ID of about 10 that the amplifier's input pair is planned for (jamlay
architecture, section The amplifier). The cell has 32 um per side and sits in
strong inversion (IC about 26), while the plan's first cut used 136 um per
side. At a fixed current gm grows roughly as
the square root of W in strong inversion, so the amplifier's pair needs about
four times this cell's width to reach gm/ID 10.

Results
~~~~~~~

Every offset figure is the row's figure, the larger end in size of mean ± 3 s
over 40 samples at tt. Sample sigma is s from the same run. Every run was made
with ``export PDK=ihp-sg13g2`` set.

.. list-table:: Offset, 40 samples at tt
   :header-rows: 1
   :widths: 16 12 10 10 10 10 32

   * - Pair
     - Netlist
     - Row figure (mV)
     - Mean (mV)
     - Sample sigma (mV)
     - Limit (mV)
     - Run
   * - ``diffpair_cc_n``
     - schematic
     - 4.745
     - 0.005
     - 1.580
     - ±7.3
     - ``signoff sim signoff/primitives.toml diffpair_cc_n --schematic``, 2026-12-25
   * - ``diffpair_cc_n``
     - extracted
     - -4.371
     - -0.022
     - 1.450
     - ±7.3
     - ``signoff run signoff/primitives.toml``, 2026-12-25
   * - ``diffpair_id_p``
     - schematic
     - 8.341
     - 0.029
     - 2.771
     - ±9.4
     - ``signoff sim signoff/primitives.toml diffpair_id_p --schematic``, 2026-12-25
   * - ``diffpair_id_p``
     - extracted
     - 7.739
     - 0.621
     - 2.373
     - ±9.4
     - ``signoff run signoff/primitives.toml``, 2026-12-25

The sample sigmas are 0.80 to 1.16 times the hand figures of the matching
instances, which is inside the spread expected of 40 samples.
``pytest tests/test_pelgrom.py`` holds the hand figure to a separate draw of 40
samples (seeds 1001 to 1040, schematic, tt) within ±35%. In its run on
2026-12-25 the
3 sigma of the samples was 5.949 mV against 5.530 mV by hand for
``diffpair_cc_n``, and 8.088 mV against 7.150 mV for ``diffpair_id_p``.

.. list-table:: gm of one side without mismatch, in uS
   :header-rows: 1
   :widths: 14 11 9 9 9 12 36

   * - Pair
     - Netlist
     - tt
     - slow
     - fast
     - Limits
     - Run
   * - ``diffpair_cc_n``
     - schematic
     - 1449.6
     - 1243.4
     - 1708.9
     - 930 to 2120
     - ``signoff sim signoff/primitives.toml diffpair_cc_n --schematic``, 2026-12-25
   * - ``diffpair_cc_n``
     - extracted
     - 1449.6
     - 1243.4
     - 1708.9
     - 930 to 2120
     - ``signoff run signoff/primitives.toml``, 2026-12-25
   * - ``diffpair_id_p``
     - schematic
     - 535.3
     - 480.5
     - 600.4
     - 400 to 920
     - ``signoff sim signoff/primitives.toml diffpair_id_p --schematic``, 2026-12-25
   * - ``diffpair_id_p``
     - extracted
     - 535.3
     - 480.5
     - 600.4
     - 400 to 920
     - ``signoff run signoff/primitives.toml``, 2026-12-25

Every row is met on both netlists.

What was not run
~~~~~~~~~~~~~~~~

The schematic figures come from ``signoff sim`` and the extracted ones from
``signoff run`` on the layout with shielded drain buses. Mismatch was simulated at tt only, as the rows ask,
and the pairs were not run at the corner crossings. The kit's mismatch model
draws an independent random shift for every instance, so gradients across the
array are not simulated, and the placement (common centroid or interdigitated)
has no effect on these figures. The extraction holds capacitance only, so
resistance in the source and drain wiring is in neither netlist. The hand gm
ceiling is a calculation from the parameters above and is not in code.


Characterisation of the mirror
------------------------------

The reference instance ``mirror_n_1to4`` is an NMOS 1:4 bias mirror in a ptap
ring, with units of 8/2 um (two fingers of 4 um). It is sized for the 20 uA
that the amplifier's bias core delivers (jamlay architecture, section The
amplifier), so its output carries 80 uA. In strong inversion the current
mismatch from the threshold is sigma_VT times gm/ID, and at a fixed current
that goes as 1/L whatever the width, so the length is the long end of the 1 to
2 um that a bias mirror would use. The width then sets the overdrive. A unit
width of 8 um gives a VDSAT of 0.27 V at tt and 0.31 V at slow, near the 0.3 V of the
amplifier's load mirror, and a gm/ID of 5.98 /V at tt. That is a fifth of the
weak-inversion value 1/(n UT), about 30 /V, or an inversion coefficient of
about 20 with the model of the pair's gm range.

signoff's extraction of the layout (``signoff run signoff/primitives.toml``,
2026-12-25) gives an area of 487.2 um² and 57.9 fF of wiring. The drain
buses carry nearly the same wiring. ``dout`` has 2.5 fF more than ``dref``
from the drain columns of its four units, against one unit for ``dref``.

.. list-table:: Drain wiring of ``mirror_n_1to4`` from the extraction, in fF
   :header-rows: 1
   :widths: 16 16 17 17 17 17

   * - ``dref``
     - ``dout``
     - ``dref`` to ``s``
     - ``dout`` to ``s``
     - ``dref`` to ``g``
     - ``dout`` to ``g``
   * - 14.21
     - 16.70
     - 12.90
     - 13.74
     - 0.37
     - 1.38

Testbench and bias
~~~~~~~~~~~~~~~~~~

``benches/mirror_n_1to4.sp`` ties ``g`` to ``dref`` and forces a reference
current of 20 uA into ``dref`` from vdd. The source and bulk are at ground. A
voltage-controlled source holds ``dout`` at ``v(dref)``, and a 0 V source in
series reads the output current. The bench prints one figure.

``ratio_err_pct``
   (Iout/(4 Iref) - 1) x 100, in percent. It is positive when the output
   carries more than four times the reference.

The bench also has a parameter ``lift`` that raises the output drain above
``v(dref)``. It is 0 in sign-off and is used only by the tests.

.. list-table:: Operating point of the reference unit on the schematic, from ``pytest tests/test_mirror.py -k equal -s`` (2026-12-25)
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - VGS = VDS (V)
     - VTH (V)
     - VDSAT (V)
     - gm/ID (1/V)
   * - tt, 3.3 V, 27 C
     - 0.920
     - 0.588
     - 0.273
     - 5.98
   * - slow, ss, 3.0 V, 85 C
     - 0.953
     - 0.586
     - 0.306
     - 5.19
   * - fast, ff, 3.6 V, -40 C
     - 0.887
     - 0.583
     - 0.243
     - 6.92

Limits
~~~~~~

The ratio error of a mirror whose two drains sit at the same voltage comes
from mismatch alone. The units are identical and see the same VGS and VDS, so
the systematic error is zero at every corner. Gate and junction leakage are
left, and the simulated figures below put them under 1e-9%.

The kit's mismatch forms are those given for the pair. The reference and the
output currents are each the mean of their own instances, and the ratio
error is the difference of the two means. The threshold and mobility terms
therefore go with the inverse gate areas of the two sides, and the width and
length terms with the inverse instance counts.

.. math::

   \sigma_{\epsilon}^2 = \left[ \left(\frac{g_m}{I_D}\right)^2 \mathrm{delvto\_mm}^2
     + \mathrm{factuo\_mm}^2 \right] \left( \frac{1}{A_{ref}} + \frac{1}{A_{out}} \right)
     + \left[ \left(\frac{\mathrm{dw\_mm}}{W}\right)^2
     + \left(\frac{g_m}{I_D} \frac{\partial V_{GS}}{\partial L}\, \mathrm{dl\_mm}\right)^2 \right]
       \left( \frac{1}{n_{ref}} + \frac{1}{n_{out}} \right)

Here A_ref and A_out are the total gate areas of the reference and the output
in um², n_ref and n_out their instance counts, and W one instance's total
width. ``jamlay.pelgrom.mirror_error`` computes it, and
``jamlay.pelgrom.diode_point`` takes gm/ID and dVGS/dL from a diode-connected
unit at 20 uA at tt, with copies at l - 5 nm and l + 5 nm that share its gate
and whose drains follow it. At L = 2 um the slope is
0.0795 mV/nm against 0.0837 mV/nm from 1/L in the current alone.

.. list-table:: Hand ratio error, 1 sigma, from ``python -m jamlay.pelgrom`` (2026-12-25)
   :header-rows: 1
   :widths: 32 12 12 11 11 11 11

   * - Instances
     - gm/ID (1/V)
     - sigma (%)
     - VT (%)
     - mobility (%)
     - W (%)
     - L (%)
   * - 1 + 4 of 8/2 um (schematic)
     - 5.977
     - 1.189
     - 1.169
     - 0.140
     - 0.042
     - 0.159
   * - 2 + 8 of 4/2 um (one a finger, as Magic extracts them)
     - 5.977
     - 1.185
     - 1.169
     - 0.140
     - 0.059
     - 0.113

The mismatch row ``mirror_n_1to4_ratio_mc`` takes the ``3sigma`` statistic
over 40 samples at tt, with min = -L and max = +L, as the pair's offset rows
do. L = k sigma with k = 3.955 from ``jamlay.pelgrom.allowance`` and the
larger hand sigma, 1.189%, which gives 4.70%. A mirror whose true sigma is
the hand figure passes 99 runs in 100.

The nominal row ``mirror_n_1to4_ratio`` holds the error without mismatch at
tt, slow and fast. Its hand value is 0. The mismatch row allows abs(mean) + 3 s
up to k sigma, and the nominal error shifts the mean, so we give it the part of
that band that 3 sigma leaves free, (k - 3) sigma = 0.955 x 1.189% = 1.14%.
A missing output unit (-25%) or one output finger of eight (-12.5%) lies far
outside it. A difference in drain voltage also shows. The output
conductance gives 3.76% per volt at tt, so the row would catch a bench or a
netlist that left the output drain about 0.3 V off.

.. list-table:: Ratio error limits
   :header-rows: 1
   :widths: 34 22 22 22

   * - Row
     - Hand sigma (%)
     - Multiple
     - Limit (%)
   * - ``mirror_n_1to4_ratio_mc``
     - 1.189
     - k = 3.955
     - ±4.7
   * - ``mirror_n_1to4_ratio``
     - 1.189
     - k - 3 = 0.955
     - ±1.1

Results
~~~~~~~

Every run was made with ``export PDK=ihp-sg13g2`` set. The sample mean and
sigma of each mismatch run follow from the two ends of its band, which are
mean ± 3 s.

.. list-table:: Ratio error without mismatch, in %
   :header-rows: 1
   :widths: 12 12 12 12 12 40

   * - Netlist
     - tt
     - slow
     - fast
     - Limit
     - Run
   * - schematic
     - -1.3e-10
     - -5.4e-11
     - -4.5e-11
     - ±1.1
     - ``signoff sim signoff/primitives.toml mirror_n_1to4 --schematic``, 2026-12-25
   * - extracted
     - -1.9e-10
     - 9.9e-11
     - -1.6e-11
     - ±1.1
     - ``signoff run signoff/primitives.toml``, 2026-12-25

.. list-table:: Ratio error with mismatch at tt, in %
   :header-rows: 1
   :widths: 11 8 13 9 9 9 41

   * - Netlist
     - Samples
     - Row figure
     - Mean
     - Sample sigma
     - Limit
     - Run
   * - schematic
     - 40
     - 4.017
     - 0.084
     - 1.311
     - ±4.7
     - ``signoff sim signoff/primitives.toml mirror_n_1to4 --schematic``, 2026-12-25
   * - extracted
     - 40
     - 2.956
     - 0.057
     - 0.966
     - ±4.7
     - ``signoff run signoff/primitives.toml``, 2026-12-25
   * - schematic
     - 300
     - 3.721
     - 0.015
     - 1.236
     - ±4.7
     - ``signoff sim signoff/primitives.toml mirror_n_1to4 --schematic --samples 300``, 2026-12-25
   * - extracted
     - 300
     - 3.799
     - 0.038
     - 1.254
     - ±4.7
     - ``signoff sim signoff/primitives.toml mirror_n_1to4 --samples 300``, 2026-12-25

Both rows are met on both netlists. The 300-sample sigmas are 1.04 and 1.06
times the hand figures of the matching instances, and the two 40-sample
sigmas are 1.10 and 0.82 times, inside the spread expected of 40 samples.

``pytest tests/test_mirror.py`` holds the hand figure to a separate draw of 40
samples (seeds 2001 to 2040, schematic, tt) within ±35%, as for the pair. In
its run on 2026-12-25 the 3 sigma of the samples was 4.391% against 3.568% by
hand, with a mean of 0.123%. The same file checks the nominal figure against
its hand value of 0 at the three corners (within 0.001%) and checks the
bench's sign and its division by the ratio with the output drain 0.1 V above
``dref``. The bench then gave 0.3759%, and the output conductance gds/ID from
the operating points at both ends of the step gave 0.3759%.

What was not run
~~~~~~~~~~~~~~~~

Mismatch was simulated at tt only, as the rows ask, and the mirror was not run
at the corner crossings. As for the pair, the kit draws an independent shift
for every instance, so gradients across the array are not simulated and the
common-centre placement has no effect on these figures. The extraction holds
capacitance only, so an IR drop in the source wiring, which would add a
systematic error, is in neither netlist. Only the NMOS reference instance has
a bench. The PMOS mirrors and the other sizes of ``mirror_sweep`` are checked
by DRC and LVS alone.


Characterisation of the groups
------------------------------

Each reference group has one matching row for two of its kinds in
``signoff/primitives.toml``, taken over 40 mismatch samples at tt with the
``3sigma`` statistic. ``group_core_n`` compares its kinds as a mirror and
also has a nominal row at tt, slow and fast, as the mirror does.
``group_cascode_p`` compares its kinds as a pair.

``group_core_n`` is the bias core's NMOS with the amplifier's unit of 10/4 um
(two fingers of 5 um). Its first row ``DBBABBPSD`` holds the diode A on
``nbg``, four B units with their sources on ``rb`` and the single copies P and
S, and its second row ``DTTTTD`` four more copies. ``group_cascode_p`` is four
A and four B units of 10/0.5 um (two fingers of 5 um), interleaved
``DABABABABD``, with the sources on ``p1`` and ``p2`` and the gate ``vcp``
shared. That is the amplifier's pair cascode at half its finger width and
with fewer units.

.. list-table:: Reference groups, from ``signoff run signoff/primitives.toml`` (2026-12-25)
   :header-rows: 1
   :widths: 22 18 20 20 20

   * - Cell
     - LVS
     - Area (um²)
     - Wiring (fF)
     - The kit's LVS deck
   * - ``group_core_n``
     - 15 devices, 7 ports
     - 1907.9
     - 187.6
     - match
   * - ``group_cascode_p``
     - 10 devices, 6 ports
     - 403.9
     - 50.6
     - match

Testbenches and bias
~~~~~~~~~~~~~~~~~~~~

``benches/group_core_n.sp`` follows the mirror's bench. It forces 18 uA, the
amplifier's I_B at tt, into ``nbg``, the drain and gate of A, and holds ``rb``
at ground. A controlled source holds the drains of the B units at ``v(nbg)``,
and a 0 V source in series reads their current. The drains of P, S and T sit
at 1.0 V and carry nothing that the figure reads.

``ratio_err_pct``
   (I_B/(4 I_A) - 1) x 100, in percent. It is positive when the four B units
   carry more than four times the diode's current. As in the mirror's bench, a
   parameter ``lift`` raises the B drains, 0 in sign-off.

``benches/group_cascode_p.sp`` forces 0.1 mA from vdd into each source,
``p1`` for A and ``p2`` for B, holds the gates at 1.2 V and both drains at
1.0 V, with the bulk at vdd. At 2.5 uA/um this is about the current density
of the amplifier's pair cascodes, which carry 727 uA a side in 15 units of
20 um.

``offset_mv``
   ``v(p2) - v(p1)`` in mV at equal currents. A PMOS with more gate drive
   needs a higher source, so the offset is positive when B needs more drive
   than A.

.. list-table:: Operating points on the schematic, from ``pytest tests/test_group.py -k "equal or saturated" -s`` (2026-12-25)
   :header-rows: 1
   :widths: 24 26 25 25

   * - Corner
     - ``group_core_n``, diode A: VGS, VTH, VDSAT (V), gm/ID (1/V)
     - ``group_cascode_p``, unit A1: source, abs VDS (V)
     - ``group_cascode_p``, unit A1: abs VDSAT (V)
   * - tt, 3.3 V, 27 C
     - 0.981, 0.571, 0.320, 5.05
     - 2.423, 1.423
     - 0.233
   * - slow, ss, 3.0 V, 85 C
     - 1.022, 0.568, 0.357, 4.38
     - 2.374, 1.374
     - 0.256
   * - fast, ff, 3.6 V, -40 C
     - 0.942, 0.568, 0.287, 5.85
     - 2.458, 1.458
     - 0.209

Every cascode keeps more than 1.1 V over VDSAT, and B's units sit at the same
point as A's.

Hand figures and limits
~~~~~~~~~~~~~~~~~~~~~~~

``jamlay.pelgrom.group_reference`` reads the two kinds' instance counts from
the cell and applies the forms given for the pair and the mirror. For
``group_core_n`` it is the mirror's ``mirror_error`` with one reference and
four outputs, gm/ID and dVGS/dL coming from ``diode_point`` at 18 uA. For
``group_cascode_p`` it is the pair's ``pair_offset`` with four instances a
side, gm/ID and dVGS/dL coming from ``unit_point`` with 25 uA forced into one
unit's source, its gate at 1.2 V, drain at 1.0 V and bulk at 3.3 V. Note that
a pair needs as many instances of each kind, and two kinds of unequal counts
are refused. As for the pair and the mirror, the extracted netlist has one
instance a finger, which leaves the area terms alone and moves the width and
length terms.

.. list-table:: Hand matching, 1 sigma, from ``python -m jamlay.pelgrom`` (2026-12-25)
   :header-rows: 1
   :widths: 28 10 12 10 10 10 10 10

   * - Cell and instances
     - gm/ID (1/V)
     - dVGS/dL (mV/nm)
     - sigma
     - VT
     - mobility
     - W
     - L
   * - ``group_core_n``, 1 + 4 of 10/4 um (%)
     - 5.046
     - 0.0485
     - 0.637
     - 0.624
     - 0.088
     - 0.034
     - 0.082
   * - ``group_core_n``, 2 + 8 of 5/4 um (%)
     - 5.046
     - 0.0485
     - 0.635
     - 0.624
     - 0.088
     - 0.047
     - 0.058
   * - ``group_cascode_p``, 4 x 10/0.5 um a side (mV)
     - 6.667
     - 0.613
     - 1.938
     - 1.423
     - 0.190
     - 0.032
     - 1.301
   * - ``group_cascode_p``, 8 x 5/0.5 um a side (mV)
     - 6.667
     - 0.613
     - 1.706
     - 1.423
     - 0.190
     - 0.045
     - 0.920

The limits are set as for the pair and the mirror, from the larger hand
figure of each cell and k = 3.955 from ``jamlay.pelgrom.allowance``, and
rounded to the nearest 0.1. The mismatch rows have min = -L and max = +L with
L = k sigma, so a group whose true sigma is the hand figure passes 99 runs in
100. The nominal row of ``group_core_n`` has the hand value 0 and gets the
part of the band that 3 sigma leaves free, (k - 3) sigma. A missing B unit
(-25%) or one B finger of eight (-12.5%) lies far outside it.

.. list-table:: Matching limits
   :header-rows: 1
   :widths: 34 22 22 22

   * - Row
     - Hand sigma
     - Multiple
     - Limit
   * - ``group_core_n_ratio_mc``
     - 0.637%
     - k = 3.955
     - ±2.5%
   * - ``group_core_n_ratio``
     - 0.637%
     - k - 3 = 0.955
     - ±0.6%
   * - ``group_cascode_p_offset``
     - 1.938 mV
     - k = 3.955
     - ±7.7 mV

Results
~~~~~~~

Every run was made with ``export PDK=ihp-sg13g2`` set. The sample mean and
sigma of each mismatch run follow from the two ends of its band.

.. list-table:: ``group_core_n_ratio``, ratio error without mismatch, in %
   :header-rows: 1
   :widths: 12 12 12 12 12 40

   * - Netlist
     - tt
     - slow
     - fast
     - Limit
     - Run
   * - schematic
     - -2.1e-10
     - -1.6e-10
     - -1.2e-10
     - ±0.6
     - ``signoff sim signoff/primitives.toml group_core_n --schematic``, 2026-12-25
   * - extracted
     - -5.1e-10
     - -4.5e-10
     - -5.4e-10
     - ±0.6
     - ``signoff run signoff/primitives.toml``, 2026-12-25

.. list-table:: Matching with mismatch, 40 samples at tt
   :header-rows: 1
   :widths: 24 11 11 10 11 9 24

   * - Row
     - Netlist
     - Row figure
     - Mean
     - Sample sigma
     - Limit
     - Run
   * - ``group_core_n_ratio_mc`` (%)
     - schematic
     - 2.151
     - 0.045
     - 0.702
     - ±2.5
     - ``signoff sim signoff/primitives.toml group_core_n --schematic``, 2026-12-25
   * - ``group_core_n_ratio_mc`` (%)
     - extracted
     - 1.962
     - 0.067
     - 0.632
     - ±2.5
     - ``signoff run signoff/primitives.toml``, 2026-12-25
   * - ``group_cascode_p_offset`` (mV)
     - schematic
     - 4.985
     - 0.004
     - 1.660
     - ±7.7
     - ``signoff sim signoff/primitives.toml group_cascode_p --schematic``, 2026-12-25
   * - ``group_cascode_p_offset`` (mV)
     - extracted
     - -4.526
     - -0.366
     - 1.387
     - ±7.7
     - ``signoff run signoff/primitives.toml``, 2026-12-25

Every row is met on both netlists. The sample sigmas are 1.10 and 0.99 times
the hand figures of the matching instances for ``group_core_n``, and 0.86
and 0.81 times for ``group_cascode_p``, inside the spread expected of 40
samples.

``pytest tests/test_group.py`` holds the hand figure of each cell to a
separate draw of 40 samples (seeds 3001 to 3040, schematic, tt) within ±35%,
as for the pair and the mirror. In its run on 2026-12-25 the 3 sigma of the
samples was 1.596% against 1.911% by hand for ``group_core_n`` (mean
-0.178%), and 5.683 mV against 5.814 mV for ``group_cascode_p`` (mean
-0.082 mV). The same file checks the nominal ratio against its hand value of
0 at the three corners (within 0.001%) and the cascodes' nominal offset
(within 0.01 mV). With the B drains 0.1 V above ``nbg``, the bench gave
0.1684% against 0.1686% from the output conductance gds/ID, which holds its
sign and its division by the four units. It also runs the kit's LVS deck on
both cells and on a copy of each netlist with one fault, which must not
match: the B sources moved from ``rb`` to ``vss``, one A unit's source moved
to ``p2``, and a dummy's drain moved to ``bt``.

What was not run
~~~~~~~~~~~~~~~~

Mismatch was simulated at tt only, and the groups were not run at the corner
crossings. The kit draws an independent shift for every instance, so
gradients across the array are not simulated and the placement has no effect
on these figures. In the bench the cascodes' bulk is at vdd, where the
amplifier ties their well to ``tail``, which changes the body effect and so
gm/ID a little. Of the core's kinds only A and B are compared. The other
groups of ``group_sweep`` and ``odd_length_sweep`` are checked by DRC and LVS
alone.



Characterisation of the rppd array
----------------------------------

``rppd_serp_10k`` has two rows in ``signoff/primitives.toml``, the end-to-end
resistance at tt, slow and fast, and the matching of its two halves over 40
mismatch samples at tt. Both come from one testbench,
``benches/rppd_serp_10k.sp``, which forces 10 uA into ``a``, holds ``b`` at
ground and leaves ``m`` open, so that no current flows in the tap.

``r_kohm``
   ``v(a)`` over the forced current, in kOhm.

``match_pct``
   (R_am - R_mb)/R_half in percent, where R_am and R_mb are the two halves
   read from ``v(a)``, ``v(m)`` and the current, and R_half is their mean.

The array has no supply, so vdd does not reach it, and the resistance row says
so in its reason. The corners act through the sheet resistance of the
``cornerRES`` section (``res_typ``, ``res_wcs`` at slow, ``res_bcs`` at fast)
and through the temperature. At 10 uA the array drops 0.1 V and dissipates
1 uW, so neither self-heating nor the model's bias dependence shows in the
first five digits.

Hand resistance
~~~~~~~~~~~~~~~

The kit models rppd with r3_cmc (``resistors_mod.lib``). Its subcircuit passes
the model a width of w + 0.006 um, and the model card adds its own ``xw`` of
0.006 um again, so the poly conducts as if it were w + 0.012 um wide. Each end
adds a contact resistance of rzspec/w. The body follows the card's tc1 and
tc2, the contacts follow tc1rc, and both are referred to 27 C, the model's
default tnom, which the card leaves alone. For a straight segment of w x l um
at temperature T,

.. math::

   R_{seg} = R_{sh} \frac{l}{w + 0.012} \left(1 + tc_1 \Delta T + tc_2 \Delta T^2\right)
     + \frac{2\, r_z}{w} \left(1 + tc_{1rc} \Delta T\right), \quad \Delta T = T - 27

with w and l in um, and the array is n such segments in series. The bias
dependence of the model is left out, because the testbench keeps the drop
small. ``jamlay.rppd`` reads the values at typ (the sheet resistance, both
width offsets and r_z) from the kit's files and checks that the subcircuit and
the card use them in exactly these forms. The serpentine sizes a segment from
these values alone. ``jamlay.resistance`` reads the other two sections, the
temperature terms and the mismatch on top of them. Either raises an error on a
missing file, a value that is not a number, a changed form, and a card that
sets any of the r3_cmc parameters that the formula leaves out (tnom, the
geometry and temperature terms in 1/w and 1/l, and the global variation).

.. list-table:: Kit parameters of rppd (``cornerRES.lib``, ``resistors_mod.lib``)
   :header-rows: 1
   :widths: 40 30 30

   * - Parameter
     - Value
     - Source
   * - R_sh at typ, bcs, wcs
     - 260, 234, 286 Ohm/sq
     - ``rsh_rppd`` in each section
   * - width offset
     - 0.006 + 0.006 um
     - ``weff`` of the subcircuit, ``xw`` of the card
   * - r_z, each end
     - 35 Ohm um
     - ``rzspec`` (35e-6 Ohm m)
   * - tc1, tc2 of the body
     - 170e-6 /K, 0.4e-6 /K²
     - the card
   * - tc1rc of the contacts
     - -950e-6 /K
     - the card

.. list-table:: Hand resistance of ``rppd_serp_10k``, from ``python -m jamlay.resistance`` (2026-12-25)
   :header-rows: 1
   :widths: 30 20 20 30

   * - Corner
     - Body (Ohm)
     - Contacts (Ohm)
     - Array of 4 (kOhm)
   * - tt, res_typ, 27 C
     - 2430.43
     - 70.00
     - 10.0017
   * - slow, res_wcs, 85 C
     - 2703.44
     - 66.14
     - 11.0783
   * - fast, res_bcs, -40 C
     - 2166.40
     - 74.46
     - 8.9634

The row's minimum is the fast figure less 1% and its maximum the slow figure
plus 1%, rounded outward to 10 Ohm, which gives 8.87 to 11.19 kOhm. The 1% is
the tolerance that LVS allows on a resistor's length, so a layout that passes
LVS can lie that far from the schematic. A lost segment or a wrong sheet
resistance moves the figure by far more.

Matching limit
~~~~~~~~~~~~~~

The kit's mismatch model (``resistors_mod_mismatch.lib``) draws three
independent shifts for every instance, each scaled by its own geometry, with W
the instance's width (w + 0.006 um) and L its length:

.. math::

   \frac{\sigma_{R_{sh}}}{R_{sh}} = \frac{\mathrm{smm\_rsh}}{100 \sqrt{W L}}, \quad
   \sigma_W = \frac{\mathrm{smm\_w}}{\sqrt{L}}, \quad
   \sigma_L = \frac{\mathrm{smm\_l}}{\sqrt{W}}

with smm_rsh = 1.5 % um and smm_w = smm_l = 0.01 um^1.5. The contacts have no
mismatch. A segment's body then varies by

.. math::

   s_{seg}^2 = \left(\frac{\sigma_{R_{sh}}}{R_{sh}}\right)^2
     + \left(\frac{\sigma_W}{w + 0.012}\right)^2 + \left(\frac{\sigma_L}{l}\right)^2

and each half of n segments is the sum of n independent bodies plus its
contacts. The matching figure is the difference of the halves over one half,

.. math::

   \sigma_{match} = s_{seg} \sqrt{\frac{2}{n}} \, \frac{R_{body}}{R_{body} + R_{contacts}}

The kit's draw is 1 + N(0, 1) standard deviations (``gauss(1, 1, 1)``), not
N(0, 1), so every instance is also shifted by one sigma. The shift is the same
in both halves and leaves the matching alone, but every mismatch run of the
array reads high. In the pytest run below the 40 samples gave a mean of
10.021 kOhm against 10.002 kOhm without mismatch.

.. list-table:: Hand matching of ``rppd_serp_10k`` (1 x 9.46 um, n = 2), from ``python -m jamlay.resistance`` (2026-12-25)
   :header-rows: 1
   :widths: 16 16 16 16 16 20

   * - Sheet (%)
     - Width (%)
     - Length (%)
     - s_seg (%)
     - Body share
     - sigma_match (%)
   * - 0.486
     - 0.321
     - 0.105
     - 0.592
     - 0.972
     - 0.576

The matching is signed, so its row has min = -L and max = +L and holds the
whole band mean ± 3 s of the 40 samples inside it, as the pairs' offset rows
do. L = k sigma_match with k = 3.955 from ``jamlay.pelgrom.allowance``, the
99th percentile of (abs(mean) + 3 s)/sigma for 40 normal samples. This gives
2.277%, rounded up to 2.3%.

Results
~~~~~~~

Every run was made with ``export PDK=ihp-sg13g2`` set.

.. list-table:: End-to-end resistance of ``rppd_serp_10k`` without mismatch, in kOhm
   :header-rows: 1
   :widths: 12 10 10 10 14 44

   * - Netlist
     - tt
     - slow
     - fast
     - Limits
     - Run
   * - schematic
     - 10.0017
     - 11.0783
     - 8.9634
     - 8.87 to 11.19
     - ``signoff sim signoff/primitives.toml rppd_serp_10k --schematic --corner tt`` (and ``slow``, ``fast``), 2026-12-25
   * - extracted
     - 10.0017
     - 11.0783
     - 8.9634
     - 8.87 to 11.19
     - ``signoff run signoff/primitives.toml``, 2026-12-25

.. list-table:: Matching of the halves, 40 samples at tt, in %
   :header-rows: 1
   :widths: 12 12 10 12 10 44

   * - Netlist
     - Row figure
     - Mean
     - Sample sigma
     - Limit
     - Run
   * - schematic
     - 1.893
     - 0.075
     - 0.606
     - ±2.3
     - ``signoff sim signoff/primitives.toml rppd_serp_10k --schematic --corner tt``, 2026-12-25
   * - extracted
     - -2.110
     - -0.174
     - 0.645
     - ±2.3
     - ``signoff run signoff/primitives.toml``, 2026-12-25

Both rows are met on both netlists. The hand resistance equals the simulated
one to five digits at all three corners, and ``pytest tests/test_resistance.py``
holds it there within 2%. The same file holds the hand matching to a separate
draw of 40 samples (seeds 1001 to 1040, schematic, tt) within ±35%, as for the
pairs. In its run on 2026-12-25 the 3 sigma of the samples was 1.641%
against 1.727% by hand. The sample sigmas of the two signoff runs are 1.05 and
1.12 times the hand figure, inside the spread expected of 40 samples. The
extracted row figure lies only 0.19 points inside its limit, because that
draw's sample sigma is 12% above the hand figure and its mean sits 1.7
standard errors below zero.

In the same run ``rppd_serp_10k`` passed DRC and LVS (6 devices and 4 ports),
with an area of 203.33 um² and 12.41 fF of extracted wiring, and
``rppd_sweep`` passed DRC and LVS with 118 devices and 46 ports.

What was not run
~~~~~~~~~~~~~~~~

Mismatch was simulated at tt only, as the row asks. The kit draws every
instance on its own, so gradients across the array are not simulated, and the
dummies have no effect on these figures. The extraction holds capacitance
only, so the Metal1 straps add no resistance in either netlist. At about
0.11 Ohm/sq they are under 1 Ohm each, against 2.5 kOhm for a segment. Self
heating and the bias dependence were not studied beyond the 10 uA of the
testbench.


Characterisation of the cap_cmim array
--------------------------------------

``cmim_array_1p`` has one row in ``signoff/primitives.toml``,
``cmim_array_1p_cap``, the capacitance from ``top`` to ``bot`` in pF at tt,
slow and fast. The testbench ``benches/cmim_array_1p.sp`` drives ``top`` with
1 V of AC, holds ``bot`` at ground with a source and reads the current in that
source at 1 MHz, and the capacitance is its imaginary part over 2 pi f. Since
the current is read in ``bot``, capacitance from ``top`` to the substrate is
not counted, and capacitance from ``bot`` to the substrate carries no current.
The array has no supply, so a corner acts only through the kit's capacitor
corner (typ at tt, wcs at slow, bcs at fast) and the temperature.

Hand figure
~~~~~~~~~~~

The kit's cap_cmim is the capacitor model ``cmim_core`` behind 55 mOhm. It
passes ``w`` and ``l`` divided by 1e-6, so the model's CJ is per um² and its
CJSW per um of edge.

.. math::

   C = \left( CJ \, w \, l + 2 \, CJSW \, (w + l) \right)
       \left( 1 + TC1 \, \Delta T + TC2 \, \Delta T^2 \right), \quad \Delta T = T - TNOM

CJ is the corner's ``cap_carea`` and the other values are the same at every
corner. ``jamlay.capacitance`` reads them from the kit's ``capacitors_mod.lib``
and ``cornerCAP.lib``. It also checks that cap_cmim hands its size to
``cmim_core`` in exactly this form, and raises an error on a missing file or a
value it can't parse.

.. list-table:: Kit capacitor parameters
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Parameter
     - typ
     - wcs
     - bcs
     - Unit
   * - CJ (``cap_carea``)
     - 1.5
     - 1.65
     - 1.35
     - fF/um²
   * - CJSW
     - 0.04
     - 0.04
     - 0.04
     - fF/um
   * - TC1, TC2, TNOM
     - 3.6e-6, 2e-9, 27
     - same
     - same
     - 1/K, 1/K², C

A unit of 6.4 um has 61.44 fF of area and 1.024 fF of edge at typ, 62.464 fF
in all, and the 16 units give 0.9994 pF. The temperature terms move it by
less than 0.03% over the corners. The dummies add nothing because both of
their plates are on ``bot``.

.. list-table:: Hand figures of ``cmim_array_1p``, from ``python -m jamlay.capacitance`` (2026-12-25)
   :header-rows: 1
   :widths: 30 20 20 30

   * - Corner
     - Capacitor corner
     - Temperature
     - C (pF)
   * - tt
     - typ
     - 27 C
     - 0.9994
   * - slow
     - wcs
     - 85 C
     - 1.0980
   * - fast
     - bcs
     - -40 C
     - 0.9009

Limits
~~~~~~

The minimum is the least hand figure (fast) rounded down to 10 fF, 0.90 pF.
The wiring only adds to the model, so an array that falls below the kit's own
bcs figure has lost units or area. The maximum is the greatest hand figure
(slow) plus 5% of the typical figure (50 fF) for the extracted wiring, rounded
up to 10 fF, 1.15 pF. An array of half or twice the capacitance fails either
way. ``tests/test_capacitance.py`` derives both limits from the kit files again
and compares them with the row.

The extraction adds 29.2 fF from ``top`` to ``bot``, which is 2.9% of the
typical figure and is the same at every corner. Most of it is the TopMetal1
sheet over the Metal5 sheet in the gaps between the units, 325.6 um² outside
the MIMs, which at Magic's 42.7 aF/um² for TopMetal1 over Metal5 is 13.9 fF.
The rest is fringe at the sheet's edge over Metal5 and towards the ring. The
extraction also gives 31.9 fF from ``bot`` to the substrate, which the
testbench does not see. The cell's wiring figure of 61.1 fF is the sum of
both.

Results
~~~~~~~

``pytest tests/test_capacitance.py`` runs the testbench in ngspice on the
schematic at each corner and holds it to the hand figure within 1%, which
still catches a lost edge term (1.6% of a 6.4 um unit). In its run on
2026-12-25 the simulated and hand figures agreed to 1e-5 pF at every corner.
Every run was made with ``export PDK=ihp-sg13g2`` set.

.. list-table:: ``cmim_array_1p_cap``, capacitance from top to bot in pF
   :header-rows: 1
   :widths: 14 10 10 10 14 42

   * - Figure
     - tt
     - slow
     - fast
     - Limits
     - Run
   * - hand
     - 0.9994
     - 1.0980
     - 0.9009
     - 0.90 to 1.15
     - ``python -m jamlay.capacitance``, 2026-12-25
   * - schematic
     - 0.99942
     - 1.0980
     - 0.90091
     - 0.90 to 1.15
     - ``signoff sim signoff/primitives.toml cmim_array_1p --schematic --corner tt`` (and ``slow``, ``fast``), 2026-12-25
   * - extracted
     - 1.0286
     - 1.1271
     - 0.9301
     - 0.90 to 1.15
     - ``signoff run signoff/primitives.toml``, 2026-12-25

The row is met at every corner on both netlists. The extracted figures lie
29.2 fF above the schematic ones at every corner, which is the wiring above.

The array without dummies
~~~~~~~~~~~~~~~~~~~~~~~~~

``cmim_plain_1p`` has the row ``cmim_plain_1p_cap``, measured by
``benches/cmim_plain_1p.sp``, which is the testbench of ``cmim_array_1p``
with the cell's name changed. Its 16 active units are those of
``cmim_array_1p``, so the hand figures and limits are the same, and
``python -m jamlay.capacitance`` prints them for both cells. By area and
perimeter at typ and 27 C, the 16 units have 655.36 um² of MIM and 409.6 um
of edge, which give 655.36 x 1.5 + 409.6 x 0.04 = 983.04 + 16.38 = 999.42 fF.
``tests/test_capacitance.py`` holds the hand figure of the cell to this sum,
runs its testbench in ngspice against it, and derives the row's limits again.

The extraction adds only 6.4 fF from ``top`` to ``bot``, against 29.2 fF in
the ringed array, because the gaps are 0.6 um instead of 1.84 um and no ring
lies beside the sheet. The top sheet, 27.6 um square, has 106.4 um² outside
the MIMs, which at 42.7 aF/um² is 4.5 fF, and the rest is fringe. The
extraction also gives 9.0 fF from ``bot`` to the substrate (31.9 fF in the
ringed array) and 4.0 fF from ``top`` to the substrate, where the ringed
array has none. The testbench sees neither. In
``cmim_plain_sweep``, the C_filt member (20 units of 25 um, 18.83 pF by hand
at typ) has 29.8 fF from ``top`` to ``bot``, 14.2 fF from ``top`` to the
substrate and 105.6 fF from ``bot`` to the substrate.

.. list-table:: ``cmim_plain_1p_cap``, capacitance from top to bot in pF
   :header-rows: 1
   :widths: 14 10 10 10 14 42

   * - Figure
     - tt
     - slow
     - fast
     - Limits
     - Run
   * - hand
     - 0.9994
     - 1.0980
     - 0.9009
     - 0.90 to 1.15
     - ``python -m jamlay.capacitance``, 2026-12-25
   * - schematic
     - 0.99942
     - 1.0980
     - 0.90091
     - 0.90 to 1.15
     - ``signoff sim signoff/primitives.toml cmim_plain_1p --schematic --corner tt`` (and ``slow``, ``fast``), 2026-12-25
   * - extracted
     - 1.0058
     - 1.1044
     - 0.9073
     - 0.90 to 1.15
     - ``taskset -c 5-6 signoff run signoff/primitives.toml``, 2026-12-25

The row is met at every corner on both netlists. The extracted figure at fast
lies 7.3 fF above the minimum, so an array that loses a unit (56.3 fF at fast) fails.

What was not run
~~~~~~~~~~~~~~~~

The kit's mismatch model of cap_cmim was not run, because neither row has
samples. The kit's model has no voltage coefficient, so the capacitance was
measured at one bias only. The extraction holds capacitance only, so the
resistance of the sheets and vias is in neither netlist.


The kit's LVS deck
------------------

Besides signoff's LVS with Magic and netgen, every cell of the library is
compared with the kit's own KLayout LVS deck (``run_lvs.py`` in the kit's
``libs.tech/klayout/tech/lvs``), because that deck extracts the ring ties
``ptap1`` and ``ntap1`` as devices, where signoff reads them as wires.

.. code-block:: sh

   make klvs                               # every cell of library.cells in signoff/primitives.toml
   make klvs CELLS="ring_ptap ring_ntap"   # a few of them
   .venv/bin/python -m jamlay.klvs ring_ptap --mode deep

``make klvs`` runs after ``make cells`` and is part of ``make test``. Each
cell gets a fresh folder ``build/klvs/CELL`` with the deck's copy of the
netlist (``CELL.cdl``), the deck's log (``CELL.log``), its report
(``CELL.lvsdb``), the extracted netlist and the output of ``run_lvs.py``. The
script runs in the project's Python (``.venv/bin/python``, whose ``klayout``
module it imports) and starts the ``klayout`` on the PATH itself. Two cells
run at a time, in the deck's default flat mode.

The deck exits with 0 even when the netlists differ, so the verdict is read
from its log. A cell passes only when the log holds exactly one
``Congratulations! Netlists match.`` line, no ``Netlists don't match`` line,
and the deck's closing run-time line after it. Everything else fails: a
missing layout, netlist or tie file, a log that is missing, unreadable or
without a result line, a non-zero exit of ``run_lvs.py``, and a run longer than
300 s. One line per cell gives the verdict and the log, for example

.. code-block:: text

   klvs ring_ptap: match in 8.3 s, log build/klvs/ring_ptap/ring_ptap.log
   klvs mirror_n_1to4: FAIL, no layout build/gds/mirror_n_1to4.gds

Netlist in the deck's form
~~~~~~~~~~~~~~~~~~~~~~~~~~

The deck models a tie as a two-terminal device from the ring's metal to the
body under it, the substrate for ``ptap1`` and the NWell for ``ntap1``, and the
bulk of every transistor in the ring sits on the body side. It also compares
the tie's area ``A`` and perimeter ``P``. Our netlists write the tie as signoff
reads it, with both ends on the ring's net and no size, so ``jamlay.klvs``
writes a flat copy in the deck's form and leaves the design netlist alone.

.. list-table:: Deck copy of a netlist
   :header-rows: 1
   :widths: 40 60

   * - Our netlist
     - Deck copy
   * - ``XA1 d1 g1 s vss sg13_hv_nmos w=8u l=1u ng=2``
     - ``MXA1 d1 g1 s sub! sg13_hv_nmos w=8u l=1u ng=2``
   * - ``Xring_ptap_ring_tie vss vss ptap1``
     - ``RXring_ptap_ring_tie vss sub! ptap1 A=9.7812p P=31.32u``
   * - ``Xring_ntap_ring_tie vdd vdd ntap1``
     - ``RXring_ntap_ring_tie vdd Xring_ntap_ring_tie.well ntap1 A=16.32p P=32.64u``
   * - ``rppd`` and ``cap_cmim`` instances
     - ``R`` and ``C`` lines with the same nets and parameters
   * - calls of our own subcircuits
     - flattened, inner nets named by instance (``X6.Xpair_sweep_6_ring_tie.well``)

``sub!`` is the kit's substrate name and one net for the whole cell. Within
each subcircuit, an NMOS bulk or rppd body on a net that a ``ptap1`` ties moves
to ``sub!``, and a PMOS bulk on a net that an ``ntap1`` ties moves to that
tie's own well. A bulk on any other net stays where the netlist puts it, so
the copy does not hide a bulk on a wrong net. Note that a net that ties two
wells in one subcircuit is refused, because the copy can't tell which PMOS
lies in which well.

The size of a tie is only known once the ring's contents are drawn, so
``GuardRing.draw`` records it and ``build.py`` writes it to
``build/spice/CELL.ties``. The deck counts a ``ptap1`` tie as the Activ of the
four PCells, because the diffusion across the corners has no Substrate marker,
and an ``ntap1`` tie as all n+ Activ of the labelled NWell, which is the whole
ring. The generator's figures therefore check the drawn ring. A tie area 1%
off makes the deck report a mismatch (``tests/test_klvs.py``).

In a sweep cell the NMOS members' rings are separate Metal1 nets that are all
labelled ``vss`` and are joined only through the substrate. For the deck they
are separate nets, each tied to ``sub!`` by its own device. Every top-level
net that more than one ``ptap1`` ties is therefore given to the deck's
``--implicit_nets``, which joins its labels by name. Note that the same rule
would hide a missing metal connection between two rings on one net.

Run time
~~~~~~~~

The figures below come from ``taskset -c 0,1 .venv/bin/python -m jamlay.klvs
diffpair_cc_n diffpair_id_p ring_ptap ring_ntap pair_sweep ring_sweep --jobs 2``
and the same with ``--mode deep`` (2026-12-25), on two cores of a machine that
other work was loading at the same time. The cell column is the wall time of
``run_lvs.py``, which includes 4 to 5 s of start-up, and the deck column the
deck's own ``LVS Total Run time``. Six cells took 23 s flat and 32 s deep, so
flat mode is used.

.. list-table:: Time per cell, in s
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Cell
     - Flat, cell
     - Flat, deck
     - Deep, cell
     - Deep, deck
   * - ``diffpair_cc_n``
     - 7.0
     - 2.7
     - 7.5
     - 2.3
   * - ``diffpair_id_p``
     - 9.2
     - 3.9
     - 7.5
     - 2.5
   * - ``ring_ptap``
     - 8.3
     - 3.4
     - 7.3
     - 3.6
   * - ``ring_ntap``
     - 6.5
     - 2.6
     - 9.1
     - 4.3
   * - ``pair_sweep``
     - 7.6
     - 3.1
     - 17.5
     - 11.5
   * - ``ring_sweep``
     - 7.0
     - 2.4
     - 11.5
     - 6.3

The mirror, rppd and MIM cells were drawn after these timings were taken. In
the clean-clone CI run of commit 6ab887e on 2026-12-25 (two cores), every one
of the 12 cells matched, in 4.9 to 6.0 s each.

The deck's extraction leaves out a MIM whose plates are one net, so the dummies
of a MIM array are not in its netlist. The copy leaves out such a MIM too,
while a shorted transistor, which the deck does extract, stays in.


Own layout rules
----------------

``make rules`` runs ``rules/check.py`` on every cell of the library. It
measures two of the kit's rules in our own code, LU.b and the wide-line
spacing of Metal1 to Metal5 and TopMetal2, and adds the guard-ring rule of
case R9 of the design review: every NMOS gate lies in the hole of a closed
ptap ring, and every PMOS gate in the hole of a closed ntap ring in its own
NWell. It prints the worst value of each rule with its place and fails on any
violation or on a file it can't read. The layer derivations, the test cases
and the figures on every cell are in ``rules/README.md``.

