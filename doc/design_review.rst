Design review
=============

This table keeps every failing case that was found in the plan of the
amplifier, with its severity, the fix we made or the reason there is none, and
the test or run that covers it. Rows R1 to R10 come from the review of the
architecture. Rows S1 to S3 come from a second review of the plan. Those three
cases were found by reading the plan and working them by hand, and none of them
has been simulated yet, because the amplifier does not exist yet.

No netlist, layout or testbench of the amplifier exists yet, so of the covers
below only the guard-ring rule of R9 has been run, on its own test cases and
on the library's cells. Every other cover names the pending row that holds it
until it is built and passing.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Row
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - Loop sign. With ``in`` on the gate of M1, the device on the diode side
       of the mirror, a rise at ``in`` raises ``x`` and ``out``, so the loop is
       positive and latches. ``.op`` can still land on the metastable point,
       and the AC rows then look normal.
     - high
     - ``in`` drives M2 (drain at ``x``) and ``vref_f`` drives M1.
     - The ``loop`` testbench checks that the return ratio is positive and
       real at low frequency, and the ``startup`` testbench must reach the
       operating point from a supply ramp. Not built yet (``tia:*``).
   * - R2
     - Loop probe. Every series element of the loop lies inside the cell and
       the sign-off simulates only the extracted cell, so a testbench has
       nowhere to break the loop and the phase margin row cannot be measured.
     - high
     - Rf and Cf end on their own pin ``fb``, which is tied to ``out`` in every
       testbench and on the tile. The loop testbench places a Tian probe
       between ``out`` and ``fb``. M2's Cgd stays in the forward path.
     - The ``loop`` testbench on the extracted netlist at three corners, with
       its phase margin compared at tt against the Q implied by the peaking in
       the ``ac`` testbench. Not built yet (``tia:*``).
   * - R3
     - Input pair width quartered. Rf's own 1.29 pA/rtHz dominates, so the
       noise at 1 MHz only rises to about 1.7 pA/rtHz (the first-cut
       schematic in the architecture, section First-cut check, gave 1.67 at tt
       and 1.75 at slow). The planted fault never crosses the 3 pA/rtHz row.
     - high
     - The fault entry stays as the requirements word it, and the pair is
       never shrunk to make it trip. If it is missed, it is listed with the
       figure reached. The specification gained a binding noise-factor row (at
       most 1.4, about 1.25 in the first cut and 1.63 with the pair
       quartered), and a second entry with the same patch is expected to fail
       on it.
     - Fault entries on ``spec:noise_1meg`` and ``spec:noise_factor``. Not
       built yet (``tia:*``). The quartered figures so far come from the
       first-cut schematic only.
   * - R4
     - Headroom at 3.0 V. Vgs6 is 1.25 to 1.4 V with body effect and ``vref_f``
       rose when hot, so at ss with bcs passives, 85 C and 3.0 V M4 leaves
       saturation, A0 falls to about 10 and PSRR to about 19 dB. At -40 C the
       tail is squeezed instead. The first-cut run showed both ends (27.6 dB
       at slow with ``vref_f`` at 1.45 V, and a 0.31 V tail at ss, -40 C with
       1.25 V).
     - high
     - ``vref_f`` near 1.2 V from a replica of the input device plus a drop
       that tracks neither temperature nor the resistor corner. M3 and M4 are
       sized for Vsdsat of at most 0.25 V at ss and 85 C and M6 for gm/ID of 9
       to 10. The search holds 0.1 V saturation margins on M4 and M5 at the
       three corners and the four crossings.
     - Search constraints, not built yet (``jamlay:search``). The shortest
       testbench at the crossings, not run yet (``jamlay:crossings``). The
       operating point at each corner in the datasheet, not written yet
       (``jamlay:views``).
   * - R5
     - CI time. A budget of 25 minutes on 8 cores does not keep a 2-core
       machine inside 60 minutes once the parallel part passes about 12
       minutes, and the amplifier's sign-off alone takes about 25 minutes on
       2 cores.
     - high
     - The budget is set on 2 cores. ``make test`` must finish within 45
       minutes under ``taskset -c 0,1`` with a split per stage, the CI search
       is capped by its number of decks, and the fault builds remake only the
       amplifier.
     - A timed run of ``make test`` on 2 cores, recorded in the README. Not run
       yet, because its largest stage is the amplifier's sign-off, which waits
       on ``tia:*``.
   * - R6
     - Start-up. The bias core has a zero-current state that ``.op`` may pick,
       and with the core off the supply current row passes on its own maximum.
       Nothing exercised power-up or a missing start-up device.
     - medium
     - A ``startup`` testbench ramps vdd in 1 us and in 1 ms, with two binding
       rows (settled within 50 us), and a planted fault removes the start-up
       device. The slow ramp needs the supply budget of S1.
     - ``spec:startup``, ``spec:startup_slow`` and the fault
       ``startup_removed``. Not built yet (``tia:*``).
   * - R7
     - Overload. Beyond about 95 uA the loop opens, ``in`` climbs without limit
       under the ideal source, and the charge pushed onto ``vref_f`` decays with
       the 2 us filter, far slower than the settling row.
     - medium
     - The stretch row ``overload_recovery`` (1 us, 500 uA pulse) measures it.
       The clamp at ``in`` was left to the designers at first and is now
       mandatory (S2).
     - The ``overload`` testbench at three corners. Not built yet
       (``tia:*``).
   * - R8
     - Mirror pole. The mirror node carries two wide PMOS gates, so its pole
       sits at 0.12 to 0.4 GHz rather than 1.5 GHz. With Cf at 80 fF that
       leaves 33 to 40 degrees of margin and 1.4 to 3 dB of peaking.
     - medium
     - Mirror L near 0.5 um and Vov of 0.4 to 0.5 V. Cf spans 100 to 300 fF
       counting Cgd, and the search scores a phase margin of at least 55
       degrees at every corner on the schematic.
     - The search score, not built yet (``jamlay:search``). The ``loop`` and
       ``ac`` rows after extraction, not built yet (``tia:*``).
   * - R9
     - Guard ring deleted. The kit's LU.b only flags N+ with no tie within
       20 um, and the neighbouring rings satisfy it. Our own LU.b misses it
       for a short pair, a ring-closure check cannot see a ring that is gone,
       and LVS and extraction treat ptap as a wire.
     - medium
     - The project's guard-ring rule requires every NMOS gate inside the hole
       of a closed ptap ring and every PMOS gate inside a closed ntap ring in
       its NWell. LU.b is still measured as well.
     - ``make rules`` with its own tests. Its case ``ring_nmos_outside``, an
       NMOS beside a closed ptap ring, meets LU.b and fails the guard-ring
       rule. The fault ``guard_ring_deleted`` run through ``make rules``, not
       built yet (``tia:*``).
   * - R10
     - Integrated noise. The term en 2 pi f Ct integrates to about 6.7 nA over
       50 MHz, not 4 nA, so the total is 11.8 to 12.7 nA against the 12 nA
       stretch row.
     - medium
     - The budget was corrected with the noise-gain plateau 1 + Ct/Cf counted.
       A higher gm2 is the lever, and the row may stay a stretch miss.
     - The ``noise`` testbench, stretch row ``noise_integrated``. Not built yet
       (``tia:*``).
   * - S1
     - Slow start-up against supply rejection. With vdd ramped to 3.3 V in
       1 ms, vdd passes 90% at 0.9 ms and is still 165 mV short 50 us later,
       so ``out`` can be within 1 mV only if it moves less than 6.1 mV/V. The
       load mirror path alone gives 1/A0, about 13.6 mV/V (37.3 dB in the
       first-cut run), which leaves ``out`` 2.3 mV off at that point, and it
       settles about 78 us after 90%. At slow (34.2 dB, 3.0 V) the error is
       2.9 mV and settling takes 83 us, and at fast 2.3 mV and 78 us. The
       80 kHz filter passes a change this slow, so the reference adds its own
       drift, and the first-cut run used an ideal reference, so these figures
       are optimistic. The case holds, and ``startup_slow`` fails at all three
       corners while the plan asked only for A0 of at least 50.
     - high
     - ``out`` must move less than 1 mV between 95% and 100% of vdd, reference
       included, at every corner. At 3.6 V that is 5.6 mV/V (45 dB at DC), so
       A0 must exceed about 180 before the reference takes its share, against
       75 today. The gain comes from cascoding the pair and load or an
       equivalent structure. A plain cascoded PMOS load has no margin at
       3.0 V and slow, because ``x`` rests near 2.3 V and two saturation
       voltages of 0.25 V plus two 0.1 V margins use the remaining 0.7 V. The
       structure is therefore still open and is chosen with the headroom
       checked at slow and at the crossings before layout.
     - ``spec:startup_slow`` at three corners, not built yet (``tia:*``). The
       budget as a search score, not built yet (``jamlay:search``). The
       crossings, not run yet (``jamlay:crossings``).
   * - S2
     - Overload pulse on the input gate. Without a clamp, ``out`` sits at M7's
       floor (about 0.1 V) and all 500 uA flows through Rf, so ``in`` rises to
       about 5.1 V in roughly 13 ns (500 uA into 1.25 pF is 0.4 V/ns), and to
       about 5.6 V with Rf near 11 kOhm at slow (the case's 6 V assumed a wider
       spread). M1 is off, so M3 and M4 carry nothing and M2 cannot take the
       tail either (the case has M2 taking the whole tail, but the result is
       the same). Its source and drain both fall to vss, and its 3.3 V gate
       oxide sees the whole 5 to 5.6 V. A real photodiode with its cathode at
       3.3 V would forward-bias with ``in`` near 3.9 V, which is still past the
       rating. The case holds, and only a stretch row watched it.
     - high
     - The clamp from ``in`` to vss is mandatory. It turns on about 0.25 V
       above ``vref_f`` and must keep its capacitance and leakage well inside
       the bandwidth and noise rows. The overload testbench reports M2's
       largest gate-source and gate-drain voltages over the pulse and its
       recovery, and a row of the project's own configuration holds both to
       the 3.3 V rating at every corner.
     - The ``overload`` testbench at three corners with the new row. Not built
       yet (``tia:*``).
   * - S3
     - Photocurrent sign. The plan models the photodiode only as 1 pF to
       ground and never says which terminal sits on ``in``. With the cathode on
       ``in`` and the anode on ground, photocurrent flows out of ``in`` and
       ``out`` rises by Iph Rf. At slow ``x`` can then only climb from about
       2.3 V to 2.75 V before M4 leaves saturation, about 42 uA of range
       instead of 95 uA, and the clamp never acts because ``in`` falls in
       overload. With the anode on ``in`` and the cathode on a positive bias,
       photocurrent flows into ``in`` and ``out = vref - I Rf`` falls (10 uA
       takes ``out`` from 1.2 V to 1.1 V), which is what the plan's operating
       point, 95 uA range and clamp assume. A cathode bias taken from vdd
       couples ripple through the diode's 1 pF into Rf (2 pi x 1 MHz x 1 pF x
       10 kOhm = 0.063), which leaves 24 dB of PSRR. The case is partly wrong.
       The 1 pF to ground is the right small-signal model for either
       connection as long as the far terminal is quiet, so the plan has no
       contradiction, only a missing sign. The range and PSRR figures are right
       for the connections they describe.
     - medium
     - We adopt photocurrent into ``in``, with the anode on ``in`` and the
       cathode on a quiet positive bias separate from vdd. The pin table, every
       testbench and the datasheet use that sign, and the testbenches keep the
       1 pF to ground with the ideal source pushing its current into ``in``.
     - The ``pulse``, ``overload`` and ``dc`` testbenches with that sign, not
       built yet (``tia:*``). The datasheet's pin table, not written yet
       (``jamlay:views``).

The fixes of S1 to S3 stand as design rules in the note on the transimpedance
amplifier (sections Photocurrent sign, Start-up and supply rejection, and Input
clamp and overload) until the amplifier is built.

Two smaller corrections came out of the review of the architecture as well. Rf
is centred near 10.0 kOhm, because the slow corner left only 4% of margin to
12 kOhm at 10.5 kOhm. The highest supply current is reached hot with bcs
passives at 3.6 V (about 2.35 mA), not at the fast corner of the
specification.
