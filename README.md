# jamlay

jamlay is a Python library of layout primitives for the IHP SG13G2 3.3 V
devices (sg13_hv_nmos, sg13_hv_pmos, rppd and cap_cmim), and a shunt-feedback
transimpedance amplifier for an optical receiver built only from them. Each
primitive draws its GDS on the PDK's SG13_dev PCells under `klayout -zz` and
writes a matching SPICE subcircuit from the same parameters. The library
holds the differential pair, the ratioed current mirror, the group of matched
transistors that share a bulk (cascode pairs, bias mirrors and single
devices), the serpentine rppd array, the cap_cmim array with or without its
ring of dummies, and the substrate and well guard rings (see
`doc/primitives.rst`). The amplifier, a PMOS-input telescopic cascode with
its own bias core, reference and input clamp, exists as a schematic
(`doc/tia.rst`). `python -m jamlay.tia.netlist` writes it from the sizes in
`design/tia.toml` into `build/spice/tia.spice`, using the primitives' own
subcircuits, and its testbenches are in `benches/`. Its layout is not drawn
yet.

The amplifier will be sized by a search on a hand model of the two devices,
which is held against the kit's models in ngspice (see `doc/noise_model.rst`).
The search's evaluator exists, the search itself not yet (see
`doc/search.rst`). `python -m jamlay.tia.netlist` also writes the search's view
of the amplifier, `build/spice/tia_view.spice`, in which every unit kind is one
kit device, and `make evaluate` scores `design/tia.toml` at the seven corners
in batch ngspice and holds the view against the primitives' netlist.
`jamlay.devices` extracts n, I0, VT and IC_CRIT per device, corner and
length into `data/devices.csv`, `jamlay.noise` holds the gate-referred thermal
noise model, `jamlay.flicker` fits the flicker noise into `data/flicker.csv`,
and `jamlay.ngspice` runs every simulation, one deck per corner with many
points in each.

## Set-up

On a fresh machine with the PDK under `$PDK_ROOT`, two commands do all of it:

    make          # installs into .venv, builds every layout and netlist into build/, signs off the library
    make test     # runs the tests and signs off again

`make` writes `build/gds/CELL.gds` and `build/spice/CELL.spice` for every
reference cell and sweep cell and the amplifier's netlist, and then runs
`signoff run signoff/primitives.toml` and `signoff run signoff/tia.toml`.
`make test` runs pytest, our own layout rules (`make rules`, see
`rules/README.md`), the kit's KLayout LVS deck on every cell (`make klvs`) and
both sign-offs, and fails at the end if any of them failed. `make crossings`
runs the amplifier's `ac` and `loop` testbenches at the three corner crossings
that the specification leaves out, outside CI, and `.venv/bin/python
doc/plots/largesignal.py` draws the plots of `doc/tia.rst` from the
large-signal testbenches' runs. The Makefile sets `KLAYOUT_PATH` to the kit's
klayout folder and `PDK=ihp-sg13g2` for ngspice, because the machine's own
`PDK` names another kit.

## Tools

The project needs KLayout, ngspice, Python 3.11 and the sign-off command
`signoff`, which is installed on the machine and is not part of this
repository. `signoff run signoff/primitives.toml` runs the kit's DRC and LVS,
extracts parasitics and simulates our benches at the corners of the
specification. `signoff run signoff/tia.toml` does the same for the amplifier,
which has no layout yet, so it holds the schematic to every row and ends
`SIGNOFF OPEN` with the layout items and one missed fault entry pending. On
the schematic it took 7 min 5 s on two cores (`taskset -c 0,1`) on
2026-12-25, with the nine testbenches at the four corners (190 s), 80
mismatch runs, and the six fault entries (222 s, most of it the clamp entry's
four overload runs and the two start-up entries' eight power-up runs). Each
testbench's post, `python -m jamlay.tia.largesignal`, holds its `.op` to the
corner's nominal in `design/tia_nominal.toml`, which `python -m
jamlay.tia.nominal` writes, and computes the large-signal figures. Only a run
whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is a row of
`signoff/pending`, the list of what is not met or not built yet, which CI
prints. No release is cut while that list holds a row.

Every Python package named in the plan (NumPy, SciPy, Optuna, matplotlib and
pytest) was served by PyPI, so none was replaced. The tests also install the
`klayout` module from PyPI, so that pytest can import the layout code outside
KLayout, and pytest-xdist, which runs pytest in two processes.

## CI

`.ci/run` installs into a virtual environment inside the clone, calls
`make test` and prints `signoff/pending`. It needs nothing from the home
folder.

On 2026-12-25, `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean
clone of commit 32d20d2 took 13 min 49 s on this machine (Debian 13, pinned to
two of its cores), the install of the virtual environment included. pytest
runs in two worker processes (pytest-xdist) and took 269 s of that, ending
with 1738 passed and 1 expected failure, the listed miss
`jamlay:misses:score_noise_factor`. The own rules and the kit's LVS deck
passed on all 18 cells, `signoff run signoff/primitives.toml` ended `SIGNOFF
PASS`, and `signoff run signoff/tia.toml` ended `SIGNOFF OPEN` after 208 s of
testbenches and 227 s of fault entries, with only rows of `signoff/pending`
open. The lock check reads N/A in such a clone, because the clone has no
locked files beside it. In the checkout, `signoff lock` passes.
