"""The large-signal figures and the nominal operating point, on synthetic waveforms and run folders."""

import functools
import math
import re
import tomllib

import numpy as np
import pytest

from jamlay.tia import largesignal, nominal
from jamlay.tia.largesignal import BenchError, WINDOW
from jamlay.tia.oppoint import Point

IDD, VRB = 1.5, 0.15    # the synthetic corner's nominal, mA and V
TARGET = 1.171513       # out at the operating point, V
STEP = 0.5e-6           # dc sweep step, A


# Run folders as ngspice writes them

def write_log(folder, **values):
    lines = ["Circuit: synthetic", "", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", ""]
    lines += [f"{name} = {value:.10e}" for name, value in values.items()]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([np.asarray(columns[name], float) for name in names])
    lines = [" " + "".join(f"{name:<18}" for name in names)]
    lines += [" " + " ".join(f"{value: .10e}" for value in row) + " " for row in rows]
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def corner(tmp_path, monkeypatch):
    path = tmp_path / "nominal.toml"
    path.write_text(f"[tt]\nidd_ma = {IDD}\nvrb_v = {VRB}\n")
    # nominal()'s default path is bound when the module loads, so patching NOMINAL would not reach it
    monkeypatch.setattr(largesignal, "nominal", functools.partial(largesignal.nominal, path=path))
    return "tt"


# settle

def test_settle_exponential():
    t = np.linspace(0, 20e-6, 20001)
    start, tau, size = 2e-6, 1e-6, 0.1
    for sign in (1, -1):
        y = TARGET + sign * size * np.exp(-(t - start) / tau)
        assert largesignal.settle(t, y, TARGET, WINDOW, start) == pytest.approx(tau * math.log(size / WINDOW), rel=0.01)


def test_settle_inside_from_the_start():
    t = np.linspace(0, 1, 11)
    assert largesignal.settle(t, TARGET + 0.5 * WINDOW * np.sin(t), TARGET, WINDOW, 0.3) == 0.0


def test_settle_last_point_outside():
    t = np.linspace(0, 1, 11)
    y = np.full_like(t, TARGET)
    y[-1] += 2 * WINDOW
    assert largesignal.settle(t, y, TARGET, WINDOW, 0.0) is None


@pytest.mark.parametrize("offset, settled", [(0.999e-3, True), (-0.999e-3, True), (1.001e-3, False), (-1.001e-3, False)])
def test_settle_window_edge(offset, settled):
    t = np.linspace(0, 30, 3001)
    y = TARGET + offset + 0.05 * np.exp(-t)
    time = largesignal.settle(t, y, TARGET, WINDOW, 0.0)
    assert (time is not None) == settled


def bumps():
    """Out at the target with an excursion up at 2 to 3 and a later one down at 5 to 6, 10 mV high."""
    t = np.arange(0, 1001) * 0.01
    up = np.interp(t, [2, 2.5, 3], [0, 10e-3, 0], left=0, right=0)
    down = np.interp(t, [5, 5.5, 6], [0, 10e-3, 0], left=0, right=0)
    return t, TARGET + up - down


def test_settle_last_reentry():
    t, y = bumps()
    # the falling side of the last excursion is back within 1 mV at 6 - 0.5 * 0.1
    assert largesignal.settle(t, y, TARGET, WINDOW, 1.0) == pytest.approx(4.95, abs=1e-9)


def test_settle_counts_from_start():
    t, y = bumps()
    early = largesignal.settle(t, y, TARGET, WINDOW, 1.0)
    late = largesignal.settle(t, y, TARGET, WINDOW, 2.5)
    assert early - late == pytest.approx(1.5, abs=1e-12)


def test_settle_before_start_is_zero():
    t, y = bumps()
    assert largesignal.settle(t, y, TARGET, WINDOW, 7.0) == 0.0


# crossing

def test_crossing_interpolates():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    assert largesignal.crossing(t, np.array([0.0, 0.0, 4.0, 4.0]), 1.0) == pytest.approx(1.25)
    assert largesignal.crossing(t, np.array([4.0, 4.0, 0.0, 0.0]), 1.0, rising=False) == pytest.approx(1.75)


def test_crossing_sense():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    with pytest.raises(BenchError):
        largesignal.crossing(t, np.array([4.0, 4.0, 0.0, 0.0]), 1.0)
    with pytest.raises(BenchError):
        largesignal.crossing(t, np.array([0.0, 0.0, 4.0, 4.0]), 1.0, rising=False)


def test_crossing_after():
    t = np.arange(10.0)
    y = np.array([0, 0, 1, 1, 0, 0, 1, 1, 0, 0], float)
    assert largesignal.crossing(t, y, 0.5) == pytest.approx(1.5)
    assert largesignal.crossing(t, y, 0.5, after=3.0) == pytest.approx(5.5)
    assert largesignal.crossing(t, y, 0.5, rising=False, after=5.0) == pytest.approx(7.5)
    assert largesignal.crossing(t, y, 0.5, after=1.4) == pytest.approx(1.5)


@pytest.mark.parametrize("after", [1.6, 2.0])
def test_crossing_just_before_after(after):
    # the first edge passes 0.5 at 1.5, in the sample interval that ends at or after `after`
    t = np.arange(10.0)
    y = np.array([0, 0, 1, 1, 0, 0, 1, 1, 0, 0], float)
    assert largesignal.crossing(t, y, 0.5, after=after) == pytest.approx(5.5)


@pytest.mark.parametrize("level, rising", [(5.0, True), (-1.0, False), (-1.0, True)])
def test_crossing_never(level, rising):
    t = np.arange(3.0)
    with pytest.raises(BenchError):
        largesignal.crossing(t, np.array([0.0, 1.0, 2.0]), level, rising=rising, after=0.5)


# stress

@pytest.mark.parametrize("gate, source, drain, expected", [
    ([0.0, 1.0, 0.5], [0.0, -2.0, 0.0], [0.0, 3.5, 0.0], (3.0, "vgs")),
    ([0.0, 1.0, 0.5], [0.0, 3.5, 0.0], [0.0, -2.0, 0.0], (3.0, "vgd")),
    ([0.0, 0.0, 0.0], [0.0, 3.1, 0.0], [0.0, 1.0, 0.0], (3.1, "vgs")),
    ([0.0, 0.0, 0.0], [0.0, 1.0, 0.0], [0.0, 3.1, 0.0], (3.1, "vgd")),
])
def test_stress(gate, source, drain, expected):
    worst, kind = largesignal.stress(np.array(gate), np.array(source), np.array(drain))
    assert (worst, kind) == (pytest.approx(expected[0]), expected[1])


# swing

def transfer(r=10e3, bend=1, knee=100e-6, length=502.5e-6, v0=2.5):
    """out = v0 - r I up to the knee, then -dout/dI = r (1 - bend (I - knee) / length)."""
    current = np.arange(-400, 401) * STEP
    beyond = np.maximum(current - knee, 0)
    return current, v0 - r * current + bend * r * beyond**2 / (2 * length)


@pytest.mark.parametrize("r, bend", [(10e3, 1), (25e3, -1)])
def test_swing_to_knee(r, bend):
    # -dout/dI leaves 10% of r at knee + 0.1 length, 150.25 uA, between two sweep points
    knee, length = 100e-6, 502.5e-6
    current, out = transfer(r, bend, knee, length)
    value, zt0, lowest, bounded = largesignal.swing(current, out)
    assert value == pytest.approx(r * (knee + 0.1 * length - bend * 0.005 * length), abs=r * STEP)
    assert zt0 == pytest.approx(r, rel=1e-9)
    assert lowest == pytest.approx(2.5 - value)
    assert not bounded


def test_swing_linear_to_end():
    current = np.arange(-400, 401) * STEP
    value, zt0, lowest, bounded = largesignal.swing(current, 2.5 - 10e3 * current)
    assert (value, zt0, lowest, bounded) == (pytest.approx(2.0), pytest.approx(10e3), pytest.approx(0.5), True)


@pytest.mark.parametrize("current, out", [
    ((np.arange(-400, 400) + 0.25) * STEP, None),
    (np.arange(0, 401) * STEP, None),
    (np.arange(-400, 1) * STEP, None),
    (np.arange(-400, 401) * STEP, "rising"),
    (np.arange(-400, 401) * STEP, "flat"),
], ids=["no zero", "starts at zero", "ends at zero", "rising", "flat"])
def test_swing_refuses(current, out):
    shape = {None: 2.5 - 10e3 * current, "rising": 2.5 + 10e3 * current, "flat": np.full_like(current, 2.5)}
    with pytest.raises(BenchError):
        largesignal.swing(current, shape[out])


# live

@pytest.mark.parametrize("factor, ok", [(1.199, True), (1.201, False), (0.801, True), (0.799, False)])
@pytest.mark.parametrize("which", ["Idd", "v(rb)"])
def test_live(which, factor, ok):
    idd, vrb = (IDD * factor, VRB) if which == "Idd" else (IDD, VRB * factor)
    misses = largesignal.live(idd, vrb, IDD, VRB)
    assert len(misses) == (0 if ok else 1)
    assert all(miss.startswith(which) for miss in misses)


# reading

@pytest.mark.parametrize("text", [None, "", "other = 1.0\n", "out_op_v = 1.0\nout_op_v = 1.0\n", "out_op_v = nan\n",
                                  "out_op_v = abc\n"],
                         ids=["missing", "empty", "absent", "twice", "nan", "text"])
def test_printed_refuses(tmp_path, text):
    if text is not None:
        (tmp_path / "run.log").write_text(text)
    with pytest.raises(BenchError):
        largesignal.printed(tmp_path / "run.log", ("out_op_v",))


def test_printed_reads(tmp_path):
    write_log(tmp_path, out_op_v=TARGET, idd_op_ma=IDD)
    assert largesignal.printed(tmp_path / "run.log", ("out_op_v", "idd_op_ma")) == \
        {"out_op_v": pytest.approx(TARGET), "idd_op_ma": pytest.approx(IDD)}


GOOD_ROWS = " 0.0 1.0 \n 1.0 1.1 \n 2.0 1.2 \n"


@pytest.mark.parametrize("text", [
    None, "", " time v(in) \n" + GOOD_ROWS, " time v(out) \n" + GOOD_ROWS + " 3.0 abc \n",
    " time v(out) \n" + GOOD_ROWS + " 3.0 1.3 1.4 \n", " time v(out) \n" + GOOD_ROWS + " 3.0 \n",
    " time v(out) \n" + GOOD_ROWS + " 3.0 nan \n", " time v(out) \n" + GOOD_ROWS + " 2.0 1.3 \n",
    " time v(out) \n 0.0 1.0 \n 1.0 1.1 \n",
], ids=["missing", "empty", "no column", "text", "long row", "short row", "nan", "scale stalls", "two rows"])
def test_table_refuses(tmp_path, text):
    if text is not None:
        (tmp_path / "wave.txt").write_text(text)
    with pytest.raises(BenchError):
        largesignal.table(tmp_path / "wave.txt", ("time", "v(out)"))


def test_table_reads(tmp_path):
    write_table(tmp_path / "wave.txt", {"time": [0.0, 1e-9, 2e-9], "v(in)": [1.0, 2.0, 3.0], "v(out)": [-1.0, 0.0, 1.0]})
    columns = largesignal.table(tmp_path / "wave.txt", ("time", "v(out)"))
    assert list(columns) == ["time", "v(out)"]
    assert list(columns["v(out)"]) == [-1.0, 0.0, 1.0]


@pytest.mark.parametrize("text", [None, "[tt\n", "[slow]\nidd_ma = 1.5\nvrb_v = 0.15\n", "[tt]\nidd_ma = 1.5\n",
                                  "[tt]\nidd_ma = 'abc'\nvrb_v = 0.15\n", "tt = 1.5\n"],
                         ids=["missing", "garbled", "no corner", "no vrb", "text", "not a table"])
def test_nominal_refuses(tmp_path, text):
    path = tmp_path / "nominal.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BenchError):
        largesignal.nominal("tt", path)


# startup

def ramp(rise, tau, end, points, idd_end=IDD, flat=False):
    """vdd rising linearly over `rise`, out 100 mV off and decaying with `tau` from vdd's 90% mark."""
    t = np.linspace(0, end, points)
    share = np.minimum(t / rise, 1)
    away = np.zeros_like(t) if flat else 0.1 * np.exp(-np.maximum(t - 0.9 * rise, 0) / tau)
    return {"time": t, "v(vdd)": 3.3 * share, "v(out)": TARGET + away, "i(vsup)": -1e-3 * idd_end * share,
            "v(xdut.vref_f)": 1.17 * share}


def startup_run(folder, idd=IDD, vrb=VRB, fast=None, slow=None):
    write_log(folder, out_op_v=TARGET, idd_op_ma=idd, vrb_op_v=vrb, out_95_v=TARGET - 0.097)
    write_table(folder / "ramp_1us.txt", fast or ramp(1e-6, 1e-6, 121e-6, 12101))
    write_table(folder / "ramp_1ms.txt", slow or ramp(1e-3, 10e-6, 1.12e-3, 11201))
    return largesignal.Run(folder, "tt")


def test_startup_settles(corner, tmp_path):
    figures = largesignal.startup(startup_run(tmp_path / "run"))
    assert figures["settle_us"] == pytest.approx(math.log(100), rel=0.01)
    assert figures["settle_slow_us"] == pytest.approx(10 * math.log(100), rel=0.01)
    assert (figures["settled_fast"], figures["settled_slow"]) == (1, 1)
    assert figures["step_95_mv"] == pytest.approx(97.0)
    assert figures["idd_end_ma"] == pytest.approx(IDD)


@pytest.mark.parametrize("share, settled", [(0.49, 0), (0.51, 1)])
def test_startup_dead_core(corner, tmp_path, share, settled):
    fast = ramp(1e-6, 1e-6, 121e-6, 12101, idd_end=share * IDD, flat=True)
    figures = largesignal.startup(startup_run(tmp_path / "run", fast=fast))
    assert figures["settled_fast"] == settled
    # out sits on the target throughout, so only the dead core keeps it from reading 0
    assert figures["settle_us"] == (pytest.approx(121 - 0.9) if not settled else 0.0)
    assert figures["idd_end_ma"] == pytest.approx(share * IDD)
    assert figures["settled_slow"] == 1


@pytest.mark.parametrize("file, end", [("ramp_1us.txt", 0.806e-6), ("ramp_1us.txt", 120.9e-6),
                                       ("ramp_1ms.txt", 1.1e-3)])
def test_startup_refuses_a_ramp_that_stopped_early(corner, tmp_path, file, end):
    """A transient that ngspice gave up on, as on a core whose R_B is cut (0.806 us at tt)."""
    cut = ramp(1e-6, 1e-6, end, 2001) if file == "ramp_1us.txt" else ramp(1e-3, 10e-6, end, 11001)
    run = startup_run(tmp_path / "run", **({"fast": cut} if file == "ramp_1us.txt" else {"slow": cut}))
    with pytest.raises(BenchError, match="stopped early"):
        largesignal.startup(run)


def test_startup_holds_the_end_of_a_ramp_to_the_nominal_not_the_op(corner, tmp_path):
    """An .op as dead as the ramp's end must not make the end look started."""
    fast = ramp(1e-6, 1e-6, 121e-6, 12101, idd_end=0.45 * IDD, flat=True)
    run = startup_run(tmp_path / "run", fast=fast)
    figures = largesignal.startup(run)
    assert figures["settled_fast"] == 0


def test_startup_refuses_an_op_from_the_transient_fallback(corner, tmp_path):
    run = startup_run(tmp_path / "run")
    log = run.folder / "run.log"
    log.write_text("Warning: source stepping failed\nNote: Transient op started\n" + log.read_text())
    with pytest.raises(BenchError, match="transient fallback"):
        largesignal.startup(run)


@pytest.mark.parametrize("idd, vrb, ok", [
    (IDD * 1.21, VRB, False), (IDD * 0.79, VRB, False), (IDD, VRB * 1.21, False), (IDD, VRB * 0.79, False),
    (IDD * 1.19, VRB * 0.81, True),
])
def test_startup_holds_op_to_nominal(corner, tmp_path, idd, vrb, ok):
    run = startup_run(tmp_path / "run", idd=idd, vrb=vrb)
    if ok:
        largesignal.startup(run)
    else:
        with pytest.raises(BenchError, match="live operating point"):
            largesignal.startup(run)


# overload

def overload_run(folder, tail=0.2, p2=0.5, left=0.0):
    """A 1 mA pulse from 0.5 to 1.5 us; out 1 V down until the falling edge, then back with 20 ns."""
    t = np.arange(6001) * 0.5e-9
    shape = np.interp(t, [0, 0.5e-6, 0.501e-6, 1.5e-6, 1.501e-6, 3e-6], [0, 0, 1, 1, 0, 0])
    falling = 1.5005e-6
    out = np.where(t < 0.5005e-6, TARGET, TARGET - left - np.exp(-np.maximum(t - falling, 0) / 20e-9))
    write_log(folder, out_rest_v=TARGET, idd_op_ma=IDD, vrb_op_v=VRB)
    write_table(folder / "overload.txt", {
        "time": t, "v(in)": TARGET + 1.5 * shape, "v(out)": out, "v(xdut.tail)": np.full_like(t, tail),
        "v(xdut.p2)": np.full_like(t, p2), "v(xdut.vref_f)": np.full_like(t, 1.17), "@iph[current]": 1e-3 * shape})
    return largesignal.Run(folder, "tt")


@pytest.mark.parametrize("tail, p2, is_vgd", [(0.2, 0.5, 0), (0.5, 0.2, 1)])
def test_overload(corner, tmp_path, tail, p2, is_vgd):
    figures = largesignal.overload(overload_run(tmp_path / "run", tail, p2))
    assert figures["recover_ns"] == pytest.approx(20 * math.log(1000), rel=0.01)
    assert figures["recovered"] == 1
    assert figures["stress_v"] == pytest.approx(TARGET + 1.5 - 0.2)
    assert figures["stress_is_vgd"] == is_vgd
    assert figures["in_max_v"] == pytest.approx(TARGET + 1.5)


def test_overload_never_recovers(corner, tmp_path):
    figures = largesignal.overload(overload_run(tmp_path / "run", left=2e-3))
    assert figures["recovered"] == 0
    assert figures["recover_ns"] == pytest.approx(3000 - 1500.5)


# pulse

def pulse_run(folder, offset=0.0):
    """A 10 uA step at 20.05 ns (its 50% point); out falls 100 mV with 1 ns and ends `offset` above the target."""
    t = np.arange(10001) * 10e-12
    drive = 10e-6 * np.interp(t, [0, 20e-9, 20.1e-9, 100e-9], [0, 0, 1, 1])
    final = TARGET - 0.1
    out = np.where(t < 20.05e-9, TARGET,
                   final + offset + (TARGET - final - offset) * np.exp(-np.maximum(t - 20.05e-9, 0) / 1e-9))
    write_log(folder, out_final_v=final, out_rest_v=TARGET, idd_op_ma=IDD, vrb_op_v=VRB)
    write_table(folder / "pulse.txt", {"time": t, "v(out)": out, "@iph[current]": drive})
    return largesignal.Run(folder, "tt")


def test_pulse(corner, tmp_path):
    figures = largesignal.pulse(pulse_run(tmp_path / "run"))
    assert figures["settle_ns"] == pytest.approx(math.log(100), rel=0.01)
    assert figures["settled"] == 1
    assert figures["step_mv"] == pytest.approx(-100.0)


@pytest.mark.parametrize("share, settled", [(0.0099, 1), (0.0101, 0)])
def test_pulse_window_edge(corner, tmp_path, share, settled):
    offset = share * 0.1
    figures = largesignal.pulse(pulse_run(tmp_path / "run", offset))
    assert figures["settled"] == settled
    expected = math.log((0.1 - offset) / (0.001 - offset)) if settled else 100 - 20.05
    assert figures["settle_ns"] == pytest.approx(expected, rel=0.01)


# dc

@pytest.mark.parametrize("bend", [1, -1])
def test_dc(corner, tmp_path, bend):
    current, out = transfer(bend=bend)
    folder = tmp_path / "run"
    write_log(folder, idd_op_ma=IDD, vrb_op_v=VRB)
    write_table(folder / "dc.txt", {"i-sweep": current, "v(out)": out, "v(in)": np.full_like(current, TARGET)})
    figures = largesignal.dc(largesignal.Run(folder, "tt"))
    assert figures["swing_v"] == pytest.approx(10e3 * (100e-6 + (0.1 - bend * 0.005) * 502.5e-6), abs=10e3 * STEP)
    assert figures["zt_dc_kohm"] == pytest.approx(10.0)
    assert figures["out_low_v"] == pytest.approx(2.5 - figures["swing_v"])
    assert figures["swing_at_sweep_end"] == 0


# main

def test_main_startup(corner, tmp_path, monkeypatch, capsys):
    startup_run(tmp_path / "run")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert largesignal.main(["startup"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert all(re.fullmatch(r"\w+ = \S+", line) for line in lines)
    figures = dict(line.split(" = ") for line in lines)
    assert float(figures["settle_us"]) == pytest.approx(math.log(100), rel=0.01)
    assert figures["settled_fast"] == "1"


def test_main_live(corner, tmp_path, capsys):
    write_log(tmp_path / "run", idd_op_ma=IDD, vrb_op_v=VRB)
    assert largesignal.main(["live", "--dir", str(tmp_path / "run"), "--corner", "tt"]) == 0
    assert capsys.readouterr().out == "live = 1\n"


@pytest.mark.parametrize("arguments, environment, message", [
    (["--dir", "{tmp}/none", "--corner", "tt"], {}, "can't read"),
    (["--dir", "{tmp}/run"], {}, "SIGNOFF_CORNER"),
    (["--dir", "{tmp}/run", "--corner", "ff_wcs"], {}, "ff_wcs"),
    ([], {"SIGNOFF_CORNER": "tt"}, "SIGNOFF_DIR"),
], ids=["no folder", "no corner", "corner not in nominal", "no SIGNOFF_DIR"])
def test_main_fails(corner, tmp_path, monkeypatch, capsys, arguments, environment, message):
    startup_run(tmp_path / "run")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    assert largesignal.main(["startup"] + [item.format(tmp=tmp_path) for item in arguments]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


# nominal

def point(core, idd=1.72723189e-3, rb=0.161476702):
    return Point(corner="tt", fraction=1.0, vdd=3.3, nodes={"rb": rb}, devices={}, idd=idd, core=core)


@pytest.mark.parametrize("core", [9.99e-6, 40.01e-6])
def test_entries_refuse_dead_core(core):
    with pytest.raises(nominal.NominalError):
        nominal.entries({"tt": point(18e-6), "slow": point(core)})


@pytest.mark.parametrize("core", [10.01e-6, 39.99e-6])
def test_entries_take_live_core(core):
    assert nominal.entries({"tt": point(core)})["tt"]["ib_ua"] == pytest.approx(core * 1e6)


def test_text_round_trip(tmp_path):
    found = nominal.entries({"tt": point(18.105e-6), "slow": point(18.587e-6, idd=1.764e-3, rb=0.18375)})
    text = nominal.text(found, 16)
    assert text.splitlines()[0] == nominal.HEADER
    assert text.startswith("# written by python -m jamlay.tia.nominal")

    loaded = tomllib.loads(text)
    assert loaded.pop("tail_ratio") == 16
    assert list(loaded) == ["tt", "slow"]
    for name, entry in found.items():
        assert loaded[name] == {key: pytest.approx(value, rel=1e-4) for key, value in entry.items()}

    path = tmp_path / "nominal.toml"
    path.write_text(text)
    assert largesignal.nominal("tt", path) == (pytest.approx(1.72723, rel=1e-4), pytest.approx(0.161477, rel=1e-4))
    assert largesignal.nominal("slow", path) == (pytest.approx(1.764), pytest.approx(0.18375))
