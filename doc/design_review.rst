Design review
=============

This table keeps every failing case that was found in the plan of the
amplifier, with its severity, the fix we made or the reason there is none, and
the test or run that covers it. Rows R1 to R10 come from the review of the
architecture and rows S1 to S3 from a second reading of the plan. S1 could not
be fixed by sizing, so the amplifier became a PMOS-input telescopic cascode
with no follower, and one fresh review of that plan, with the first-cut decks
rerun, gave rows T1 to T3. A review of the schematic as built gave rows U1 to
U7. Rows L1 to L6 come from a review of the plan for the search, the layout
and the hand-over views. Rows E1 to E12 come from building the search's
evaluator (see the note on the search's evaluator), its tests, and one fresh
review of it as built, which changed the plan's view of the amplifier. Rows P1
to P7 come from a review of the landed library of primitives and from drawing
the group and the MIM array without dummies, which the amplifier's layout will
place, and a fresh probe of both with shapes that no sweep cell holds.

The amplifier now exists as a schematic (see the note on the transimpedance
amplifier). Its nine testbenches, five small-signal and four large-signal, run
in ``signoff run signoff/tia.toml`` at the four corners of the specification
(tt, slow, fast and ss_bcs), and ``make crossings`` runs the ``ac`` and
``loop`` testbenches at the other three crossings. The layout does not exist
yet, so covers that need it name the row of ``signoff/pending`` that holds
them.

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
     - ``in`` drives M2 (on the output side of the mirror) and ``vref_f``
       drives M1.
     - The ``loop`` testbench prints the real part of the return ratio at
       100 kHz, 888 to 1543 at the four corners and 601 or more at the
       crossings. The ``startup`` testbench reaches the operating point from
       both supply ramps at every corner (``spec:startup`` and
       ``spec:startup_slow``).
   * - R2
     - Loop probe. Every series element of the loop lies inside the cell and
       the sign-off simulates only the extracted cell, so a testbench has
       nowhere to break the loop and the phase margin row cannot be measured.
     - high
     - Rf and Cf end on their own pin ``fb``, which is tied to ``out`` in every
       testbench and on the tile. The loop testbench places a Tian probe
       between ``out`` and ``fb``. M2's Cgd stays in the forward path.
     - The ``loop`` testbench at four corners on the schematic, and on the
       extracted netlist once the layout exists (``tia:spec:phase_margin``).
       Its crossover and phase margin are compared at tt with the return ratio
       recovered from the ``ac`` testbench (T3).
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
     - Fault entries ``input_pair_quartered`` on ``spec:noise_1meg`` and
       ``input_pair_quartered_factor`` on ``spec:noise_factor``, run by the
       sign-off on the schematic items until the layout exists. The first is
       missed (1.58, 1.64, 1.48 and 1.91 pA/rtHz at tt, slow, fast and
       ss_bcs) and stands in ``signoff/pending``. The second catches it with
       little room (1.480, 1.470, 1.501 and 1.639 against 1.4).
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
     - ``vref`` is now an NMOS replica of M3 plus about 0.1 V, so it follows
       the mirror and not the input device, and ``tests/test_oppoint.py``
       holds 0.1 V of margin on every device of the stack at 95% of vdd at the
       four corners. The operating-point report prints the crossings too.
       The search constraints are not built yet (``jamlay:search``).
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
     - The timed run of ``.ci/run`` on 2 cores recorded in the README. The
       amplifier's sign-off on the schematic took 7 min 5 s on 2 cores, of
       which the six fault entries took 222 s. Its extraction comes with the
       layout.
   * - R6
     - Start-up. The bias core has a zero-current state that ``.op`` may pick,
       and with the core off the supply current row passes on its own maximum.
       Nothing exercised power-up or a missing start-up device.
     - medium
     - A ``startup`` testbench ramps vdd in 1 us and in 1 ms, with two binding
       rows (settled within 50 us), and a planted fault removes the start-up
       device. The slow ramp needs the supply budget of S1.
     - ``spec:startup`` and ``spec:startup_slow`` on the schematic: 21.5 to
       33.4 us on the 1 us ramp and 0 us on the 1 ms ramp at the four corners.
       The faults ``startup_removed`` and ``startup_removed_slow`` take the
       injector out, and the core then stays off at every corner, so both
       rows fail and both entries are caught. The layout items wait for the
       layout (``tia:spec:startup``, ``tia:spec:startup_slow``).
   * - R7
     - Overload. Beyond about 95 uA the loop opens, ``in`` climbs without limit
       under the ideal source, and the charge pushed onto ``vref_f`` decays with
       the 2 us filter, far slower than the settling row.
     - medium
     - The stretch row ``overload_recovery`` (1 us, 500 uA pulse) measures it.
       The clamp at ``in`` was left to the designers at first and is now
       mandatory (S2).
     - The ``overload`` testbench at four corners, stretch row
       ``overload_recovery``: 24 and 28 ns at tt and slow, missed at fast (296
       ns) and ss_bcs (1268 ns), as U4 describes.
   * - R8
     - Mirror pole. The mirror node carries two wide PMOS gates, so its pole
       sits at 0.12 to 0.4 GHz rather than 1.5 GHz. With Cf at 80 fF that
       leaves 33 to 40 degrees of margin and 1.4 to 3 dB of peaking.
     - medium
     - Mirror L near 0.5 um and Vov of 0.4 to 0.5 V. Cf spans 100 to 300 fF
       counting Cgd, and the search scores a phase margin of at least 55
       degrees at every corner on the schematic.
     - In the telescopic cascode the mirror node ``d1`` carries only NMOS
       gates, and the ``loop`` testbench gives 54.6 to 58.4 degrees at the
       four corners and 53.7 or more at the crossings with 0.1 pF added. The
       search score is not built yet (``jamlay:search``), and the rows after
       extraction wait for the layout.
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
       rule. The fault ``guard_ring_deleted`` run through ``make rules`` comes
       with the amplifier's layout.
   * - R10
     - Integrated noise. The term en 2 pi f Ct integrates to about 6.7 nA over
       50 MHz, not 4 nA, so the total is 11.8 to 12.7 nA against the 12 nA
       stretch row.
     - medium
     - The budget was corrected with the noise-gain plateau 1 + Ct/Cf counted.
       A higher gm2 is the lever, and the row may stay a stretch miss.
     - The ``noise`` testbench, stretch row ``noise_integrated``: 11.8, 12.3,
       11.0 and 13.7 nA at tt, slow, fast and ss_bcs on the schematic, so the
       row is missed at slow and ss_bcs. The bias core's noise, which reaches ``out`` through the
       reference, takes 3 to 5 nA of it (U3).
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
       75 today. No sizing of the NMOS pair with a follower reached that, so
       the amplifier became a PMOS-input telescopic cascode with an NMOS
       low-voltage cascode mirror and no follower, with every node of the
       signal path referred to ``vss`` or ``vref_f``. Our budget is 0.5 mV
       for that step, bias and reference included, which is why the bias core
       and the copies that feed the tail and the reference are cascoded.
     - The supply step in ``tests/test_oppoint.py`` (below 0.5 mV at the four
       corners, with a hand check of one point), and the same step printed by
       the ``startup`` testbench (0.097 to 0.116 mV), held against the
       operating-point runs in ``tests/test_largesignal_hand.py``.
       ``spec:startup_slow`` on the schematic: ``out`` is inside its window
       before vdd reaches 90% at every corner. The budget as a search score is
       not built yet (``jamlay:search``).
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
       recovery, and the binding row ``input_stress`` of the specification
       holds both to the 3.3 V rating at every corner. The clamp is a PMOS
       (20/0.4 um) from ``in`` to ``vss`` in a well on ``in``, with its gate on
       ``vcl`` about 0.1 V below ``vref_f``.
     - ``spec:input_stress`` on the schematic: 0.94, 1.08, 0.89 and 1.04 V at
       tt, slow, fast and ss_bcs. The fault ``clamp_removed`` reaches 3.90,
       4.46, 3.34 and 3.36 V and is caught at every corner, with only 0.04 V
       of room at fast. With the clamp in place every small-signal row still
       passes on the schematic.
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
     - Every testbench pushes its current into ``in``, and the ``ac`` testbench
       reads Zt as -v(out) for that sign. The ``pulse``, ``overload`` and
       ``dc`` testbenches push their step, pulse and sweep into ``in``, and
       the ``dc`` testbench measures the swing on that side. The datasheet's
       pin table waits for the datasheet (``jamlay:views``).
   * - T1
     - Gain-bandwidth at ss with bcs passives. The plan took gm2 near 5 mS,
       but the PSP model gave 2.3 to 2.7 mS at 0.5 mA and L = 1 um. At ss with
       bcs passives, 3.0 V and 85 C the first cut reached 46.9 degrees and
       0.79 dB of peaking, and 1.15 dB with 0.1 pF added at ``in`` and
       ``out``. Raising Cf far enough took the slow corner's bandwidth down to
       about 40 MHz, because the slow corner's Rf Cf pole bounds Cf.
     - high
     - The phase margin is bought with gm: about 0.73 mA per side at tt and
       pair L = 0.5 um.
     - ``make crossings`` on the schematic: 55.2 degrees at ss with bcs
       passives as drawn and 54.3 with 0.1 pF added, 53.7 at the fast corner
       with the allowance, the least of all seven. The ``loop`` and ``ac`` rows
       after extraction wait for the layout. The search score is not built yet
       (``jamlay:search``).
   * - T2
     - Cascode bias. With ``vcn`` at 1.4 V and ``vcp`` 0.5 V below ``vref_f``,
       M3 and M4 were in triode at every corner and M1 and M2 kept only 0.03
       to 0.08 V of margin.
     - medium
     - ``vcn`` is a replica of M4c standing on a resistor drop of Vdsat of M4
       plus about 0.15 V, and ``vcp`` comes from a follower on ``vref_f``, a
       resistor drop and a replica of M1c, so that M1's Vsd tracks the pair.
       The mirror is 128/2 um and the cascodes of the pair 300/0.5 um, which
       widened the window between M1's and M2c's margins. M3c and M4c are
       80/0.5 um, because at 64 um M3 kept only 0.0997 V at ff with wcs
       passives and -40 C.
     - ``tests/test_oppoint.py``: every device of the stack at least 0.1 V
       inside saturation at 95% of vdd at the four corners. At the crossings
       the least is 0.106 V (M1 at ff with wcs passives, -40 C). The
       operating-point table per corner in the note on the transimpedance
       amplifier.
   * - T3
     - Phase-margin cross-check. The plan compared the loop testbench's phase
       margin with the Q implied by the ``ac`` testbench's peaking, but the Rf
       Cf roll-off hides the closed-loop peak (0.0 dB of peaking at 54.5
       degrees in the first cut), so that check would pass any probe or fail a
       correct one.
     - medium
     - The return ratio is recovered from the ``ac`` testbench as
       T = Zt/(Zf - Zt), with Zf (Rf parallel to Cf) simulated alone at the
       same corner and bias, and its crossover and phase margin are compared
       with the Tian probe.
     - ``tests/test_return_ratio.py`` at tt: crossover within 10% and phase
       margin within 3 degrees, failing on a garbled or missing testbench
       output and on a probe with its sense swapped (a planted patch applied
       to a copy).
   * - U1
     - Follower feed. The copies of I_B that fed ``sf`` had no headroom at ss
       with bcs passives, 85 C and 2.85 V (margin -0.08 V), so ``vcp`` moved
       14.3 mV over the supply step and PSRR at 1 MHz fell to 52 dB there.
     - low
     - The follower is fed from the tail mirror's gate by a 16/1 um device,
       which has the tail's headroom.
     - One run of the ``psrr`` testbench at the crossings on 2026-12-25,
       through a configuration that is not in the repository: 62.2 dB
       at ss with bcs passives, 65 to 67 dB elsewhere. ``vcp`` now moves
       2.9 mV there. No test holds ``vcp``'s step.
   * - U2
     - Thin saturation margins. The 0.1 V rule was met with no room at the
       crossings (M3 0.0997 V at ff with wcs passives, -40 C), and in 40
       mismatch samples at 2.85 V M3, M4 and M1 fell to 0.085 to 0.091 V at
       that crossing and M3c to 0.087 V hot with bcs passives. The drop on
       ``r_vcn`` runs from 0.43 to 0.72 V over the corners, which starves M3
       and M4 cold and M3c and M4c hot.
     - low
     - M3c and M4c grew to 80/0.5 um and ``r_vcn`` was shortened, so every
       device keeps at least 0.106 V at every corner and crossing. The margin
       rule is held at the nominal point only. A drop that tracks Vdsat of M4
       more closely (an NMOS replica in place of the rppd) is left to the
       search.
     - ``tests/test_oppoint.py`` at the four corners, and the crossings in
       ``python -m jamlay.tia.oppoint``. Mismatch of the margins is not run.
   * - U3
     - Bias noise. The plan budgeted about 1% of noise for the reference, but
       the bias core's current noise reaches ``vref`` through the reference
       diode and r_ref and passes the 40 kHz filter at low frequency. At
       1 MHz the bias and reference add 8.9% of the output noise power at tt,
       and 3 to 5 nA to the integrated noise, which misses its stretch row at
       slow (12.25 nA against 12).
     - low
     - The core's devices were lengthened from 2 to 4 um, which took the
       noise factor at fast from 1.33 to 1.26. A trial at 8 um broke the
       supply step and was dropped. A second filter section or a buffered
       reference remain open, since the row is a stretch row.
     - The ``noise`` testbench, stretch row ``noise_integrated``, and the
       noise budget in the note on the transimpedance amplifier.
   * - U4
     - Overload recovery. After a 1 us, 500 uA pulse ``vref_f`` keeps 0.8 to
       1.5 mV of offset, which decays with the 4 us filter, so recovery takes
       29 ns at tt but 334 to 1291 ns at fast and the hot crossings, against
       the 100 ns stretch row. tt passes only because its residue is 0.87 mV.
     - low
     - None. The filter's time constant is set by the start-up rows and
       R_filt's noise, and a buffered ``vref_f`` or a larger C_filt is left
       open because the row is a stretch row. The plan foresaw this miss.
     - The ``overload`` testbench, stretch row ``overload_recovery``: 24, 28,
       296 and 1268 ns at tt, slow, fast and ss_bcs on the schematic, with
       0.7 to 1.3 mV of residue after the pulse.
   * - U5
     - Rf not centred. Zt was 10.33 kOhm at tt, 0.56 kOhm below 12 at slow and
       1.26 kOhm above 8 at fast, and wiring resistance will raise slow
       further.
     - low
     - Rf's segments are 9.65 um instead of 10 um, which leaves 0.96 kOhm to
       12 at slow and 0.94 kOhm to 8 at fast.
     - The ``ac`` testbench: 9.97, 11.04 and 8.94 kOhm at tt, slow and fast.
   * - U6
     - The start-up pull-up sees the whole supply. Its gate is on ``vss`` and
       its drain near ``vss`` at rest, so at 3.6 V both \|Vgs\| and \|Vds\|
       are 3.6 V, above the 3.3 V that the lock applies to M2 and that the
       model file's header names.
     - low
     - The pull-up is two devices in series, 0.3/10 um above 5/10 um, with
       their gates on ``vcl`` (0 V while the core is off). At rest the lower
       one sits near its threshold, and at 3.6 V neither device sees more
       than 2.7 V at any process and temperature we ran (tt, ss and ff at -40
       and 85 C).
     - Operating points at 3.6 V on 2026-12-25, and the ``startup`` testbench
       at the four corners (settled in 21.5 to 33.4 us). No test holds the
       pull-up's voltages.
   * - U7
     - Model range. The tail's 20 um fingers, the load's 16 um fingers and
       the pull-up's 20 um length lay outside the range that the model file
       states (W up to 10 um per finger, L up to 10 um).
     - low
     - The tail is drawn with 10 um fingers, the load with 8 um fingers and
       the pull-up with L = 10 um. The margins moved by about 1 mV.
     - ``design/tia.toml``. No test checks the model range.
   * - L1
     - Start-up target. With the start-up device removed, or a core that fails
       to start, every current stays at leakage under ``uic`` and ``out`` ends
       flat. If the testbench compared ``out`` with the run's own final value,
       the slow ramp would read near 0 and pass. If it compared with ``.op``,
       which may land on the zero-current state, the figure would flip between
       a false pass and a false fail.
     - high
     - The target is the live operating point: ``.op`` with a nodeset on the
       bias core, accepted only when Idd and ``v(rb)`` (I_B times R_B) are
       within 20% of the corner's nominal in ``design/tia_nominal.toml``. A
       ramp whose Idd at its end is below half of that nominal counts as never
       settled, and a run that never settles reports its whole span after the
       90% mark, never 0. Every testbench that starts from ``.op`` uses the
       same nodeset and check, the crossings' too.
     - The post ``jamlay.tia.largesignal`` with ``tests/test_largesignal.py``
       (a dead core with a flat ``out`` reports the span, an Idd 21% off is
       refused) and ``tests/test_benches.py`` (the same nodeset in every
       testbench, the nominal file against a fresh .op at tt). The faults
       ``startup_removed`` and ``startup_removed_slow`` are caught at all four
       corners, and ``tests/test_faults.py`` plants ``core_cut`` (R_B off
       ``vss``) in a copy, where the ``startup`` testbench's post refuses the
       ``.op`` (Idd 0.130 mA against 1.727, ``v(rb)`` 0.560 V against 0.161).
       The search's evaluator holds MB1's current and Idd the same way
       (``tests/test_evaluate.py``). The mismatch target is not built yet
       (``jamlay:mc_target``).
   * - L2
     - Drift at the crossing that sets the phase margin. The search minimises
       current until the worst crossing binds, and a later change can move it
       by a few degrees while the sign-off ran only tt, slow and fast.
     - high
     - The lock gained a fourth corner, ss with bcs passives at 3.0 V and
       85 C (``ss_bcs``), so every row is held there. A test of the committed
       point against both netlists and a gate on the extracted capacitance of
       ``in`` and ``out`` come with the search and the extraction.
     - ``signoff run signoff/tia.toml`` at four corners: every row met at
       ss_bcs on the schematic (55.2 degrees, 9.08 kOhm, noise factor 1.31).
       ``tests/test_view.py`` holds the committed point with the view and the
       primitives' netlist at all seven corners, and fails on any margin of
       the score lost at tt or ss_bcs but the listed one
       (``jamlay:misses:score_noise_factor``, 1.313 against 1.3 at ss_bcs).
       The parasitics check comes with the extraction (``tia:spec:*``).
   * - L3
     - Verilog-A check order. pytest runs before ``signoff run``, so a test
       that compares the model with the extracted level finds nothing on a
       clean clone.
     - medium
     - The comparison runs after ``signoff run`` in ``make test`` and reads
       signoff's report.json. A missing report or figure fails.
     - Not built yet (``jamlay:views``).
   * - L4
     - Testbench time. A 1 ms ramp with a fine step takes minutes once the
       netlist is extracted, and nine such ramps would dominate CI.
     - medium
     - Every transient testbench sets a maximum step suited to what it
       measures, shown once to give the same figure as a finer step. The
       plan's 0.5 us on the 1 ms ramp stopped at fast with a timestep too
       small at ``in``, so the testbench uses 0.2 us.
     - The step table in the note on the transimpedance amplifier (27.022
       against 27.023 us, 23.95 against 24.41 ns, 7.804 against 7.808 ns).
       The times on the extracted netlist come with the layout.
   * - L5
     - Grids. A searched or quartered width off the 10 nm grid makes the
       faulted build stop, which signoff counts as no catch.
     - medium
     - Widths are searched on 10 nm (40 nm for the pair) and lengths on 5 nm,
       and each fault's test checks that the faulted copy builds.
     - ``tests/test_faults.py``: every fault patch applies to a copy, the
       copy builds, and its netlist shows the fault. The bias rules snap
       every size they give to the grids (``tests/test_view.py``). The
       search's own grids are not built yet (``jamlay:search``).
   * - L6
     - Wells that extraction cannot see. Magic's rules give no NWell to
       substrate capacitance, so the clamp's well on ``in`` adds 16 to 40 fF
       that neither the budget nor the sign-off sees.
     - low
     - The testbenches carry each well on a signal net as a capacitor sized
       from the drawn well, or the clamp's well moves off ``in``.
     - Not built yet. It needs the drawn wells (``tia:spec:*``).
   * - E1
     - View of summed width. One kit device of the summed width and fingers
       per unit kind gave the input pair 2.4 times the gate resistance noise
       of its 16 units, and 12.39 against 11.85 nA of integrated noise at tt
       (4.5%, past the 2% agreement).
     - medium
     - A unit kind is one kit device of the unit's width and fingers with
       ``m`` set to the unit count, on the kit's subcircuit, never on ours.
     - ``tests/test_view.py``: the view agrees with the primitives' netlist at
       all seven corners, to four digits.
   * - E2
     - Errors on the wrong point. ngspice writes its errors to stderr and
       buffers stdout, so every error landed in the last point's section. A
       skipped ``alterparam`` left a point scored at the sizes of the point
       before it, feasible.
     - high
     - Both streams go unbuffered into one pipe (``stdbuf -o0 -e0``), and the
       whole error line is kept.
     - ``tests/test_evaluate.py``, with a fake ngspice that writes an error to
       stderr during the second of three points.
   * - E3
     - A ramp cut short. With R_B cut, ngspice gave up on the 1 us ramp at
       0.806 us, and the post read the shorter file as a whole run (0.081 us,
       a pass). The end of a ramp was held to the ``.op``'s Idd, which a dead
       ``.op`` sets low as well.
     - high
     - The post refuses a ramp that ends before the deck's stop time, and
       holds the end's Idd to the nominal.
     - ``tests/test_largesignal.py`` (ramps stopped at 0.806 us, 120.9 us and
       1.1 ms), ``tests/test_benches.py`` (the stop times), and the
       ``core_cut`` test of ``tests/test_faults.py``.
   * - E4
     - An unmeasured point ranked above a measured miss. A missing figure
       added 10 to the shortfall, which a measured miss of 10 mV on the
       supply step (19) outweighed.
     - medium
     - The score ranks by the count of missing figures before the shortfall.
     - ``tests/test_score.py``.
   * - E5
     - Square-law bias rules. The drop across ``r_vcp`` scaled with the square
       root of M1's current density, which left M1 and M2 at -0.005 to
       -0.047 V of margin for the pair at IC 1 and below, where a fixed
       ``r_vcp`` gave 0.22 V. ``r_vcn`` did the same to M3 at tail ratio 10.
     - high
     - Each drop is the EKV saturation voltage from the device table plus a
       margin fitted at the hand-set point.
     - ``tests/test_view.py`` (both drops by hand), and
       ``doc/runs/rule_sweep.py``: M1 keeps 0.089 to 0.106 V from IC 10.5 to
       0.41. Below 0.1 V at low inversion the score marks the point.
   * - E6
     - Wide replicas. A rule kept the finger count, so at low inversion the
       follower became one finger of 215 to 523 um, outside the model file.
     - low
     - A replica is split into fingers of at most 10 um.
     - ``tests/test_view.py``.
   * - E7
     - One bad point stopped a batch. A point that the rules or the
       primitives refuse raised out of the whole batch, and a size error
       ended the command in a traceback.
     - medium
     - Such a point carries its error at every corner and the rest run.
     - ``tests/test_evaluate.py`` (a batch of a good point, a point off the
       finger grid and a good point).
   * - E8
     - Partial scores. A run at tt alone printed "feasible" for a point that
       misses at ss_bcs.
     - low
     - A score at fewer than the seven corners says so and fails.
     - ``tests/test_evaluate.py``.
   * - E9
     - Sizes lost in the view. A primitive that wrote ``m``, ``as`` or ``b``
       would have been merged without them.
     - low
     - The view refuses any size it does not carry over.
     - ``tests/test_view.py``.
   * - E10
     - Transient fallback. When gmin and source stepping both fail, ngspice
       runs a 10 us transient for the ``.op``, which leaves the 4 us
       reference filter unsettled (at fast, ``vref_f`` 43 mV low and ``out``
       2.66 mV off over the supply step) while Idd passes the live check.
     - medium
     - The evaluator and the testbenches' post refuse such an ``.op``.
     - ``tests/test_evaluate.py``, ``tests/test_largesignal.py``.
   * - E11
     - Transient rows and the tail's range. The score does not run the
       start-up, overload, step and swing rows, and the plan's tail current
       of 0.8 to 2.4 mA needs more than the tail mirror's 1:16 (1.45 mA at
       tt).
     - low
     - None here. The search must hold its written point to ``signoff run``,
       and its bounds must fit the mirror.
     - ``jamlay:search``.
   * - E12
     - Batch cost. ngspice's ``reset`` costs 0.075 s a point against 0.13 s
       for a fresh process with its models, so the batch is 1.07 times
       cheaper than a process a candidate, against the goal of 1.5.
     - low
     - Three attempts did not reach it, and both goals together need the
       reset to cost at most 0.04 s. The view gives a factor of 3.2 over the
       primitives' netlist instead.
     - ``jamlay:misses:batch_cost``; the cost table in the note on the
       search's evaluator.
   * - P1
     - Units centred between grid points. A unit of one or three fingers at
       a length that is an odd multiple of 5 nm has its gate centre on a
       2.5 nm point, and the riser and via drawn about it had each edge
       snapped on its own: ``Mirror(w=5.64, l=1.235, fingers=1, ratio=8)``
       gave M1.a and V1.a errors in the kit's deck, NMOS and PMOS alike.
     - high
     - ``jamlay.route`` snaps a centred shape's low edge and adds its exact
       size, in every via, via stack, wire and riser.
     - ``odd_length_sweep`` in ``signoff run signoff/primitives.toml``,
       ``make rules`` and ``make klvs``; ``tests/test_route.py``.
   * - P2
     - Sizes of the wrong kind. ``DiffPair(w="2")`` and ``l=None`` ended in a
       TypeError, ``l=nan`` in a ValueError, ``l=inf`` in an OverflowError,
       and ``w=True`` was drawn as 1 um. In ``design/tia.toml``, ``w =
       "9.4"`` under ``[pair]`` gave a traceback.
     - medium
     - One check in ``jamlay.sizes`` refuses anything but a finite number,
       naming the parameter, before any arithmetic, and the design file's
       reader does the same, naming the block and key.
     - ``tests/cases/sizes.toml``, ``tests/test_sizes.py``,
       ``tests/cases/design_sizes.toml``.
   * - P3
     - Import circle. The resistor primitive read the characterisation module
       to size a segment, which read the catalogue of reference cells, which
       read the resistor.
     - low
     - The rppd figures at typ that a segment needs are read by
       ``jamlay.rppd``, below the primitives, and the characterisation builds
       on it.
     - ``tests/test_layers.py``.
   * - P4
     - PCell library start-up. The kit's PCell library writes and deletes
       ``/tmp/bondpad_code_pre.py`` as KLayout starts, and three pytest
       workers starting KLayout together broke each other's runs.
     - low
     - Each KLayout run of the tests gets its own temporary folder.
     - ``tests/conftest.py``.
   * - P5
     - A PMOS group with a drain on ``vss`` (the amplifier's follower and
       clamp) failed LVS inside a sweep cell, because ``vss`` kept its name
       there as the substrate and its strap joined no ring.
     - low
     - A sweep keeps ``vss`` only for a member with a ptap tie on it and
       renames it in the others.
     - ``group_sweep`` members 14 and 15 in ``signoff run
       signoff/primitives.toml``; ``tests/test_group.py``.
   * - P6
     - Latch-up in large arrays. A group, pair or mirror is tied only by its
       ring, and a unit of 40/38 um lies 20.14 um from it (LU.b, seen only
       by ``make rules``; 20.36 um and LU.a for PMOS in the kit's deck), as
       do four rows of 18 units of 10 um (24.1 um).
     - medium
     - The array measures its farthest Activ from the ring as it is drawn
       and refuses the size, naming it. The amplifier's groups lie well
       inside.
     - ``tests/cases/latchup.toml``, ``tests/test_latchup.py``.
   * - P7
     - Net names of a group that differ only in case (``out`` and ``oUt``)
       were taken, and gave two nets in the layout and one in the kit's LVS
       deck.
     - low
     - Net names must be lower case.
     - ``tests/test_tia_netlist.py``.

Two smaller corrections came out of the review of the architecture as well. Rf
is centred near 10.0 kOhm, because the slow corner left only 4% of margin to
12 kOhm at 10.5 kOhm. The highest supply current is reached hot with bcs
passives at 3.6 V (about 2.35 mA), not at the fast corner of the
specification. In the schematic as built the bias current follows the
resistor corner and the temperature, and the supply current at 95% of 3.0 V
reaches 2.44 mA at ss with bcs passives and 85 C, against 1.73 mA at tt.
