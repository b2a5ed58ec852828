Transimpedance amplifier
========================

The amplifier (cell ``tia``) is not built yet. No netlist, layout or testbench
of it exists, and the pending row ``tia:*`` holds it until it is sized, drawn,
extracted and meets the rows of the specification. This note sets the rules
that its design must follow, including those from rows S1 to S3 of the design
review.

It is a shunt-feedback stage. An NMOS pair with a tail current drives a 1:1
PMOS mirror, and a source follower buffers the mirror's output node ``x`` onto
``out``. Rf and Cf run from ``fb`` back to ``in``, and ``fb`` is tied to ``out``
outside the cell so that the loop testbench can break the loop there. The
photodiode drives ``in`` on M2's gate (the inverting input), and M1's gate sits
at the filtered reference ``vref_f``. A beta-multiplier bias core with its own
start-up device sets about 20 uA for the mirrors. ``vref`` is taken from a
replica of the input device plus a small drop and filtered by R_filt
(100 kOhm) and C_filt (20 pF) into ``vref_f``.

.. list-table:: Pins
   :header-rows: 1
   :widths: 10 12 78

   * - Pin
     - Direction
     - Function
   * - ``in``
     - input
     - Photodiode anode. Photocurrent flows into this pin.
   * - ``out``
     - output
     - Output, falls by Iph Rf under light
   * - ``fb``
     - input
     - Far end of Rf and Cf, tied to ``out`` in every testbench and on the tile
   * - ``vdd``
     - supply
     - 3.0 to 3.6 V
   * - ``vss``
     - supply
     - Ground and substrate

.. list-table:: Devices and starting points
   :header-rows: 1
   :widths: 14 86

   * - Device
     - Starting point
   * - M1, M2
     - sg13_hv_nmos common-centroid pair, 0.3 mA each, gm/ID about 10,
       L = 1 um. M1 (drain at the mirror diode) has ``vref_f`` on its gate and
       M2 (drain at ``x``) has ``in``.
   * - M3, M4
     - sg13_hv_pmos 1:1 mirror with dummies, M3 the diode, L about 0.5 um,
       Vov 0.4 to 0.5 V
   * - M5
     - Tail, 0.6 mA, L = 1 um
   * - M6
     - Follower from ``x`` to ``out``, 0.8 mA, gm/ID 9 to 10, bulk on ``vss``
   * - M7
     - Follower sink, L = 1 um
   * - Rf
     - rppd serpentine, about 10.0 kOhm, centred so that the slow and fast
       corners keep equal margin to 12 and 8 kOhm
   * - Cf
     - cap_cmim, 100 to 300 fF including M2's Cgd (about 45 fF)
   * - Clamp
     - From ``in`` to ``vss``, mandatory (see below)

Photocurrent sign
-----------------

Photocurrent flows into ``in``. The photodiode's anode is on ``in`` and its
cathode on a quiet positive bias that is separate from vdd. For a current I
into ``in``, ``out = vref - I Rf``, so 10 uA moves ``out`` from 1.2 V down to
1.1 V with Rf at 10 kOhm. The pin table, the testbenches and the datasheet
use this sign.

The other connection, with the cathode on ``in`` and the anode on ground,
draws current out of ``in`` and ``out`` rises instead. That costs more than the
sign. At 3.0 V and the slow corner ``x`` can only climb from about 2.3 V to
2.75 V before M4 leaves saturation, which is about 42 uA of range instead of
95 uA, and the input clamp never conducts because ``in`` falls in overload.

The cathode bias must be quiet because the diode's capacitance couples any
ripple on it straight into Rf. With 1 pF and 10 kOhm the gain from the cathode
to ``out`` at 1 MHz is 2 pi x 1 MHz x 1 pF x 10 kOhm = 0.063, so a cathode on
vdd would leave only 24 dB of supply rejection against the 30 dB row.

Every testbench models the photodiode as 1 pF from ``in`` to ground, which is
right for this connection because the cathode bias is an AC ground, and places
an ideal current source beside it that pushes current into ``in``. The
``pulse`` testbench steps 0 to 10 uA into ``in``, the ``overload`` testbench
applies 500 uA into ``in``, and the ``dc`` testbench sweeps the current into
``in`` to find the swing.

Operating point
---------------

With no photocurrent no DC current flows in Rf, so ``out``, ``fb`` and ``in``
all rest at ``vref_f`` (about 1.2 V) and ``x`` sits one Vgs6 higher. Because
M6's bulk is the substrate, body effect raises Vgs6 to about 1.0 V at tt, and
``x`` rests near 2.3 V at the slow corner. Every device must stay saturated at
3.0 V, at both temperature ends and at the corner crossings, with these
margins:

- The load needs ``x`` at most vdd - Vsdsat4 - 0.1 V, with Vsdsat of M3 and M4
  at most 0.25 V at ss and 85 C.
- The tail needs ``vref_f`` - Vgs2 of at least Vdsat5 + 0.1 V, and Vgs2 is
  highest at ss and -40 C.
- The output falls by Iph Rf and M7 needs about 0.3 V, so the linear range is
  about (``vref_f`` - 0.3 V)/Rf, or 95 uA at tt.

The window for ``vref_f`` is narrow, which is why ``vref`` follows a replica of
the input device over process and temperature.

Current budget
--------------

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Branch
     - Current at tt
   * - Tail (M5)
     - 0.6 mA
   * - Follower (M6, M7)
     - 0.8 mA
   * - Bias core, two legs
     - 0.04 mA
   * - Reference leg and mirror references
     - 0.06 mA
   * - Total
     - about 1.5 mA

The highest supply current is reached hot with bcs passives at 3.6 V (about
2.35 mA), against the 3 mA row. The clamp draws nothing at rest, and any
cascode bias added for supply rejection must fit in the remaining margin.

Start-up and supply rejection
-----------------------------

The bias core has a zero-current state, so its start-up device must take it
out of that state at all corners and both ramp rates. The ``startup`` testbench
ramps vdd from 0 in 1 us and in 1 ms, and ``out`` must stay within 1 mV of its
operating point within 50 us of vdd passing 90%.

The slow ramp sets the supply budget. Between 95% and 100% of vdd, ``out``
must move less than 1 mV at every corner, with the reference and bias core
included, because with a 1 ms ramp vdd is still 5% short 50 us after it passes
90%. This is a DC figure and is much tighter than the 30 dB PSRR row at
1 MHz.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - 5% of vdd
     - Allowed at DC
     - Rejection needed
   * - tt, 3.3 V
     - 165 mV
     - 6.1 mV/V
     - 44.3 dB
   * - slow, 3.0 V
     - 150 mV
     - 6.7 mV/V
     - 43.5 dB
   * - fast, 3.6 V
     - 180 mV
     - 5.6 mV/V
     - 45.1 dB

The load mirror path alone puts about 1/A0 of vdd on ``out``. With A0 near 75
that is 13.6 mV/V, so ``out`` is still about 2.3 mV off at 95% and the slow
start-up row is missed at all three corners by about 30 us. A0 must exceed about
180 before the reference takes any share, so the pair and load need a cascode
or an equivalent structure. Note that a plain cascoded PMOS load has no margin
at 3.0 V and the slow corner, because ``x`` rests near 2.3 V and two saturation
voltages of 0.25 V plus two 0.1 V margins take the remaining 0.7 V. Whatever
structure is chosen must have its headroom checked at the slow corner and at
the crossings before layout, and the search scores the budget as a DC step of
vdd from 95% to 100% at the corners it runs.

The reference is the second path. The 80 kHz filter does nothing for a 1 ms
ramp, so any change of ``vref`` with vdd reaches ``out`` at unity gain. With
the replica at gm/ID of about 10, each percent per volt of change in the bias
current moves ``vref`` by about 1 mV/V, and the drop adds its own share. The
bias core's current must therefore move well below the few percent per volt
that a plain beta multiplier gives.

Input clamp and overload
------------------------

The clamp from ``in`` to ``vss`` is mandatory. It turns on once ``in`` rises
about 0.25 V above ``vref_f`` and carries the whole overload current. Without
it a 500 uA pulse drives ``out`` to M7's floor (about 0.1 V) and pushes all of
the current through Rf, so ``in`` reaches about 5.1 V within roughly 13 ns, or
5.6 V with Rf near 11 kOhm at the slow corner. M1 then turns off, M3 and M4
carry nothing, and M2's source and drain fall to ``vss``, so its gate oxide
sees the whole voltage. A real photodiode limits ``in`` at its cathode bias
plus a forward drop (about 3.9 V for a 3.3 V cathode bias), which is still past
the rating, so the clamp is needed on the tile and not only in the testbench.

The clamp's capacitance adds to the input node and its leakage adds shot noise,
so both must stay well inside the bandwidth and noise rows. For example, 30 nA
of leakage adds about 0.1 pA/rtHz in quadrature with Rf's 1.29 pA/rtHz.

The ``overload`` testbench applies a 1 us, 500 uA pulse into ``in`` at every
corner. It reports the recovery time for the stretch row ``overload_recovery``
and M2's largest gate-source and gate-drain voltages over the pulse and its
recovery. A row of the project's own configuration holds both magnitudes to
the 3.3 V rating of the sg13_hv devices at every corner, and unlike the
recovery time it gates the release.
