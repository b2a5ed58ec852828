Transimpedance amplifier
========================

The amplifier (cell ``tia``) is a shunt-feedback transimpedance stage for a
photodiode. Its core is a telescopic cascode transconductor with a PMOS input
pair (M1, M2), PMOS cascodes (M1c, M2c), an NMOS low-voltage cascode mirror
(M3c, M4c over M3, M4) and a PMOS tail (M5). The high-impedance node ``out`` is
the output, with no follower. Rf and Cf run from ``fb`` back to ``in``, and
``fb`` is tied to ``out`` in every testbench and on the tile, so the loop
testbench can break the loop there. The photodiode's anode sits on ``in`` and
its current flows into ``in``, so ``out = vref_f - Iph Rf``.

M1's gate sits at the filtered reference ``vref_f`` and M2's gate at ``in``. A
rise at ``in`` cuts M2's current, and the mirror then pulls ``out`` down, so
``in`` is the inverting input. With no photocurrent no DC current flows in Rf,
and ``in``, ``out`` and ``fb`` all rest at ``vref_f``, about 1.2 V. Every node
of the signal path except the tail is referred to ``vss`` or to ``vref_f``,
never to ``vdd``, which is what keeps ``out`` still when the supply moves.

The netlist is written by ``python -m jamlay.tia.netlist`` from
``design/tia.toml`` into ``build/spice/tia.spice``. Every part is one of the
library's primitives (differential pair, mirror, group of matched transistors,
rppd serpentine, cap_cmim array) and every device is a kit device. The sizes
were set by hand, starting from the first-cut check of the architecture, and
the sizing search will write the file from now on. No layout exists yet, so
every figure below is from the schematic.

Pins
----

.. list-table::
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
     - Output, rests at ``vref_f`` and falls by Iph Rf under light
   * - ``fb``
     - input
     - Far end of Rf and Cf, tied to ``out`` in every testbench and on the tile
   * - ``vdd``
     - supply
     - 3.0 to 3.6 V
   * - ``vss``
     - supply
     - Ground and substrate

Signal path
-----------

.. list-table::
   :header-rows: 1
   :widths: 14 22 24 40

   * - Device
     - Instance
     - W/L (um)
     - Role
   * - M5
     - ``xtail`` (mirror 1:16)
     - 640/1, diode 40/1
     - Tail, about 1.45 mA at tt from a 91 uA diode
   * - M1, M2
     - ``xpair`` (common centroid)
     - 300.8/0.5 each
     - Input pair in its own NWell, bulk on ``tail``
   * - M1c, M2c
     - ``xpair_cascode`` (group)
     - 300/0.5 each
     - PMOS cascodes, gate at ``vcp``, bulk on ``tail``
   * - M3c, M4c
     - ``xload_cascode`` (group)
     - 80/0.5 each
     - NMOS cascodes, gate at ``vcn``
   * - M3, M4
     - ``xload`` (mirror 1:1)
     - 128/2 each
     - Load mirror, M3's gate on the drain of M3c (``d1``)
   * - Rf
     - ``xrf`` (rppd serpentine)
     - 4 segments of 1 x 9.65
     - Feedback resistor, about 10.2 kOhm at tt, centred so that Zt keeps
       equal room to 12 kOhm at slow and 8 kOhm at fast
   * - Cf
     - ``xcf`` (cap_cmim)
     - one 13 x 13 unit
     - Across Rf, top plate on ``in``
   * - clamp
     - ``xclamp`` (group)
     - 20/0.4
     - PMOS from ``in`` to ``vss`` in a well on ``in``, gate at ``vcl``

Bias and reference
------------------

A beta multiplier sets the bias current I_B of about 18 uA at tt. MB1 (one
10/4 unit) and MB2 (four units, with R_B of about 9 kOhm of rppd under it) share
their gate ``nbg``, and a PMOS mirror of 10/4 units above them closes the loop.
Both legs are low-voltage cascodes: NMOS cascodes at ``ncas`` and PMOS cascodes
at ``pcas``, each from a diode-connected device fed by one more copy of I_B.
The start-up circuit is a PMOS pull-up that holds ``su`` high while the core
carries no current, an injector (NMOS 1/1) from ``pbg`` to ``nbg`` that
conducts while ``su`` is high, and a sense device (NMOS 4/1) on ``nbg`` that
pulls ``su`` low once the core runs. The pull-up is two devices in series
(0.3/10 above 5/10), both with their gates on ``vcl``, which is 0 V while the
core is off. Once the core runs, the wide lower device sits near its threshold
and the narrow upper one takes the rest of the supply, so no device of the
pull-up sees more than 2.7 V at 3.6 V (the model file names 3.3 V as the
largest drain-source voltage). At rest the injector is off (``su`` about 4 mV
at tt). How the core starts on a supply ramp, and what happens without the
injector, is shown under large-signal behaviour below.

The PMOS copies of I_B that feed the core, the tail mirror's diode (five NMOS
units, 91 uA) and the reference are cascoded, so that ``vdd`` barely changes
their current. The copies that feed the cascode-bias diodes and ``vcn`` are
not, because a change of their current only moves a cascode gate.

The reference leg carries three units of I_B (54 uA) into ``vref``, through
``r_ref`` (1.7 kOhm) into ``vcl``, the drain and gate of an NMOS replica of M3
at M3's current density. ``vref`` therefore rests about 0.1 V above M3's own
gate voltage, so that ``out`` and ``d1`` sit close together and the mirror
sees nearly equal drain voltages. R_filt (rppd, about 200 kOhm) and C_filt (20
units of cap_cmim, about 19 pF) filter ``vref`` into ``vref_f``.

``vcn`` is the gate of a replica of M4c at M4c's current density, standing on
``r_vcn``, whose drop of I_B R_vcn is Vdsat of M4 plus about 0.15 V. ``vcp``
comes from a PMOS follower on ``vref_f`` (a replica of M1, in a well on its
source ``sf``, which therefore copies the tail's voltage), then ``r_vcp`` and a
diode-connected replica of M1c, so that M1's Vsd is the drop on ``r_vcp``
(about 0.4 V) and every term tracks the pair. The follower is fed from the
tail mirror's gate (16/1 um, 36 uA), because ``sf`` sits as high as the tail
and a copy from the bias core had no headroom left at ss with bcs passives at
2.85 V, where ``vcp`` then moved 14 mV over the supply step. It now moves
2.9 mV there and at most 0.9 mV at the other corners, and PSRR at 1 MHz is
62.2 dB there (65 to 67 dB elsewhere).

The clamp's gate sits on ``vcl``, about 0.1 V below ``vref_f``, so at rest its
Vsg is about 0.1 V and it is off. It starts to conduct once ``in`` rises about
a PMOS threshold above ``vcl``.

Operating point and supply step
-------------------------------

With no photocurrent no DC current flows in Rf, so ``out``, ``fb`` and ``in``
rest at ``vref_f``. ``python -m jamlay.tia.oppoint`` runs an .op of the
schematic with the testbenches' loads at 95% and 100% of each corner's vdd,
both points in one ngspice run per corner. It prints every node, the least
saturation margin \|Vds\| - \|Vdsat\| (the kit's ``vdss``) over the units of
each device of the stack, their summed gm, Idd and the current of MB1. Every
device of the stack must keep at least 0.1 V of margin at 95% of vdd, and
``out`` must move by less than 0.5 mV from 95% to 100% of vdd.
``tests/test_oppoint.py`` holds both at the four corners of the specification
(tt, slow, fast and ss_bcs). The other crossings are printed and gate nothing,
but every one of them meets both limits too. The
tables below come from that run on 2026-12-25 on the schematic.

.. list-table:: Node voltages at 95% of vdd
   :header-rows: 1
   :widths: 12 11 11 11 11 11 11 11

   * - node (V)
     - tt
     - slow
     - fast
     - slow_cold
     - fast_hot
     - ss_bcs
     - ff_wcs
   * - ``in``
     - 1.171
     - 1.248
     - 1.102
     - 1.161
     - 1.212
     - 1.364
     - 1.034
   * - ``out``
     - 1.171
     - 1.248
     - 1.102
     - 1.161
     - 1.212
     - 1.364
     - 1.034
   * - ``tail``
     - 2.059
     - 2.162
     - 1.961
     - 2.118
     - 2.040
     - 2.337
     - 1.853
   * - ``p1``
     - 1.704
     - 1.759
     - 1.648
     - 1.819
     - 1.614
     - 1.873
     - 1.574
   * - ``p2``
     - 1.705
     - 1.761
     - 1.649
     - 1.819
     - 1.617
     - 1.875
     - 1.575
   * - ``d1``
     - 1.086
     - 1.148
     - 1.028
     - 1.090
     - 1.105
     - 1.244
     - 0.969
   * - ``n1``
     - 0.553
     - 0.644
     - 0.462
     - 0.436
     - 0.688
     - 0.744
     - 0.407
   * - ``n2``
     - 0.555
     - 0.647
     - 0.464
     - 0.437
     - 0.693
     - 0.749
     - 0.408
   * - ``vbp``
     - 2.108
     - 1.784
     - 2.434
     - 1.786
     - 1.843
     - 1.699
     - 1.915
   * - ``vcp``
     - 0.669
     - 0.668
     - 0.668
     - 0.738
     - 0.606
     - 0.697
     - 0.647
   * - ``vcn``
     - 1.580
     - 1.761
     - 1.402
     - 1.476
     - 1.722
     - 1.940
     - 1.300
   * - ``vref``
     - 1.171
     - 1.248
     - 1.102
     - 1.161
     - 1.212
     - 1.364
     - 1.034
   * - ``vref_f``
     - 1.171
     - 1.248
     - 1.102
     - 1.161
     - 1.212
     - 1.364
     - 1.034
   * - ``vcl``
     - 1.080
     - 1.144
     - 1.022
     - 1.085
     - 1.100
     - 1.244
     - 0.963
   * - ``nbg``
     - 0.986
     - 1.033
     - 0.943
     - 1.011
     - 0.982
     - 1.117
     - 0.892
   * - ``pbg``
     - 1.749
     - 1.371
     - 2.128
     - 1.505
     - 1.390
     - 1.212
     - 1.650
   * - ``ncas``
     - 1.272
     - 1.380
     - 1.173
     - 1.227
     - 1.353
     - 1.523
     - 1.094
   * - ``pcas``
     - 1.340
     - 0.896
     - 1.783
     - 1.188
     - 0.875
     - 0.646
     - 1.360
   * - ``sf``
     - 2.047
     - 2.148
     - 1.950
     - 2.105
     - 2.028
     - 2.320
     - 1.842
   * - ``q``
     - 1.698
     - 1.753
     - 1.643
     - 1.815
     - 1.606
     - 1.866
     - 1.570
   * - ``rv``
     - 0.545
     - 0.619
     - 0.480
     - 0.451
     - 0.663
     - 0.711
     - 0.424
   * - ``rb``
     - 0.161
     - 0.184
     - 0.142
     - 0.134
     - 0.197
     - 0.212
     - 0.126
   * - ``su``
     - 0.004
     - 0.002
     - 0.008
     - 0.003
     - 0.003
     - 0.002
     - 0.005
   * - vdd (V)
     - 3.135
     - 2.850
     - 3.420
     - 2.850
     - 2.850
     - 2.850
     - 2.850
   * - Idd (mA)
     - 1.724
     - 1.759
     - 1.699
     - 1.305
     - 2.301
     - 2.440
     - 1.232
   * - MB1 (uA)
     - 18.10
     - 18.58
     - 17.76
     - 13.76
     - 24.26
     - 26.05
     - 12.92

.. list-table:: Least saturation margin over each device's units at 95% of vdd (V)
   :header-rows: 1
   :widths: 12 11 11 11 11 11 11 11

   * - device
     - tt
     - slow
     - fast
     - slow_cold
     - fast_hot
     - ss_bcs
     - ff_wcs
   * - M5
     - 0.802
     - 0.376
     - 1.224
     - 0.514
     - 0.472
     - 0.156
     - 0.790
   * - M1
     - 0.134
     - 0.156
     - 0.119
     - 0.119
     - 0.162
     - 0.188
     - 0.106
   * - M2
     - 0.133
     - 0.155
     - 0.119
     - 0.119
     - 0.159
     - 0.186
     - 0.106
   * - M1c
     - 0.392
     - 0.357
     - 0.422
     - 0.545
     - 0.235
     - 0.342
     - 0.430
   * - M2c
     - 0.307
     - 0.258
     - 0.348
     - 0.475
     - 0.129
     - 0.223
     - 0.365
   * - M3c
     - 0.287
     - 0.223
     - 0.354
     - 0.457
     - 0.113
     - 0.182
     - 0.373
   * - M4c
     - 0.371
     - 0.320
     - 0.427
     - 0.526
     - 0.218
     - 0.299
     - 0.437
   * - M3
     - 0.178
     - 0.222
     - 0.130
     - 0.124
     - 0.235
     - 0.263
     - 0.113
   * - M4
     - 0.181
     - 0.225
     - 0.132
     - 0.126
     - 0.240
     - 0.268
     - 0.114

.. list-table:: gm summed over each device's units at 95% of vdd (mS)
   :header-rows: 1
   :widths: 12 11 11 11 11 11 11 11

   * - device
     - tt
     - slow
     - fast
     - slow_cold
     - fast_hot
     - ss_bcs
     - ff_wcs
   * - M5
     - 7.18
     - 6.30
     - 8.35
     - 6.88
     - 7.65
     - 7.32
     - 7.02
   * - M1
     - 4.72
     - 4.26
     - 5.33
     - 4.37
     - 5.20
     - 5.11
     - 4.44
   * - M2
     - 4.72
     - 4.26
     - 5.33
     - 4.37
     - 5.20
     - 5.11
     - 4.44
   * - M1c
     - 4.84
     - 4.36
     - 5.46
     - 4.49
     - 5.25
     - 5.20
     - 4.55
   * - M2c
     - 4.81
     - 4.32
     - 5.44
     - 4.48
     - 5.13
     - 5.12
     - 4.54
   * - M3c
     - 5.12
     - 4.44
     - 5.96
     - 4.86
     - 5.27
     - 5.23
     - 4.94
   * - M4c
     - 5.15
     - 4.49
     - 5.98
     - 4.87
     - 5.42
     - 5.33
     - 4.96
   * - M3
     - 3.06
     - 2.66
     - 3.57
     - 2.88
     - 3.27
     - 3.17
     - 2.94
   * - M4
     - 3.06
     - 2.66
     - 3.57
     - 2.88
     - 3.27
     - 3.17
     - 2.94

.. list-table:: Move of out when vdd steps from 95% to 100%
   :header-rows: 1
   :widths: 14 18 14 14 14 14

   * - corner
     - vdd (V)
     - out (mV)
     - vref_f (mV)
     - out - vref_f (mV)
     - held to 0.5 mV
   * - tt
     - 3.135 to 3.300
     - +0.0971
     - +0.0970
     - +0.0001
     - yes
   * - slow
     - 2.850 to 3.000
     - +0.1088
     - +0.1086
     - +0.0002
     - yes
   * - fast
     - 3.420 to 3.600
     - +0.1163
     - +0.1163
     - +0.0000
     - yes
   * - slow_cold
     - 2.850 to 3.000
     - +0.1136
     - +0.1135
     - +0.0001
     - printed only
   * - fast_hot
     - 2.850 to 3.000
     - +0.0863
     - +0.0860
     - +0.0003
     - printed only
   * - ss_bcs
     - 2.850 to 3.000
     - +0.1077
     - +0.1071
     - +0.0006
     - printed only
   * - ff_wcs
     - 2.850 to 3.000
     - +0.0851
     - +0.0851
     - +0.0001
     - printed only

Because no current flows in Rf, the step of ``out`` is the move of
``vref_f`` plus the change of the pair's offset (``out`` - ``vref_f``), and
``vref_f`` carries all but 0.3 uV of it at every corner. ``vref_f`` moves
because the bias core's current rises by 0.030% over the step at tt
(0.18%/V), and the cascoded reference copy follows it with a relative change
of 0.02993% against 0.02991% for MB1. That change of the reference current
(16.25 nA at tt) through r_ref (1689 Ohm) and the diode's 1/gm (4305 Ohm)
gives 97.4 uV, against the 97.1 uV simulated. An AC run with the supplies
split, which is not part of the repository, gave 66.4 uV from the supply of
the core's PMOS copies (``tia_core_p``), 20.0 uV from the ``pcas`` diode and
10.5 uV from the bulk of the PMOS cascodes. The tail's current rises by 0.21%
over the step, because M5 is not cascoded, but it reaches ``out`` only
through the pair's offset (0.09 uV at tt). If the step ever needs to shrink,
the core's PMOS copies are the place to work on.

``tests/test_oppoint.py`` compares each kind of figure at tt with a second
estimate. The step of ``out`` (97.08 uV) is held within 3% of the small-signal
gain from vdd to ``out`` of a separate AC run integrated over the step
(97.28 uV), and within 5% of the reference leg by hand as above (97.42 uV).
The summed gm of M2 is held within 2% of 16 times the gm of one unit simulated
alone at the same terminal voltages, and its margin within 2 mV of
``v(tail)`` - ``v(p2)`` less that unit's ``vdss``. The current of MB1 is held
within 1% of ``v(rb)`` over R_B from the kit's rppd model by hand, and
``vref`` - ``vcl`` within 1% of the reference current times r_ref.

Testbenches
-----------

The testbenches in ``benches/`` are plain ngspice decks. Each puts 1 pF from
``in`` to ground with an ideal current source beside it pushing its current
into ``in``, 0.5 pF on ``out``, ties ``fb`` to ``out`` (the loop testbench
through its probe) and feeds the block from ``{vdd}`` alone. The parameter
``cextra`` (0 unless a run sets it) adds the same capacitance at ``in`` and at
``out``, the allowance for extraction.

The bias core has a zero-current state, and ``.op`` may land on it. Every
testbench therefore starts from ``.op`` with a nodeset on the core (``nbg`` at
1.0 V and ``pbg`` 1.4 V below vdd, the line ``oppoint.NODESET``) and prints
Idd and ``v(rb)``, the drop on R_B, which at one corner stands for I_B. Each
testbench's post (``python -m jamlay.tia.largesignal``) holds both within 20%
of the corner's nominal in ``design/tia_nominal.toml`` and fails the run
otherwise. That file is written by ``python -m jamlay.tia.nominal``, which
refuses a corner where MB1 carries less than 10 uA or more than 40 uA, and
``tests/test_benches.py`` checks it against a fresh .op at tt.

The transient testbenches use Gear integration (``.option method=gear``).
Under the default trapezoidal rule the power-up transient stopped with a
timestep too small at ``in``. Each sets a maximum step (``tmax``,
``tmax_fast`` and ``tmax_slow``, which ``--at`` can change) that suits what it
measures. The large-signal figures are computed by the post from the points
that the deck writes with ``wrdata``. A run that never settles reports its
whole span after the mark (120 us, 220 us, 20 us and 400 ns), which fails
every row, and a ramp whose Idd at the end is below half of the corner's
nominal counts as never settled, however flat ``out`` may be. A ramp file that
ends before the deck's stop time, as when ngspice gives up on a transient, is
refused, and so is an ``.op`` that ngspice reached by its transient fallback.

.. list-table::
   :header-rows: 1
   :widths: 12 30 58

   * - Testbench
     - Figures
     - Method
   * - ``op``
     - idd_ma
     - Supply current at rest
   * - ``ac``
     - zt_1meg_kohm, bw_mhz, peaking_db
     - 1 A of AC current into ``in``, Zt = -v(out). The bandwidth is where
       \|Zt\| first falls 3 dB below its value at 1 MHz. Writes ``zt.txt``.
   * - ``noise``
     - in_1meg_pa, noise_factor, in_rms_na
     - .noise at 1 MHz (output noise over \|Zt\|, and in^2 \|Zt\| / 4kT at the
       simulation's temperature), and the output noise from 10 kHz to 50 MHz
       over \|Zt(1 MHz)\|
   * - ``loop``
     - pm_deg, crossover_mhz, t_real_100k
     - Tian probe between ``out`` and ``fb``, DC loop closed. Two AC runs
       (voltage and current injection) give T = (Tv Ti - 1)/(Tv + Ti + 2).
       The real part of T at 100 kHz must be positive. Writes ``loop.txt``.
   * - ``psrr``
     - psrr_1meg_db
     - 1 V of AC on ``vdd``, -20 log10 \|v(out)\| at 1 MHz
   * - ``startup``
     - settle_us, settle_slow_us, step_95_mv, idd_end_ma, idd_end_slow_ma
     - vdd ramped from 0 V (``uic``) in 1 us (maximum step 50 ns) and in
       1 ms (0.2 us). Time from vdd at 90% until ``out`` stays within 1 mV of
       the live ``.op``, and the move of ``out`` from 95% to 100% of vdd
       between two .op points.
   * - ``overload``
     - recover_ns, stress_v, in_max_v
     - A 500 uA pulse of 1 us (1 ns edges) into ``in`` at 1 us, run to 22 us
       with a 1 ns maximum step. Recovery counts from the 50% point of the
       falling edge until ``out`` stays within 1 mV of rest. stress_v is the
       largest \|Vgs\| or \|Vgd\| of M2 (``in`` against ``xdut.tail`` and
       ``xdut.p2``) over the whole run.
   * - ``pulse``
     - settle_ns, step_mv
     - A 0 to 10 uA step (100 ps edges) at 0.2 us, 50 ps maximum step. Time
       from the step's 50% point until ``out`` stays within 1% of the step
       between the .op points at 0 and 10 uA.
   * - ``dc``
     - swing_v, zt_dc_kohm, out_low_v
     - DC sweep of the input current from -200 to 200 uA in 0.5 uA steps.
       swing_v is how far ``out`` falls from its value at zero input, with
       current into ``in``, before -dv(out)/dI leaves 10% of its value at
       zero.

Results on the schematic
------------------------

``signoff run signoff/tia.toml`` on 2026-12-25 ran the nine testbenches on the
schematic at the four corners of the specification, 40 mismatch samples at tt
and the six fault entries. It took 7 min 5 s on two cores (``taskset -c 0,1``)
and ended ``SIGNOFF OPEN``, with every schematic item passing and only the
layout items and the missed fault entry open. The last column is the margin
that the search will hold, where it differs from the row. The 1 ms ramp reads
0 because ``out`` is inside its window before vdd reaches 90%.

.. list-table::
   :header-rows: 1
   :widths: 22 9 9 9 9 12 10 10

   * - Figure
     - tt
     - slow
     - fast
     - ss_bcs
     - Row
     - Search margin
     - Unit
   * - Supply current
     - 1.73
     - 1.76
     - 1.70
     - 2.46
     - at most 3
     -
     - mA
   * - Zt at 1 MHz
     - 9.97
     - 11.04
     - 8.94
     - 9.08
     - 8 to 12
     -
     - kOhm
   * - Bandwidth
     - 83.2
     - 65.6
     - 106.5
     - 103.3
     - at least 50
     - 60
     - MHz
   * - Peaking
     - 0.003
     - 0.003
     - 0.003
     - 0.003
     - at most 1
     -
     - dB
   * - Phase margin
     - 56.7
     - 58.4
     - 54.6
     - 55.2
     - at least 45
     - 50
     - deg
   * - Loop crossover
     - 131
     - 123
     - 141
     - 135
     -
     -
     - MHz
   * - Return ratio at 100 kHz
     - 1307
     - 1092
     - 1543
     - 888
     - positive
     -
     -
   * - Noise at 1 MHz
     - 1.44
     - 1.47
     - 1.36
     - 1.69
     - at most 3
     -
     - pA/rtHz
   * - Noise factor
     - 1.24
     - 1.21
     - 1.28
     - 1.31
     - at most 1.4
     - 1.3
     -
   * - Integrated noise (stretch)
     - 11.8
     - 12.3
     - 11.0
     - 13.7
     - at most 12
     -
     - nA
   * - PSRR at 1 MHz
     - 66.7
     - 65.9
     - 66.7
     - 62.2
     - at least 30
     -
     - dB
   * - Start-up, 1 us ramp
     - 27.0
     - 33.4
     - 21.5
     - 22.8
     - at most 50
     -
     - us
   * - Start-up, 1 ms ramp
     - 0
     - 0
     - 0
     - 0
     - at most 50
     -
     - us
   * - out from 95% to 100% of vdd
     - 0.097
     - 0.109
     - 0.116
     - 0.108
     -
     - 0.5
     - mV
   * - Input stress (M2)
     - 0.94
     - 1.08
     - 0.89
     - 1.04
     - at most 3.3
     -
     - V
   * - Overload recovery (stretch)
     - 24
     - 28
     - 296
     - 1268
     - at most 100
     -
     - ns
   * - Step settling (stretch)
     - 7.8
     - 11.1
     - 8.5
     - 9.0
     - at most 15
     -
     - ns
   * - Output swing (stretch)
     - 0.80
     - 0.82
     - 0.78
     - 0.86
     - at least 0.5
     -
     - V

The 40 mismatch samples at tt gave Zt from 9.96 to 10.07 kOhm and bandwidths
from 82.1 to 83.6 MHz. The integrated noise misses its stretch row at slow
(12.25 nA) and at ss_bcs (13.70 nA), mostly because of the bias core's noise
described below and the pair's input capacitance at the top of the band. The
overload recovery misses its stretch row at fast and ss_bcs, as described
under large-signal behaviour.

Large-signal behaviour
----------------------

The figures in this section come from the same ``signoff run
signoff/tia.toml`` on 2026-12-25 as the table above. The plots are drawn by
``python doc/plots/largesignal.py --runs DIR`` from the points that the
testbenches wrote in that run (``DIR`` was a copy of
``build/signoff/tia/spec``), one line per corner.

Start-up
~~~~~~~~

On the 1 us ramp every node starts at 0 V. Idd reaches 90% of its final value
1.0 to 1.3 us after the ramp begins, so the core is running by the time vdd
is up, but ``vref_f`` has to charge C_filt through R_filt, and ``out``
follows the filter. With R_filt =
198.6 kOhm and C_filt = 18.83 pF from the kit's typical sheet resistance and
capacitance at 27 C, tau is 3.74 us, and ``out`` should enter its 1 mV window
about tau ln(1.1715 V / 1 mV) = 26.4 us after the reference comes up. The
testbench gives 27.0 us at tt. On the 1 ms ramp the filter keeps up with the
supply, and ``out`` is inside its window from about 0.6 ms on, while vdd is
near 2 V, which is why settle_slow_us is 0 at every corner. ``out`` moves by
0.097 to 0.116 mV from 95% to 100% of vdd, against our budget of 0.5 mV. The
operating-point runs of ``jamlay.tia.oppoint`` give the same 0.097 mV at tt.

.. figure:: figures/startup_1us.png

   vdd ramped in 1 us. The lower panel shows ``out`` against its ``.op``
   value, with the 1 mV window shaded.

.. figure:: figures/startup_1ms.png

   vdd ramped in 1 ms.

With the injector removed (the fault ``startup_removed``) the core stays off
at all four corners. Idd at the end of the ramps is 0.4 to 8 nA, and both
rows report the run's whole span after the 90% mark (120.1 and 220 us), so
both fault entries are caught everywhere. ``.op`` with the nodeset still finds
the live point in that netlist (1.727 mA at tt), so the target the testbench
compares with stays the live point.

Overload
~~~~~~~~

During the 500 uA pulse the loop is open, ``out`` sits at 0.04 to 0.05 V and
the clamp holds ``in`` at 2.11 to 2.43 V. Rf then carries about 210 to 240 uA
(v(in) - v(out) over 10 kOhm in the same runs) and the clamp the rest. M1 takes the whole tail, and M2's gate-drain
voltage is its largest, 0.89 to 1.08 V against the 3.3 V of the
``input_stress`` row. At tt the end of the pulse's top has ``in`` at 2.2443 V,
``tail`` at 2.1893 V and ``p2`` at 1.3070 V, so \|Vgd\| is 0.937 V, the figure
the testbench reports. With the clamp removed (the fault ``clamp_removed``)
``in`` climbs to 4.66 to 5.77 V and the stress reaches 3.90, 4.46, 3.34 and
3.36 V at tt, slow, fast and ss_bcs. The fault is caught at every corner, but
with only 0.04 V to spare at fast.

.. figure:: figures/overload.png

   The 1 us, 500 uA pulse. The lower panel shows ``out`` against its rest
   value after the pulse, with the 1 mV window shaded.

``out`` comes back within about 25 ns, but it then sits 0.7 to 1.3 mV below
its rest value. While M1 carries the whole tail, the tail node moves and
pushes charge onto ``vref_f`` through M1's gate capacitance, and that charge
leaves only with the filter's 3.7 us. At tt and slow the residue is just
inside the 1 mV window, so the recovery reads 24 and 28 ns. At fast and
ss_bcs it is not, and the recovery takes 296 and 1268 ns, which misses the
100 ns stretch row. A buffered ``vref_f`` or a larger C_filt would cut the
residue. We keep the filter as it is, because its time constant is set by the
start-up rows and R_filt's noise, and the row is a stretch row. A second run
of the overload at tt with a 0.5 ns step, whose recovery ngspice measured by
itself, gave 24.4 ns against the testbench's 24.0 ns.

Step response and swing
~~~~~~~~~~~~~~~~~~~~~~~

A 10 uA step moves ``out`` by 89 to 110 mV and settles within 1% in 7.8 to
11.1 ns, inside the 15 ns stretch row. A single pole at the closed-loop
bandwidth would take ln(100)/(2 pi 83.2 MHz) = 8.8 ns at tt, against 7.8 ns
simulated. With photocurrent into ``in``, ``out`` can fall by 0.78 to 0.86 V
before the DC transimpedance leaves 10% of its value at zero input, against
the 0.5 V stretch row. At tt M4c leaves saturation once ``out`` falls below
about 0.8 V (its margin at rest is 0.37 V in the operating-point run of
``python -m jamlay.tia.oppoint --corner tt --fraction 1.0``), and the loop
gain then falls. At 0.37 V the transimpedance has lost 10%, which means a
loop gain of about 9. An AC run at 10 kHz with the input current held at the
end of the swing gave a transimpedance 0.900 of its value at zero input,
which is where the DC sweep put the edge.

.. figure:: figures/pulse.png

   ``out`` after a 0 to 10 uA step.

.. figure:: figures/dc.png

   DC transfer from the input current to ``out``.

The hand and second-simulation checks above run in
``tests/test_largesignal_hand.py`` at tt. The maximum steps were checked once,
at tt, on 2026-12-25 with ``signoff sim signoff/tia.toml BENCH --corner tt
--schematic --samples 0 --at NAME=VALUE``.

.. list-table::
   :header-rows: 1
   :widths: 30 25 20 25

   * - Figure
     - Step in the testbench
     - Finer step
     - Coarser step
   * - settle_us (1 us ramp)
     - 27.022 (50 ns)
     - 27.023 (10 ns)
     -
   * - settle_slow_us (1 ms ramp)
     - 0 (0.2 us)
     - 0 (0.05 us)
     - aborted at fast (0.5 us)
   * - recover_ns
     - 23.95 (1 ns)
     - 24.41 (0.5 ns)
     - 28.85 (2 ns)
   * - settle_ns
     - 7.804 (50 ps)
     - 7.808 (12.5 ps)
     -

The 1 ms ramp with a 0.5 us step stopped at 0.363 ms at fast, with a timestep
too small at ``in``, so that testbench uses 0.2 us.

Noise budget
------------

The output noise at 1 MHz and tt is 14.32 nV/rtHz, which over Zt is
1.44 pA/rtHz. Rf alone gives 13.0 nV/rtHz. The contributions below come from a
.noise run with one point per summary on 2026-12-25, a deck of the ``noise``
testbench's circuit that is not in the repository, and their powers add up to
the total.

.. list-table::
   :header-rows: 1
   :widths: 50 25

   * - Source
     - nV/rtHz at ``out``
   * - Rf
     - 13.0
   * - M1 and M2 with dummies
     - 3.1
   * - M3 and M4
     - 2.5
   * - Bias core (MB1, MB2, the PMOS copies and R_B)
     - 3.7
   * - R_filt
     - 2.4
   * - Reference diode, r_ref, tail, cascodes and the rest
     - 0.5

The bias core's noise reaches ``out`` through the reference. A change of I_B
moves ``vref`` by its share of I (R_ref + 1/gm) no matter how many units the
reference carries, so only the filter and a quieter core help. Lengthening the
core's devices from 2 to 4 um lowered their gm/ID and took the noise factor at
fast from 1.33 to 1.26 (with Rf at 10.0 kOhm before it was centred). A trial
at 8 um lowered it further, to 1.22, but left the PMOS copies too little
headroom, so that ``out`` moved 0.9 mV at slow over the supply step, and it
was dropped. The rest of the excess over the first cut of the architecture
(noise factor 1.16) is this bias noise and R_filt.

Corner crossings
----------------

``make crossings`` on 2026-12-25 ran the ``ac`` and ``loop`` testbenches
through ``signoff sim signoff/crossings.toml`` at the four crossings that the
operating range allows, once as drawn and once with 0.1 pF more at ``in`` and
at ``out`` for the extraction still to come. Every crossing meets every row
that these testbenches measure. With the allowance, the fast corner, not
ss with bcs passives, sets the least phase margin (53.7 degrees). Since that
run, ss with bcs passives (``ss_bcs``) has become a corner of the
specification, so the sign-off holds every row there, and ``make crossings``
runs the other three.

.. list-table::
   :header-rows: 1
   :widths: 24 11 11 11 11 11 11 11

   * - Corner
     - Zt (kOhm)
     - BW (MHz)
     - PM (deg)
     - BW +0.1 pF
     - PM +0.1 pF
     - Peaking +0.1 pF (dB)
     - Crossover +0.1 pF (MHz)
   * - tt, 3.3 V, 27 C
     - 9.97
     - 83.2
     - 56.7
     - 84.2
     - 56.2
     - 0.002
     - 115
   * - slow: ss, wcs, 3.0 V, 85 C
     - 11.04
     - 65.6
     - 58.4
     - 67.2
     - 58.2
     - 0.002
     - 108
   * - fast: ff, bcs, 3.6 V, -40 C
     - 8.94
     - 106.5
     - 54.6
     - 105.5
     - 53.7
     - 0.009
     - 124
   * - ss, wcs, 3.0 V, -40 C
     - 10.86
     - 66.9
     - 58.2
     - 68.7
     - 58.0
     - 0.002
     - 112
   * - ff, bcs, 3.0 V, 85 C
     - 9.08
     - 102.1
     - 55.5
     - 101.0
     - 54.5
     - 0.015
     - 117
   * - ss, bcs, 3.0 V, 85 C
     - 9.08
     - 103.3
     - 55.2
     - 102.1
     - 54.3
     - 0.010
     - 119
   * - ff, wcs, 3.0 V, -40 C
     - 10.86
     - 67.0
     - 57.9
     - 68.9
     - 57.7
     - 0.002
     - 112

The added capacitance at ``in`` lowers the input pole and raises the closed
loop's Q a little, which is why the bandwidth rises while the phase margin
falls.

Loop-gain cross-check
---------------------

We check the loop testbench's Tian probe with a second estimate of the return
ratio taken from the ``ac`` testbench. With 1 A into ``in``, the current leaves
through the feedback network, so Zt = Zf T/(1 + T) and T = Zt/(Zf - Zt).
Zf is the amplifier's own ``tia_rf`` and ``tia_cf`` simulated alone at the same
corner, with both ends held at the operating point of ``in``. It is taken as
v(in) over the current that reaches ``fb``, so the substrate capacitance of the
rppd ends does not count as feedback. The crossover is where \|T\| falls
through 1, and the phase margin is 180 degrees plus the phase of T there,
both interpolated on a log frequency axis.

``python -m jamlay.tia.returnratio`` on 2026-12-25 ran the ``ac`` and ``loop``
testbenches and an operating point of ``in`` through ``signoff sim`` at tt on
the schematic. ``in`` sits at 1.1715 V, and the two estimates agree within the 10% and 3 degrees that
``tests/test_return_ratio.py`` holds them to. No other corner was run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Run at tt
     - Crossover (MHz)
     - Phase margin (deg)
   * - Tian probe (``loop``)
     - 131.20
     - 56.73
   * - T = Zt/(Zf - Zt) (``ac``)
     - 126.36
     - 55.71
   * - Tian probe, 0.1 pF more at ``in`` and ``out``
     - 115.04
     - 56.15
   * - T = Zt/(Zf - Zt), 0.1 pF more
     - 111.21
     - 55.40

The recovery leaves out what passes through Rf and Cf while the amplifier is
dead. Near the crossover, where ``out`` is loaded by its capacitance, this
costs a few percent. At low frequency the high output resistance makes it
dominant: at 100 kHz the recovered T is about 46 against about 1300 from the
probe, so the check holds the crossover and phase margin only. A stand-in ``tia`` of ideal
elements (``tests/cases/tia_standin.spice``) checks the probe's formula itself
against a hand return ratio: 113.79 against 113.75 MHz and 53.60 against
53.60 degrees. With the probe's sense swapped (the planted patch
``tests/faults/loop_probe_swapped.patch``, applied to a copy), T stays near
-0.5 at every frequency, the loop testbench finds no crossover and fails, and
the cross-check fails on that.

Supply current
--------------

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Branch at tt
     - uA
   * - Tail M5
     - 1454
   * - Tail mirror's diode
     - 91
   * - Bias core, two legs
     - 36
   * - Reference leg
     - 54
   * - ``vcp`` follower and diode
     - 36
   * - ``vcn``, ``ncas`` and ``pcas`` legs
     - 55
   * - Start-up pull-up
     - 1
   * - Total (``op`` testbench)
     - 1727

The tail follows I_B, which a beta multiplier makes roughly constant in gm
rather than in current. The supply current is highest hot with bcs passives
(2.44 mA at ss, bcs, 3.0 V, 85 C in the operating-point run), still well
inside the 3 mA row.

Planted faults
--------------

Each fault is a patch in ``tests/faults/`` that the sign-off applies to a copy
of the project, where it rebuilds the netlist and reruns the row named in its
entry. The pair and Rf faults patch ``design/tia.toml``, and the start-up and
clamp faults take the device's line out of the netlist generator
(``jamlay/tia/netlist.py``), so that the netlist has no such device at all.
Until the layout exists the entries name the schematic items
(``spec:ROW/schematic``), and each must change to ``spec:ROW`` once the layout
is drawn. ``tests/test_faults.py`` applies every patch to a copy, builds it and
checks that the netlist shows the fault. The figures below are from ``signoff
run signoff/tia.toml`` on 2026-12-25.

.. list-table::
   :header-rows: 1
   :widths: 28 20 9 9 9 9 16

   * - Fault and row
     - Figure
     - tt
     - slow
     - fast
     - ss_bcs
     - Result
   * - none
     - noise at 1 MHz (pA/rtHz)
     - 1.44
     - 1.47
     - 1.36
     - 1.69
     -
   * - input pair quartered, ``noise_1meg``
     - noise at 1 MHz (pA/rtHz)
     - 1.58
     - 1.64
     - 1.48
     - 1.91
     - missed (row: 3)
   * - none
     - noise factor
     - 1.24
     - 1.21
     - 1.28
     - 1.31
     -
   * - input pair quartered, ``noise_factor``
     - noise factor
     - 1.480
     - 1.470
     - 1.501
     - 1.639
     - caught (row: 1.4)
   * - Rf halved, ``zt_1meg``
     - Zt at 1 MHz (kOhm)
     - 5.02
     - 5.53
     - 4.52
     - 4.57
     - caught (row: 8 to 12)
   * - start-up injector removed, ``startup``
     - settle_us (us)
     - 120.1
     - 120.1
     - 120.1
     - 120.1
     - caught (row: 50), never settled
   * - start-up injector removed, ``startup_slow``
     - settle_slow_us (us)
     - 220
     - 220
     - 220
     - 220
     - caught (row: 50), never settled
   * - clamp removed, ``input_stress``
     - stress_v (V)
     - 3.90
     - 4.46
     - 3.34
     - 3.36
     - caught (row: 3.3)

Rf's own noise dominates, so a quartered pair cannot reach 3 pA/rtHz. The
entry on ``noise_1meg`` stays as the requirements word it and is listed in
``signoff/pending`` with its figures, and the pair was not shrunk to make it
trip. The noise-factor entry catches it with 5% of room at slow, so a later
sizing or the extraction may lose that catch. The clamp entry has 0.04 V of
room at fast. The patches carry context lines of the files they change, so
they must be made again whenever the search rewrites the size file or the
generator changes there. A stale patch fails the faults check rather than
passing, and ``tests/test_faults.py`` fails on it first.

Not built yet
-------------

The layout, its extraction and the layout faults (the open in the feedback net
and the deleted guard ring) come with the layout of the amplifier. Until then
the layout item of every row stands in ``signoff/pending``, each with its
schematic item passing, and the area stretch row is reported as not measured.
The start-up and clamp faults will also have to leave the device out of the
layout, and the probed nets ``tail`` and ``p2`` will need labels there.
