Noise model
===========

The amplifier is sized by code, and the code starts from a hand model of the
two 3.3 V devices. The model has three parts. Each device and corner is
described by its slope factor n, technology current I0, threshold VT and
critical inversion coefficient IC_CRIT, extracted from the kit's models
(``jamlay.devices``). The channel's thermal noise is given in the two forms of
the textbook excerpt on MOS noise (Section 3.10, Table 3.30), as
``jamlay.noise`` writes them. The flicker noise is a fit of the textbook's
form to the kit's models (``jamlay.flicker``). Every part is held against
ngspice's ``.noise`` on the kit's own devices, and the sections below give the
figures and the runs that made them.

Every simulation goes through ``jamlay.ngspice``. It writes one deck per
corner, which loads the kit's ``.spiceinit`` and the corner's sections of
``cornerMOShv.lib``, ``cornerRES.lib`` and ``cornerCAP.lib`` once, and then
runs every point of a batch in that one process with ``alterparam`` and
``reset``. Every parameter is set again at every point, so no value carries
over from the point before. ngspice runs with one thread, and each deck has
its own run folder. An ngspice error, a line that ngspice ignores, a failed
measure, a missing model file, a point that prints no value or a table that
can't be read fails the call with the deck's path. The fault cases are in
``tests/test_ngspice.py``.

Thermal noise
-------------

The drain current noise of a saturated channel is S_ID = 4kT nΓ gm, so the
gate-referred PSD is

.. code-block:: text

   S_VG = 4kT nΓ / gm
        = 4kT nΓ (sqrt(IC' + 0.25) + 0.5) n U_T / I_D,   IC' = IC (1 + IC/IC_CRIT)

The first line is the gm form and the second the IC form, which writes gm
from IC, L (through IC_CRIT) and I_D. Γ comes from integrating the inversion
charge along a channel with no charge at the drain. With q = (sqrt(1 + 4 IC)
- 1)/2 the normalised charge at the source,

.. code-block:: text

   Γ = (1/2 + 2q/3) / (1 + q)

which is 1/2 in weak inversion, 0.564 at IC = 1 and 2/3 in strong
inversion. Γ is taken at IC and not at IC', because the table leaves velocity
saturation out of Γ. In weak inversion, where Γ = 1/2 and gm = I_D/(n U_T),
the channel noise 4kT nΓ gm is the shot noise 2qI_D, and
``tests/test_gatenoise.py`` finds that from ``.noise`` at 20 nA within 5 %.

The textbook's convenient constants are recomputed from k and q in
``tests/test_noise_model.py``. sqrt(4kT / 1 mS) at 300 K is 4.0704 nV/rtHz and
sqrt(4kT U_T / 100 uA) is 2.0695 nV/rtHz, against the printed 4.07 and
2.069 nV/rtHz, so both agree within 0.02 %. The same file checks the IC form
against the table's limits in weak inversion, in strong inversion and with
full velocity saturation.

Against .noise
~~~~~~~~~~~~~~

``jamlay.gatenoise`` measures the gate-referred PSD of one device. The drain
sits on a 0 V source at VDS = 1.5 V, a 1 Ohm transresistance turns its current
into the output voltage, and the gate's AC source is the input, so
``inoise_spectrum`` is S_VG. The drain current is set by interpolating VGS in
a 2 mV sweep. The spectrum from 1 Hz to 1 GHz is fitted by flicker / f^AF +
white in log PSD, and the white term is the thermal part. The fit stops at
1/20 of the transit frequency gm/(2π Cgg), and lower still if the gate-drain
capacitance would add 1 % to the gain. Above that the kit's long devices fall
away from their white level (by 40 % at 1 GHz for a PMOS of 10/2 um at
100 uA), so a white level read there would understate the noise.

Each device is 10 um wide at L = 0.5, 1 and 2 um and IC = 0.1, 1 and 10, with
n, I0 and IC_CRIT from the device table at the same corner and length. The
errors below are of the PSD, which is stricter than the same figure of the
density in nV/rtHz. The limits are 10 % for the gm form and 20 % for the IC
form, and every point at every corner is well inside them, with the largest
error at 5.3 %. Densities are in nV/rtHz at tt:

=============  ======  =====  =====  ==========  =========  =========  =========  =========
device         L (um)  IC     n      simulated   gm form    IC form    gm error   IC error
=============  ======  =====  =====  ==========  =========  =========  =========  =========
sg13_hv_nmos   0.5     0.1    1.347  23.548      23.880     23.986        +2.8 %     +3.8 %
sg13_hv_nmos   0.5     1      1.347  9.614       9.732      9.675         +2.5 %     +1.3 %
sg13_hv_nmos   0.5     10     1.347  4.895       4.871      4.889         -1.0 %     -0.3 %
sg13_hv_nmos   1       0.1    1.332  38.170      37.963     38.163        -1.1 %     -0.0 %
sg13_hv_nmos   1       1      1.332  15.596      15.534     15.386        -0.8 %     -2.7 %
sg13_hv_nmos   1       10     1.332  7.753       7.751      7.728         -0.0 %     -0.6 %
sg13_hv_nmos   2       0.1    1.353  56.967      56.581     56.727        -1.3 %     -0.8 %
sg13_hv_nmos   2       1      1.353  23.282      23.215     22.871        -0.6 %     -3.5 %
sg13_hv_nmos   2       10     1.353  11.402      11.537     11.488        +2.4 %     +1.5 %
sg13_hv_pmos   0.5     0.1    1.502  49.100      48.411     48.563        -2.8 %     -2.2 %
sg13_hv_pmos   0.5     1      1.502  19.851      19.632     19.584        -2.2 %     -2.7 %
sg13_hv_pmos   0.5     10     1.502  9.965       9.861      9.873         -2.1 %     -1.8 %
sg13_hv_pmos   1       0.1    1.530  70.404      69.449     69.819        -2.7 %     -1.7 %
sg13_hv_pmos   1       1      1.530  28.428      28.104     28.159        -2.3 %     -1.9 %
sg13_hv_pmos   1       10     1.530  14.401      14.249     14.220        -2.1 %     -2.5 %
sg13_hv_pmos   2       0.1    1.533  102.202     100.823    101.402       -2.7 %     -1.6 %
sg13_hv_pmos   2       1      1.533  41.245      40.783     40.897        -2.2 %     -1.7 %
sg13_hv_pmos   2       10     1.533  20.889      20.702     20.647        -1.8 %     -2.3 %
=============  ======  =====  =====  ==========  =========  =========  =========  =========

The same points at slow and fast, as errors of each form against ``.noise``:

=============  ======  ====  ========  ========  ========  ========
device         L (um)  IC    slow gm   slow IC   fast gm   fast IC
=============  ======  ====  ========  ========  ========  ========
sg13_hv_nmos   0.5     0.1     +2.1 %    +3.1 %    +4.5 %    +5.3 %
sg13_hv_nmos   0.5     1       +1.7 %    +0.9 %    +4.0 %    +2.1 %
sg13_hv_nmos   0.5     10      -2.3 %    -1.9 %    +1.8 %    +2.5 %
sg13_hv_nmos   1       0.1     -1.2 %    +0.2 %    -0.6 %    +0.4 %
sg13_hv_nmos   1       1       -0.5 %    -1.1 %    -0.9 %    -4.0 %
sg13_hv_nmos   1       10      -0.2 %    -0.1 %    +0.3 %    -1.4 %
sg13_hv_nmos   2       0.1     -1.3 %    -0.4 %    -1.0 %    -0.6 %
sg13_hv_nmos   2       1       -0.2 %    -1.8 %    -0.8 %    -4.7 %
sg13_hv_nmos   2       10      +2.3 %    +2.1 %    +2.5 %    +0.9 %
sg13_hv_pmos   0.5     0.1     -2.5 %    -1.6 %    -3.1 %    -2.8 %
sg13_hv_pmos   0.5     1       -1.7 %    -2.1 %    -2.6 %    -3.4 %
sg13_hv_pmos   0.5     10      -2.1 %    -2.1 %    -1.9 %    -1.5 %
sg13_hv_pmos   1       0.1     -2.4 %    -1.1 %    -3.0 %    -2.3 %
sg13_hv_pmos   1       1       -1.7 %    -1.1 %    -2.8 %    -2.6 %
sg13_hv_pmos   1       10      -1.4 %    -2.0 %    -2.5 %    -2.7 %
sg13_hv_pmos   2       0.1     -2.3 %    -1.0 %    -3.0 %    -2.2 %
sg13_hv_pmos   2       1       -1.6 %    -0.9 %    -2.8 %    -2.4 %
sg13_hv_pmos   2       10      -0.9 %    -1.5 %    -2.5 %    -2.8 %
=============  ======  ====  ========  ========  ========  ========

Both forms lie within 5.3 % of ``.noise`` at every point. The gm form holds
to 4.5 %, which says that nΓ is right. The IC form adds the error of gm/I_D
from the table, which stays small here because IC ends at 10. At higher IC
on long NMOS the table's gm/I_D is up to 12.9 % low (see the section on device
characterisation), and the IC form's noise would be high by about as much.

These figures were made on 2026-12-25 by
``python -m jamlay.gatenoise --corner tt`` (and ``--corner slow``,
``--corner fast``), which prints the tables, and the same comparison runs in
``tests/test_thermal_noise.py`` at all three corners in about 3 s.

Device characterisation
-----------------------

The hand model describes each device by four numbers, in the sense of the
textbook excerpt on MOS noise (Section 3.10, Table 3.30). A device of W/L
carrying I_D runs at the inversion coefficient IC = I_D / (I0 W/L), and

.. code-block:: text

   gm/I_D = 1 / (n U_T (sqrt(IC (1 + IC/IC_CRIT) + 0.25) + 0.5))
   VEFF   = VGS - VT = 2 n U_T ln(exp(sqrt(IC)) - 1)

with the slope factor n, the technology current I0, the threshold VT and the
critical inversion coefficient IC_CRIT, which stands for velocity saturation and
the vertical-field mobility reduction together. ``jamlay.devices`` extracts the
four from the kit's own models in ngspice, for every device, corner and length,
and writes them to ``data/devices.csv``. Voltages and currents are magnitudes
for both devices, so VT is positive for the PMOS as well.

Other code reads the table through ``lookup``:

.. code-block:: python

   from jamlay import devices

   pmos = devices.lookup("sg13_hv_pmos", "slow", 1.5)
   ic = pmos.inversion(40e-6, 20.0, 1.5)       # 40 uA in a 20/1.5 um device
   gm = 40e-6 * pmos.gm_over_id(ic)

A listed length returns its row. Between two listed lengths every parameter is
interpolated linearly in 1/L, IC_CRIT through 1/IC_CRIT so that an infinite
one counts as zero. A length outside the table, an unknown device or corner
and a missing or garbled table raise ``DeviceError``.

Sweep
~~~~~

Each device is one finger 10 um wide, with the bulk on the source and VDS =
1.5 V, and VGS is swept from 0 to 3.3 V in 2 mV steps. sg13_hv_nmos is
drawn at L = 0.45, 0.5, 1, 2 and 5 um and sg13_hv_pmos at L = 0.4, 0.5, 1, 2
and 5 um. All ten devices sit in one deck per corner on one swept gate source
(the PMOS gates on its negative), each with its own drain source, so the three
corners are three ngspice processes. The corners are those of
``signoff/primitives.limits.toml``: tt at 27 C, slow (ss) at 85 C and fast
(ff) at -40 C. Beside the drain current, the deck saves the kit's
operating-point values gm, gds, Cgg, VDSS and VTH of each device.

The deck runs with reltol = 1e-6 and abstol = 1e-15 A. The drain currents are
branch currents of the solver, which ngspice holds only to those tolerances,
and with the defaults a device's current moved by up to 0.15 % with the other
devices in the deck, which moved n in its fourth digit.

Extraction
~~~~~~~~~~

gm/I_D peaks in weak inversion, at IC between 0.0025 and 0.009, and falls
again below that, partly because n itself rises in deep weak inversion and
partly from leakage. At fast (-40 C) the drain current of the PMOS of 1 um
and longer near VGS = 0 is the kit's gate-induced drain leakage (5.8 fA of
7.3 fA at 5 um), which falls as VGS rises and so gives a negative gm.
We take n from the peak and use only the curve above it. The peak must lie
at IC of at most 0.03, or the sweep is refused as showing no weak-inversion
plateau.

I0 and 1/IC_CRIT are fitted by least squares to the relative error of gm/I_D
on a grid of 20 points a decade over 0.1 <= IC <= 100, with the measured gm/I_D
interpolated in ln I_D, so every decade counts the same. n is tied to the
peak through the model's own factor sqrt(IC + 0.25) + 0.5 at the peak's IC,
so the model passes through the peak. 1/IC_CRIT is bounded at zero, and an
IC_CRIT above 1e6 is written as inf (no velocity saturation seen in the range).
The residual is the rms relative error of the fitted gm/I_D on that grid.

VT is the VGS where the fitted IC is 1, less the model's VEFF there,
2 n U_T ln(e - 1) = 1.08 n U_T. The VGS at IC = 1 therefore lies 28 to 53 mV
above VT, depending on corner and device (``Parameters.gate_voltage``
gives it).

A curve is refused when a column holds a value that is not a number, the
drain current is not positive or stops rising above the peak, fewer than 15
points fall in the fitted range, the sweep ends below IC = 100, gm/I_D does not
fall steadily over the range, or the kit's VDSS reaches VDS there. All 30
curves pass, and in the fitted range VDSS stays below 0.7 V.

Results
~~~~~~~

================  ======  ======  =====  =======  ======  =======  ============
device            corner  L (um)  n      I0 (nA)  VT (V)  IC_CRIT  residual (%)
================  ======  ======  =====  =======  ======  =======  ============
sg13_hv_nmos      tt      0.45    1.367  421.5    0.617   182      1.15
sg13_hv_nmos      tt      0.5     1.347  379.3    0.629   324      1.14
sg13_hv_nmos      tt      1       1.332  293.0    0.613   inf      1.84
sg13_hv_nmos      tt      2       1.353  273.6    0.587   inf      2.86
sg13_hv_nmos      tt      5       1.365  260.4    0.567   inf      3.63
sg13_hv_pmos      tt      0.4     1.475  112.3    0.586   961      0.81
sg13_hv_pmos      tt      0.5     1.502  115.0    0.609   538      0.43
sg13_hv_pmos      tt      1       1.530  115.4    0.641   367      0.58
sg13_hv_pmos      tt      2       1.533  109.9    0.652   383      0.70
sg13_hv_pmos      tt      5       1.532  104.8    0.657   433      0.69
sg13_hv_nmos      slow    0.45    1.385  484.8    0.654   116      0.86
sg13_hv_nmos      slow    0.5     1.372  443.6    0.656   162      0.86
sg13_hv_nmos      slow    1       1.371  343.7    0.613   2056     0.94
sg13_hv_nmos      slow    2       1.394  324.4    0.580   inf      1.37
sg13_hv_nmos      slow    5       1.408  312.4    0.559   inf      2.07
sg13_hv_pmos      slow    0.4     1.519  147.0    0.599   248      0.79
sg13_hv_pmos      slow    0.5     1.550  146.3    0.610   226      0.47
sg13_hv_pmos      slow    1       1.584  138.9    0.627   266      0.76
sg13_hv_pmos      slow    2       1.588  130.3    0.633   318      0.87
sg13_hv_pmos      slow    5       1.587  123.8    0.636   375      0.86
sg13_hv_nmos      fast    0.45    1.363  316.4    0.575   617      1.69
sg13_hv_nmos      fast    0.5     1.332  279.5    0.596   inf      1.65
sg13_hv_nmos      fast    1       1.296  209.1    0.605   inf      3.77
sg13_hv_nmos      fast    2       1.315  189.5    0.584   inf      4.55
sg13_hv_nmos      fast    5       1.327  177.1    0.567   inf      5.33
sg13_hv_pmos      fast    0.4     1.433  75.2     0.569   inf      1.39
sg13_hv_pmos      fast    0.5     1.455  78.2     0.603   inf      0.60
sg13_hv_pmos      fast    1       1.479  85.5     0.652   590      0.36
sg13_hv_pmos      fast    2       1.482  83.5     0.668   502      0.50
sg13_hv_pmos      fast    5       1.481  80.0     0.675   542      0.50
================  ======  ======  =====  =======  ======  =======  ============

The PMOS fits well, with the largest error on the grid at 2.5 % or less. The
NMOS fits worse from L = 1 um on, because above IC = 10 the kit's gm/I_D falls
more slowly than 1/sqrt(IC), which no positive IC_CRIT can follow, so the fit
ends at the bound with IC_CRIT = inf. There the model gives a lower gm/I_D than the
kit, by up to 4.3 % below IC = 10 and 7.6 % at IC = 100 at tt, and 5.6 % and
12.9 % at fast (L = 5 um). A noise figure from the model is then on the high
side.

In the textbook's picture IC_CRIT grows with L as (L E_CRIT / 4 n U_T)^2.
Against that and the usual trends, the table shows the following.

- The NMOS shows a finite IC_CRIT only at L = 0.45 and 0.5 um (116 to 617,
  none at fast and 0.5 um) and at slow and 1 um (2056), and none from there
  on. That follows the textbook's trend.
- The PMOS IC_CRIT falls from 961 at 0.4 um to 367 at 1 um (tt) and then
  stays between 367 and 433 up to 5 um, and at fast the two shortest PMOS
  show none at all. The long PMOS therefore lose more gm/I_D in strong
  inversion than the short ones, which the textbook's form does not explain.
  We read the long devices' reduction as the vertical field's effect on the
  mobility, which does not depend on L.
- n lies between 1.30 and 1.59 everywhere, is highest at slow, and for the
  NMOS is lowest at L = 1 um.
- The NMOS VT falls with L (a reverse short-channel effect, 0.629 V at 0.5 um
  to 0.567 V at 5 um at tt), and L = 0.45 um sits below 0.5 um, which we
  read as the drain lowering the barrier at VDS = 1.5 V. The PMOS VT rises
  with L.
- The PMOS VT is higher at fast than at slow (0.675 against 0.636 V at 5 um),
  which we read as the threshold's rise from 85 C to -40 C outweighing the
  ff process.
- I0 falls with L for the NMOS (421 to 260 nA at tt), and the NMOS I0 is 2.2
  to 4.2 times the PMOS one.

Checks
~~~~~~

``tests/test_devices.py`` runs the extraction on curves made from the model
with known values (n = 1.35, I0 = 300 nA, VT = 0.6 V, IC_CRIT = 50, and a
second set at -40 C) and recovers them within 0.1 % (IC_CRIT within 1 %,
VT within 1 mV). A leakage floor moves n by less than 0.2 %, and a lower
local peak of gm/I_D on either side of the plateau's peak is not taken.
Each limit of the extraction is tested just inside and just past.

Each kind of figure is compared at one point with a hand figure or a second
device, all at tt and L = 5 um in one deck with both devices:

=========  =================================================  =========  ==================
figure     compared with                                      tolerance  found (NMOS, PMOS)
=========  =================================================  =========  ==================
n          subthreshold slope, VGS from IC = 0.001 to 0.01    3 %        1.372, 1.543
I0         current of a 20 um wide device at the table's VGS  5 %        +1.3 %, -0.03 %
           for IC = 1
VT         the kit's VTH at IC = 1 (found: VT - VTH)          50 mV      +3 mV, -28 mV
gm         slope of I_D over 4 mV at IC = 0.1, 1 and 10       0.1 %      within 0.04 %
gds        I_D at VDS = 1.45 and 1.55 V, at IC = 1 and 10     1 %        within 0.04 %
Cgg        2/3 W L Cox at IC = 30, Cox from the kit's oxide   10 %       -3.7 %, -1.1 %
           thickness (7.43 nm NMOS, 6.95 nm PMOS)
table row  re-simulated NMOS and PMOS rows                    0.01 %,    same to 6 digits
                                                              VT 0.1 mV
curves     re-simulated I_D, gm, gds and Cgg every 50 mV      0.01 %     same to 6 digits
=========  =================================================  =========  ==================

Run
~~~

The table and the curves were made on 2026-12-25 by

.. code-block:: sh

   taskset -c 2-7 .venv/bin/python -m jamlay.devices --out data/devices.csv --jobs 3

with ngspice-45 and the kit's PSP 103 models. It takes about 2 s. The same
command writes ``data/device_curves.csv``, which holds I_D, gm, gds and Cgg of
every curve every 50 mV. The figures in the last column of the checks were
read from the test's own deck on the same day, when
``.venv/bin/python -m pytest tests/test_devices.py`` passed (57 tests, 1.4 s
on one core).

Only one width, one VDS and VSB = 0 were run. Narrow-width and multi-finger
effects, the body effect, other drain voltages and mismatch are not in the
table.

Common-source stage
-------------------

The lecture notes (Lecture 25: MOS transistor noise, the common-source
amplifier) integrate the output noise of a transistor whose drain is loaded by
R parallel C. The resistor's 4kT/R and the channel's 4kT nΓ gm both flow into
that load, whose noise bandwidth is 1/(4RC), so the output carries

.. code-block:: text

   v_out^2 = kT/C (1 + nΓ gm R)

``noise.cs_stage_output_noise`` gives this figure, and ``jamlay.cs_stage``
holds ngspice's ``.noise`` to it. ``tests/test_cs_stage.py`` asks for 10 % at
tt, slow and fast.

Bench
~~~~~

The bench is ``tests/cases/cs_stage.cir``, a testbench on ideal sources and
not a signed-off cell:

==========  ====================  ===========================================  ====================================
element     device                size                                         role
==========  ====================  ===========================================  ====================================
``xm``      sg13_hv_nmos          W = 160 um in 16 fingers of 10 um, L = 1 um  amplifier, source and bulk on ground
``xr``      rppd                  w = 1 um, l = 80 um, one segment             load from ``vdd`` to ``out``
``xc``      cap_cmim              15 x 15 um                                   load from ``out`` to ground
``vdd``     ideal source          the corner's supply                          supply
``vg``      ideal source          0.55 V, or 0 V for the off point             gate bias, input of ``.noise``
``iprobe``  ideal current source  0 A, ac 1 A in the impedance run only        drives ``out`` to measure the load
==========  ====================  ===========================================  ====================================

Each figure of the closed form is read from the simulated circuit, not from
the element values:

- R is 1/Re(Y) of the output at 1 kHz, from an ac run in which ``iprobe``
  drives ``out`` and ``vg`` has no ac value. It is the rppd's small-signal
  resistance in parallel with the transistor's 1/gds.
- The pole is the frequency at which that impedance falls to R/sqrt(2),
  interpolated in log-log between the two nearest points, and
  C = 1/(2π R f_pole). C therefore holds the cap_cmim, the drain's junction,
  overlap and intrinsic capacitance, and the rppd's own capacitance.
- gm and I_D are the transistor's operating-point ``gm`` and ``ids``.
- n and I0 come from ``devices.lookup("sg13_hv_nmos", corner, 1.0)``, which
  was characterised on one finger of 10 um at VDS = 1.5 V. IC = I_D / (I0 W/L)
  with the whole W of 160 um, and Γ = ``noise.gamma(IC)``.

The output PSD is ``.noise`` of ``v(out)`` against ``vg`` with 20 points per
decade from 1 kHz to 10^9.5 Hz, integrated by the trapezoid rule in ln f. The
band is a whole number of steps long, because only then do the ac runs and
``.noise`` step through the same frequencies, and the reader checks that they
do. The closed form is multiplied by the share of a one-pole spectrum that lies
inside the band (0.995 to 0.997 here), so both figures cover the same band.
The reader stops when the band starts less than 1000 times below the pole or
ends less than 100 times above it, and on a spectrum that is missing, has
columns of unequal length, or holds a value that is not a positive number.

With the gate at 0 V the same bench gives kT/C of the load alone, which checks
the integral and C with the transistor left out.

Choice of the load
~~~~~~~~~~~~~~~~~~

Below the pole the output flicker noise is the drain's flicker current times
R^2. Its share of the integral goes roughly as gm / (W L f_pole), so a large
gate area, a small gm and a high pole keep it small. A high pole has a cost,
though. The kit's PSP model gives the transistor a gate resistance, induced
gate noise, a bulk resistance network and impact-ionisation shot noise, and the
output noise of the first three rises above the pole, where the closed form
expects nothing. A large gate area lowers the frequency at which that rise sets
in. In trial runs that were not kept, an earlier sizing with its band carried
up to 1 THz came out 14 to 20 % above the closed form for that reason, so the
closed form holds only for a band that ends a few hundred times above the pole,
as this bench's does. We therefore bias the transistor at a small current (4 to 9 uA, IC near
0.15) into a high R (about 20 kOhm), so that gm R is still about 3 and the
channel carries about 70 % of the output noise, and put the pole near 20 MHz
with 160 um2 of gate. At this bias Γ is near 1/2, and the closed form with the
strong-inversion Γ of 2/3 misses the integral by more than 10 %, which the
test checks as well.

The flicker share is measured on the spectrum itself. Below a tenth of the
pole, the PSD times 1 + (f/f_pole)^2 is fitted by a white level plus a power
law. That power law, brought back through the pole, is integrated over the
whole band and divided by the integral. The fit takes the rppd's flicker noise
together with the transistor's, and its slope comes out at 1.000 at every
corner. On a synthetic spectrum with a known 1/f part the fitted share meets
the hand integral within 2 %.

The white ratio in the table is the fitted white level over
4kT R (1 + nΓ gm R), the PSD whose one-pole integral is the closed form. It is
within 1 % of 1 at every corner, so what is left of the difference between
the integral and the closed form, about 2 %, is noise above the pole.

Results
~~~~~~~

=============================  ======  ======  ======
figure                         tt      slow    fast
=============================  ======  ======  ======
R (kOhm)                       20.105  22.262  17.997
C (fF)                         397.6   435.0   361.5
pole (MHz)                     19.91   16.44   24.46
gm (uS)                        171.1   194.4   153.8
I_D (uA)                       6.39    9.21    4.21
n                              1.332   1.371   1.296
IC                             0.136   0.167   0.126
Γ                              0.518   0.521   0.517
integral (nV^2)                36.020  48.016  25.990
ngspice ``onoise_total`` ^2    36.001  47.991  25.977
closed form (nV^2)             35.019  46.380  25.283
integral / closed form         1.029   1.035   1.028
white ratio                    1.005   1.010   0.998
flicker share (%)              0.74    1.18    0.44
off: integral / kT/C           1.0046  1.0045  1.0050
=============================  ======  ======  ======

Every corner is within 10 %, with 3.5 % at slow the largest. Each other figure
is compared at tt with a second one in the test:

==========================  ========================================================  =========
figure                      compared with                                             tolerance
==========================  ========================================================  =========
integral                    ngspice's ``onoise_total`` squared, on and off            0.5 %
R                           the kit's rppd resistance (``jamlay.resistance``), alone  0.1 %
                            when off and beside 1/gds when on
C                           the kit's cap_cmim (``jamlay.capacitance``) plus the      3 %
                            transistor's ``cjd``, ``cgdol`` and ``cdd``
I_D                         (vdd - v(out)) over the kit's rppd resistance             3 %
gm                          the gain from ``vg`` to ``out`` at 1 kHz, over R           1 %
closed form                 the white level 4kT R (1 + nΓ gm R) through the pole      1e-9
flicker share               the hand integral of a synthetic 1/f spectrum             2 %
==========================  ========================================================  =========

The rppd carries about 1.5 % more than ``ids`` at tt, because the transistor's
impact-ionisation current (95 nA at 3.17 V) leaves through the bulk.

Run
~~~

The table was made on 2026-12-25 by

.. code-block:: sh

   taskset -c 2-7 .venv/bin/python -m jamlay.cs_stage

which runs one deck per corner, each with the stage on and off, in about 2 s.
``tests/test_cs_stage.py`` runs the same decks and passed on the same day.
The bench was not laid out or extracted, and no mismatch or Monte Carlo run
was made on it.

Flicker noise
-------------

The flicker noise of each device follows the form of the textbook excerpt on
MOS noise (Section 3.10.3, Figure 3.64 and the text around it), with its three
parameters fitted to the kit's models. The gate-referred PSD is

.. code-block:: text

   S_VG(f) = K'F / (W L f^AF),   K'F = K'F0 (1 + VEFF/VKF)^2,   VEFF = VGS - VT

with W and L in um and K'F in V^2 um^2. VT is the device table's threshold at
the device's own length and corner, so VEFF is 0 at IC of about 0.5. Below
threshold we hold VEFF at 0, so K'F stays at K'F0 in weak inversion. The
square is meant for the rise of K'F in moderate and strong inversion, and
below threshold it would fall towards zero at VEFF = -VKF, which the kit's
devices do not do. Their simulated K'F at IC = 0.3 lies 2.5 % (NMOS) and 15 %
(PMOS) below that at IC = 1, and with VEFF held at 0 the model's error at
IC = 0.3 stays within 1.5 points of its error at IC = 1 for every size. Below
IC = 0.3 the model was not checked.

The sizing reads the fitted model from ``data/flicker.csv``:

.. code-block:: python

   from jamlay import flicker

   model = flicker.model("sg13_hv_pmos")
   veff = flicker.effective_voltage("sg13_hv_pmos", 0.85, 2.0)   # |VGS| = 0.85 V, L = 2 um
   model.svg(1e3, veff, 20.0, 2.0)                                  # V^2/Hz at 1 kHz, W/L = 20/2 um

Fit
~~~

Each device is simulated alone with ``jamlay.gatenoise`` at tt (27 C), with
source and bulk at ground and VDS = 1.5 V in magnitude. The grid has five sizes
(W/L = 10/0.5, 40/0.5, 4/1, 20/2 and 10/5 um) and five inversion
coefficients (IC = 0.3, 1, 3, 10 and 30). The drain current of a point is
IC I0 W/L with I0 from the device table, and the 2 mV sweep of
``gate_voltages`` finds the VGS that carries it. From each spectrum we take
off its white level, which ``Spectrum.split`` fits up to 1/20 of the transit
frequency, and keep the flicker part from 1 Hz to 1 kHz (31 frequencies).
K'F0, 1/VKF and AF are then fitted by least squares in the log of that PSD
over all 25 spectra of a device. 1/VKF is bounded at zero, so a device whose
K'F does not rise would come out with an infinite VKF. A fit with fewer than
three sizes, fewer than three biases, or W or L held at one value is refused.
A 15/3 um device at IC = 5 is left out of the fit and checks it.

============  ===============  ================  =======  =====  ===========  ==================
device        K'F0 (V^2 um^2)  K'F0^1/2 (nV um)  VKF (V)  AF     fit rms (%)  worst point (%)
============  ===============  ================  =======  =====  ===========  ==================
sg13_hv_nmos  3.874e-10        19681             3.46     1.000  6.8          -10.3 (10/5, IC 3)
sg13_hv_pmos  5.285e-10        22990             0.53     1.152  14.0         +20.5 (10/5, IC 3)
============  ===============  ================  =======  =====  ===========  ==================

The fit rms is the rms relative error of the model's PSD over every frequency
of every spectrum. The worst point is the largest error of a point's K'F,
model against simulation. AF is the kit's own spectral slope, which is 1.000
for the NMOS and 1.152 for the PMOS at every point. From threshold to IC = 30
the model's K'F rises by a factor of about 3.6 for the PMOS and by about
26 % for the NMOS, so the NMOS VKF rests on a small rise and is known only
roughly. For context, the textbook's 0.18 um process has K'F^1/2 of 9000 to
14000 nV um for nMOS and 7000 to 56000 nV um for pMOS, with VKF of 2 V and
0.2 V. The kit's thick-oxide devices are noisier per unit area at threshold
and show the same pattern, a steep rise for the PMOS and a slight one for the
NMOS.

Nearly all of the error follows the channel length and not the bias. The
table gives the range of the model's error over the five biases of each size.

============  ========  =========  ============
device        W/L (um)  least (%)  greatest (%)
============  ========  =========  ============
sg13_hv_nmos  10/0.5    +4.7       +8.5
sg13_hv_nmos  40/0.5    +8.2       +9.6
sg13_hv_nmos  4/1       -4.1       +1.9
sg13_hv_nmos  20/2      -5.8       -2.4
sg13_hv_nmos  10/5      -10.3      -5.0
sg13_hv_pmos  10/0.5    -16.4      -13.5
sg13_hv_pmos  40/0.5    -16.4      -13.5
sg13_hv_pmos  4/1       +0.9       +4.4
sg13_hv_pmos  20/2      +10.3      +14.1
sg13_hv_pmos  10/5      +17.2      +20.5
============  ========  =========  ============

A short PMOS is noisier than K'F/(W L) says and a long one quieter, as if the
noise came from a channel shorter than drawn. The NMOS shows the opposite
trend at about half the size. The textbook's form has no term for it, so it
stays in the error, and a PMOS of L = 0.5 um should be expected about 15 %
noisier than the model.

Model against simulation
~~~~~~~~~~~~~~~~~~~~~~~~

The simulated K'F of a point is its flicker PSD times W L f^AF, averaged in
log over 1 Hz to 1 kHz. The error is the model's K'F over the simulated one,
less one. Some points of the grid and the held-out point:

============  ========  ==========  ========  =======  =========  =========  =========  =========
device        W/L (um)  IC          I_D (uA)  VGS (V)  VEFF (mV)  K'F sim.   K'F model  error (%)
============  ========  ==========  ========  =======  =========  =========  =========  =========
sg13_hv_nmos  10/0.5    3           22.8      0.741    +113       3.896e-10  4.129e-10  +6.0
sg13_hv_nmos  10/5      3           1.56      0.683    +116       4.612e-10  4.137e-10  -10.3
sg13_hv_nmos  4/1       30          35.2      1.020    +407       4.956e-10  4.837e-10  -2.4
sg13_hv_nmos  20/2      0.3         0.821     0.564    -23        4.025e-10  3.874e-10  -3.8
sg13_hv_nmos  15/3      5 held out  6.66      0.738    +162       4.616e-10  4.244e-10  -8.0
sg13_hv_pmos  10/0.5    3           6.9       0.734    +125       9.366e-10  8.066e-10  -13.9
sg13_hv_pmos  10/5      3           0.629     0.784    +127       6.731e-10  8.114e-10  +20.5
sg13_hv_pmos  4/1       30          13.9      1.116    +475       1.884e-09  1.900e-09  +0.9
sg13_hv_pmos  20/2      0.3         0.33      0.629    -24        4.655e-10  5.285e-10  +13.5
sg13_hv_pmos  15/3      5 held out  2.68      0.834    +179       8.044e-10  9.448e-10  +17.5
============  ========  ==========  ========  =======  =========  =========  =========  =========

The held-out points are the gate of the fit: the model's PSD must lie within
25 % of ``.noise`` there. ``tests/test_flicker.py`` re-simulates both at the
table's VGS and compares at 1, 10 and 100 Hz, where the PMOS model is
+17.5, +17.4 and +16.6 % high (4582 against 4228 nV/rtHz at 1 Hz) and the
NMOS model 8.0 to 8.2 % low (3071 against 3203 nV/rtHz). The same test file
re-simulates the PMOS and NMOS 20/2 um points at IC = 3 and holds their
current and K'F to the table (0.5 % and 1 %), so a stale table fails. It also
checks that each row's VT is the device table's, that a fit over the whole
spectrum finds the same AF, and it recomputes the PMOS point's K'F by hand
from its PSD at 1 kHz. The fit itself is tested on synthetic spectra made
from known values, in both orders and with a white level inside the band.

Run
~~~

The table and every figure of this section were made on 2026-12-25 by

.. code-block:: sh

   taskset -c 2-7 .venv/bin/python -m jamlay.flicker --out data/flicker.csv

which takes about 4 s (four ngspice decks) and writes the fitted values and
every point with its simulated and modelled K'F and the error. The held-out
densities above come from a re-run of the two held-out points at the table's
VGS on the same day, the same deck as the test's, and
``.venv/bin/python -m pytest tests/test_flicker.py`` passed then (53 tests,
1.2 s on one core). Only tt was run, with one drain voltage and the bulk on the
source. The use of the model at slow and fast is an estimate that no
simulation has checked.
