Noise model
===========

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
