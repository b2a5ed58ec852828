The sizing search's evaluator
=============================

The search sizes the amplifier's signal path by simulating many candidate
points at seven corners, so each point must be cheap to simulate and must be
the same amplifier that the layout will draw. We get both from one size file.
``python -m jamlay.tia.netlist`` writes the primitives' netlist from
``design/tia.toml`` and, beside it, a view in which every unit kind is one kit
device (``build/spice/tia_view.spice``, also written alone by ``python -m
jamlay.tia.view``). ``jamlay.tia.evaluate`` runs the view in
batch ngspice and ``jamlay.tia.score`` turns its figures into a score. The
search itself, with Optuna and SciPy on top, is not built yet
(``jamlay:search`` in ``signoff/pending``).

The view
--------

The view is made from the primitives' own subcircuits, so it can't miss a
device. Every instance of every primitive is mapped onto the amplifier's nets,
a dummy or ring tie whose pins all sit on one net is dropped, and the rest are
merged. The view takes the sizes as given, and a search point gets its bias
sizes from the rules below before its view is written.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Kit device
     - Merged into
     - Parameters
   * - sg13_hv_nmos, sg13_hv_pmos
     - one device per unit kind (same nets, length, width and fingers)
     - ``w``, ``l``, ``ng`` of one unit and ``m``, the unit count
   * - cap_cmim
     - one device per array, of the same area and perimeter as its n units
       (w l = n s\ :sup:`2`, w + l = 2 n s)
     - ``cw``, ``cl``
   * - rppd
     - the segments stay in series
     - ``rw``, ``rl`` of one segment

A MOS unit kind is one kit device with ``m`` set to the unit count, not one
device of the summed width and finger count. We tried the summed form first,
in scratch runs at tt that are not kept. PSP does not scale its gate, bulk and well resistances with the fingers the way
it scales them with ``m``, and on the input pair the gate resistance's noise
came out 2.4 times that of the 16 units (at 20 MHz, tt). The integrated noise
then read 12.39 nA against 11.85 nA for the primitives' netlist, 4.5% apart,
and the noise factor 1.2607 against 1.2406. With ``m`` the two agree to four
digits. Note that ``m`` here sits on the kit's own subcircuit, which passes it
to the model as ``mult``, and never on one of ours. The kit re-evaluates its
``.if`` on the parity of ``ng`` after ``reset``, so a point may change a
unit's fingers. An rppd segment carries two heads whose resistance has its own
temperature coefficient, so merging segments would change the resistor. A
point may therefore change a segment's length but not the count, and a batch
whose points differ in any count of segments, unit kind or net is refused.

The view of the hand-set point has 38 MOS devices, 66 rppd segments and 2
MIM devices. The primitives' netlist has 166 MOS instances (136 without the
dummies), 129 MIM and rppd instances and 27 ring ties.

Bias rules
----------

A point of the search changes only the signal path (tail ratio, pair,
cascodes, load, Rf and Cf). The cascode bias and the reference copy devices of
the signal path, so they must follow it, and ``jamlay.tia.rules`` sizes them
from it. Every current is counted in units of the tail mirror's reference
current, which the bias core sets (90.85 uA at tt), so the pair carries ratio/2
of them per side and the vcp follower a fixed share of 0.4 set by its feed.

.. list-table::
   :header-rows: 1
   :widths: 18 50 32

   * - Block
     - Rule
     - Coefficients
   * - ``vcp_follower``
     - replica of M1 at the follower's current, same length
     - 0.49867
   * - ``vcp_diode``
     - replica of M1c at the follower's current, same length
     - 0.5
   * - ``vcn_diode``
     - replica of M3c and M4c at the bias current, same length
     - 0.13
   * - ``ref_diode``
     - replica of M3 at the reference current, same length
     - 0.6
   * - ``r_vcp``
     - drop of the saturation voltage of M1 plus a margin
     - 10.3366 um/V, 0.101 V
   * - ``r_vcn``
     - drop of the saturation voltage of M4 plus a margin
     - 20.9054 um/V, 0.133 V

A replica's coefficient is its hand-set width over what its rule gives alone.
The drop across ``r_vcp`` sets the source-drain voltage of M1 and M2, and the
one across ``r_vcn`` that of M3 and M4, so each drop stands for a saturation
voltage and a margin. The saturation voltage is the EKV form
2 U\ :sub:`T` sqrt(IC + 1/4) + 3 U\ :sub:`T`, with IC from the technology
current of ``data/devices.csv`` at the device's length and tt. The segment
length follows the drop, and the margin is fitted at the hand-set point from
the drops that ``.op`` gives there at tt (0.348 V across ``r_vcp``, 0.545 V
across ``r_vcn``). The rules give back every size of the hand-set point
exactly, and a test recomputes both drops by hand (``tests/test_view.py``). A
replica is split into fingers of at most 10 um, the widest that the kit's model
file covers. Widths are snapped to the 10 nm finger grid and segment lengths to
the 5 nm grid, and a rule that leaves the kit's range or the device table
stops with the block's name.

A square-law rule for the two drops, our first form, closed most of the pair's
range. With the pair at IC 1 and below, M1 and M2 fell to -0.005 to -0.047 V of
saturation margin at every corner, while a fixed ``r_vcp`` gave them 0.22 V.
With the EKV form, ``python doc/runs/rule_sweep.py`` on 2026-12-25 gave these
least margins over the seven corners, with the allowances.

.. list-table::
   :header-rows: 1

   * - Tail ratio
     - Pair units
     - IC of M1 at tt
     - M1 (V)
     - M2c (V)
     - M3 (V)
     - Score
   * - 16
     - 16
     - 10.5
     - 0.106
     - 0.129
     - 0.113
     - short 0.010
   * - 16
     - 64
     - 2.63
     - 0.098
     - 0.041
     - 0.112
     - short 0.618
   * - 16
     - 256
     - 0.66
     - 0.092
     - -0.026
     - 0.112
     - short 2.553
   * - 10
     - 16
     - 6.57
     - 0.103
     - 0.136
     - 0.104
     - short 0.037
   * - 10
     - 64
     - 1.64
     - 0.095
     - 0.057
     - 0.104
     - short 0.559
   * - 10
     - 256
     - 0.41
     - 0.089
     - -0.006
     - 0.104
     - short 1.683

M1 now keeps 0.09 to 0.11 V down to IC 0.4, a little under the score's 0.1 V
at low inversion. The score reads the margins that the simulation gives, so a
poor rule makes a point infeasible and never passes it. The pair's cascode M2c
runs out of room as the pair grows at a fixed cascode, because the follower's
Vsg falls with the pair's overdrive faster than the drop across ``r_vcp`` does,
so the search must size the cascodes with the pair.

The evaluator
-------------

``python -m jamlay.tia.evaluate`` scores the committed sizes at the seven
corners. The evaluator writes one deck per corner, which loads the kit's
``.spiceinit`` and cornerMOShv, cornerRES and cornerCAP once, and steps through
the points with ``alterparam`` and ``reset``. Every process runs one thread in
its own folder, and ``--jobs`` of them share the cores. One point runs, in
order:

1. ``.op`` at 95% of vdd, for the saturation margin of each stack device and
   ``out``;
2. ``.op`` at vdd, for Idd, MB1's current, ``out`` and ``vref_f``;
3. the transimpedance (1 A into ``in``), for Zt at 1 MHz, the bandwidth and
   the peaking;
4. the noise from 10 kHz to 50 MHz, for the integrated noise, with the input
   noise and the noise factor at 1 MHz read from point 100 of the same sweep;
5. the loop gain from the Tian probe between ``out`` and ``fb``, for the
   phase margin, the crossover and the real part at 100 kHz;
6. the supply rejection at 1 MHz.

The circuit around the amplifier is that of the benches, with 0.1 pF more at
``in`` and 0.15 pF more at ``out`` for the layout, as ``[allowance]`` of
``design/tia.toml`` records. The probe's sources carry no AC except in the
loop runs, so ``fb`` is tied to ``out`` elsewhere. The bias core carries the
benches' own nodeset. A point is the live operating point only when MB1's
current is within 20% of the corner's nominal in ``design/tia_nominal.toml``
and Idd is within 20% of the nominal moved by M5's share for the point's tail
ratio (``tail_ma`` times ratio/16 minus one). The score holds both.

Every analysis starts with its own ``.op``, and the seven of a point make most
of its time, so the deck sets ``.option noopiter``. ngspice's first Newton
attempt from the nodeset fails on this circuit at every corner and falls to
gmin stepping anyway, and skipping it cut a point at tt from about 0.55 s to
0.4 s, with every figure unchanged, in a scratch run of three points that is
not kept. When gmin and source stepping both fail, ngspice falls back to a
10 us transient, which leaves the 4 us reference filter short of its operating
point. A scratch run at fast with gmin stepping switched off, not kept, showed
it: ``vref_f`` sat 43 mV low and ``out`` moved 2.66 mV over the supply step,
against 0.12 mV. A point whose log shows that fallback is therefore refused,
and the benches' post refuses such an ``.op`` too.

A point whose rules or primitives can't build it carries its error at every
corner, and the rest of the batch runs. A point whose analyses print an ngspice
error, or lack a figure, carries that error instead of figures. ngspice writes
its errors to stderr and buffers its stdout, so both streams go unbuffered
into one pipe (``stdbuf -o0 -e0``) and every error stays in the section of the
point that caused it. When ngspice stops in the middle of a point, that point
is marked and the points after it run again in a fresh process. A process gets
120 s and 30 s a point before it counts as stopped. None of these can be scored
feasible, and a score at fewer than the seven corners makes the command fail.

The score
---------

A point is feasible when every bound below holds at tt, slow, fast, ss_bcs,
slow_cold, fast_hot and ff_wcs, and the live check passes at each of them.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Figure
     - Bound
     - Note
   * - Zt at 1 MHz
     - 8.2 to 11.8 kOhm
     - the specification's 8 to 12 with margin
   * - bandwidth
     - at least 60 MHz
     - specification 50
   * - peaking
     - at most 0.5 dB
     - specification 1
   * - phase margin
     - at least 50 deg
     - specification 45
   * - return ratio at 100 kHz, real part
     - at least 1
     - the loop's sense and a closed loop
   * - noise factor
     - at most 1.3
     - specification 1.4
   * - input noise at 1 MHz
     - at most 3 pA/rtHz
     - the specification's row
   * - supply rejection at 1 MHz
     - at least 30 dB
     - the specification's row
   * - Idd
     - at most 3 mA
     - the specification's row
   * - saturation margin, every stack device at 95% of vdd
     - at least 0.1 V
     -
   * - move of ``out`` from 95% to 100% of vdd
     - at most 0.5 mV either way
     - the start-up row allows 1 mV

Among feasible points the one with the smaller supply current (the greatest
Idd over the seven corners) is better, then the one with the smaller area. An
infeasible point scores by its summed, normalised shortfall, (bound - x) over
the bound for each figure and corner that misses. A figure that is missing or
not a finite number adds 10 and ranks the point below every point whose
figures were all measured, however far those miss. Until the primitives are
all drawn, the area is the sum of the view's gate, resistor and MIM areas
(15,958 um2 at the hand-set point), not the drawn area.

The start-up, overload, step and swing rows are transients and are not scored
for every point. They are held by ``signoff run signoff/tia.toml`` on the
point that the search writes.

The hand-set point
------------------

On 2026-12-25 (``python -m jamlay.tia.evaluate --agree --jobs 3``) the view
and the primitives' netlist gave these figures with the allowances. The two
agree to the digits shown, except 1.2992 against 1.2991 for the noise factor
at fast_hot.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - ss_bcs
     - slow_cold
     - fast_hot
     - ff_wcs
   * - Zt at 1 MHz (kOhm)
     - 9.971
     - 11.044
     - 8.938
     - 9.078
     - 10.861
     - 9.076
     - 10.863
   * - bandwidth (MHz)
     - 84.25
     - 67.65
     - 104.95
     - 101.59
     - 69.13
     - 100.51
     - 69.36
   * - peaking (dB)
     - 0.002
     - 0.002
     - 0.014
     - 0.015
     - 0.002
     - 0.020
     - 0.002
   * - phase margin (deg)
     - 55.84
     - 57.93
     - 53.31
     - 53.84
     - 57.82
     - 54.04
     - 57.45
   * - noise at 1 MHz (pA/rtHz)
     - 1.436
     - 1.474
     - 1.359
     - 1.691
     - 1.194
     - 1.683
     - 1.190
   * - noise factor
     - 1.2407
     - 1.2125
     - 1.2830
     - **1.3130**
     - 1.2029
     - 1.2992
     - 1.1955
   * - integrated noise (nA)
     - 12.26
     - 12.72
     - 11.32
     - 14.13
     - 10.24
     - 14.08
     - 10.23
   * - PSRR at 1 MHz (dB)
     - 66.69
     - 65.87
     - 66.67
     - 62.21
     - 67.02
     - 64.96
     - 67.19
   * - Idd (mA)
     - 1.727
     - 1.764
     - 1.703
     - 2.459
     - 1.309
     - 2.307
     - 1.234
   * - least saturation margin (V)
     - 0.133
     - 0.155
     - 0.119
     - 0.156
     - 0.119
     - 0.113
     - 0.106
   * - ``out`` over the supply step (mV)
     - 0.097
     - 0.109
     - 0.116
     - 0.108
     - 0.114
     - 0.086
     - 0.085

The score calls the hand-set point infeasible by 0.01, because the noise factor
reaches 1.313 at ss_bcs against the score's 1.3. The specification's 1.4 is
met there. This is listed as ``jamlay:misses:score_noise_factor``, and
``tests/test_view.py`` keeps a strict expected failure on it, beside a test
that fails on any other margin of the score lost at tt or ss_bcs. The search is
to resize the amplifier until the point is feasible.

Without the allowances (``--no-allowance``) the evaluator's deck gives the
figures of ``signoff run signoff/tia.toml`` on the schematic. At tt it read
9.971 kOhm, 83.19 MHz, 56.73 degrees, 1.436 pA/rtHz, a noise factor of 1.2406,
11.85 nA, 66.69 dB and 1.727 mA, and at ss_bcs 9.078 kOhm, 103.27 MHz,
55.22 degrees, 1.691 pA/rtHz, 1.3128, 13.70 nA, 62.20 dB and 2.459 mA, the
sign-off's figures to the digits it prints. The same holds at slow (11.043
kOhm, 65.55 MHz, 58.45 degrees, noise factor 1.2123) and at fast (8.938 kOhm,
106.53 MHz, 54.55 degrees, 1.2828). A test runs the specification's
``op``, ``ac``, ``noise``, ``loop`` and ``psrr`` testbenches through
``signoff sim`` at tt and holds the evaluator's deck to them within 0.2%
(0.05 degree for the phase margin).

Agreement
---------

Before a point is written, the view and the primitives' netlist are simulated
at that point, and they must agree on every figure, each stack device's
saturation margin and the loop's real part at 100 kHz included, within 2% of
the larger of the two figures and the score's bound, or within 0.5 degree for
the phase margin. The bound keeps a figure near zero, the peaking or the
supply step, from failing on noise. ``python -m jamlay.tia.evaluate --agree`` prints both
and fails on a disagreement, and ``tests/test_view.py`` holds the committed
point this way at all seven corners.

Cost
----

``python -m jamlay.tia.timing`` measures what a candidate costs at one corner
in three ways, in rounds that run every way once, one ngspice at a time:

* (a) the batch, the wall time of one process stepping through K candidates,
  divided by K;
* (b) one process per candidate, whose deck holds the candidate's sizes and so
  runs no ``alterparam`` and no ``reset``;
* (c) the analyses alone, the time inside the batch from each point's
  ``reset`` to the end of its last analysis, read from stamps that ngspice
  prints itself.

The goals are (b)/(a) of at least 1.5 and (a)/(c) of at most 1.25. On
2026-12-25, ``taskset -c 5 .venv/bin/python -m jamlay.tia.timing --points 8
--repeats 3 --corner tt --corner ss_bcs`` gave these medians of three rounds,
with eight candidates that differ in the tail ratio (14 to 16), the pair's
units (14 to 18) and the length of Rf (9.5 to 9.8 um).

.. list-table:: Seconds per candidate and corner, median (least to greatest)
   :header-rows: 1

   * - Cost
     - tt
     - ss_bcs
   * - (a) batch
     - 0.718 (0.694 to 0.720)
     - 0.799 (0.755 to 0.826)
   * - (b) one process per candidate
     - 0.768 (0.737 to 0.797)
     - 0.819 (0.799 to 0.864)
   * - (c) analyses alone
     - 0.618 (0.602 to 0.623)
     - 0.703 (0.667 to 0.727)
   * - ``alterparam`` and ``reset`` in the batch
     - 0.075
     - 0.075
   * - loading the models, no point
     - 0.126
     - 0.113
   * - the primitives' netlist, one process
     - 2.491
     - 3.098
   * - (b)/(a), goal at least 1.5
     - **1.07, missed**
     - **1.05, missed**
   * - (a)/(c), goal at most 1.25
     - 1.15, met
     - 1.14, met

The batch pays little, because ngspice's ``reset`` rebuilds the circuit and
the model cards for every point, at 0.075 s, while a fresh process with its
models costs only about 0.13 s more than its analyses. Together the two goals
need the reset to cost at most two sevenths of that start-up, about 0.04 s, so
no size of the analyses meets both while ``reset`` costs what it does. Three
attempts are recorded:

1. As first built (a spot noise run beside the band's, Newton before gmin
   stepping, and a single-candidate deck that ran its own ``reset``),
   (b)/(a) was 1.16 at tt and 1.10 at ss_bcs, and (a)/(c) 1.11 and 1.10.
2. ``.option noopiter`` and one noise run cut a point's analyses by about a
   quarter (0.859 to 0.618 s at tt). That helps both costs alike, so the
   ratio did not move towards 1.5.
   The single-candidate deck lost its ``reset`` at the same time, which is
   the fair comparison, and the figures above are from this form.
3. R_filt's 40 segments merged into one device left the reset at 0.068 to
   0.074 s and the analyses within their spread, in a scratch run of four
   points three times at tt that is not kept. The reset's cost is not in the
   size of the view.

The row stays open as ``jamlay:misses:batch_cost``. Most of what the search
gains comes from the view instead, which costs 0.77 s a candidate and corner
where the primitives' netlist costs 2.49 s, 3.2 times as much.
