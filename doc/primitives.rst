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
``tests/cases/sizes.toml``. Every cell is drawn before the first file is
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
stack, so both sides see the same wiring. The pair sits inside its own ring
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
a body.

Refused sizes
-------------

Each check names the parameter first (``w:``, ``l:``, ``units:``, ``hole:``
and so on) and then its limit, and the build exits with status 2. The cases in
``tests/cases/sizes.toml`` hold one size just past and one just inside each
limit, and ``tests/test_sizes.py`` builds every one of them through ``klayout
-zz`` and checks the message and that no file was written.
