"""The batch runner: clean runs give every value, and any fault in a deck fails the call."""

import pytest

from jamlay import ngspice

CORNERS = ngspice.corners()

DIVIDER = """
vtop top 0 {vdd}
rtop top mid {rtop}
rbottom mid 0 {rbottom}
"""


def divider(points, **scalars):
    return ngspice.Batch("divider", DIVIDER, "op", {"rtop": 1e3, "rbottom": 1e3}, points,
                         scalars=scalars or {"vmid": "v(mid)"})


# Clean runs

def test_points_match_the_hand_figures_at_each_corner(tmp_path):
    points = [{"rtop": 3e3}, {}, {"rbottom": 4e3}]
    results = ngspice.run_corners(divider(points), CORNERS.values(), tmp_path, jobs=2, chunks=2)
    for corner in CORNERS.values():
        assert [result.index for result in results[corner.name]] == [0, 1, 2]
        figures = [result.scalars["vmid"] for result in results[corner.name]]
        # the second point takes the defaults again after the first has changed rtop
        assert figures == pytest.approx([corner.vdd / 4, corner.vdd / 2, corner.vdd * 0.8], rel=1e-9)
    assert (tmp_path / "tt_0" / "run.sp").is_file() and (tmp_path / "tt_1" / "run.sp").is_file()


def test_one_deck_loads_the_three_corner_sections_once(tmp_path):
    ngspice.run_batch(divider([{}, {}]), CORNERS["slow"], tmp_path)
    deck = (tmp_path / "run.sp").read_text()
    for line in ("cornerMOShv.lib mos_ss", "cornerRES.lib res_wcs", "cornerCAP.lib cap_wcs", ".temp 85"):
        assert deck.count(line) == 1
    assert deck.count("reset") == 2 and "set num_threads=1" in deck


def test_vectors_come_back_as_columns(tmp_path):
    batch = ngspice.Batch("sweep", DIVIDER, "dc vtop 0 2 0.5", {"rtop": 1e3, "rbottom": 1e3}, [{"rtop": 1e3}],
                          vectors={"vmid": "v(mid)"})
    result, = ngspice.run_batch(batch, CORNERS["tt"], tmp_path)
    assert result.vectors["scale"] == pytest.approx([0, 0.5, 1, 1.5, 2])
    assert result.vectors["vmid"] == pytest.approx([0, 0.25, 0.5, 0.75, 1])


def test_kit_devices_run_in_a_batch(tmp_path):
    circuit = "vd d 0 1.5\nvg g 0 {vgs}\nxm d g 0 0 sg13_hv_nmos w=10u l={length} ng=1\n"
    batch = ngspice.Batch("nmos", circuit, "op", {"vgs": 1.0, "length": 1e-6}, [{"vgs": 1.2}, {}],
                          scalars={"id": "-i(vd)"})
    raised, default = ngspice.run_batch(batch, CORNERS["tt"], tmp_path)
    alone, = ngspice.run_batch(ngspice.Batch("nmos", circuit, "op", {"vgs": 1.0, "length": 1e-6}, [{}],
                                             scalars={"id": "-i(vd)"}), CORNERS["tt"], tmp_path / "alone")
    assert default.scalars["id"] == pytest.approx(alone.scalars["id"], rel=1e-9)
    assert raised.scalars["id"] > 2 * default.scalars["id"] > 0


# Faults

def test_a_syntax_error_fails_with_the_deck_path(tmp_path):
    batch = ngspice.Batch("broken", DIVIDER + "rloose mid\n", "op", {"rtop": 1e3, "rbottom": 1e3}, [{}],
                          scalars={"vmid": "v(mid)"})
    with pytest.raises(ngspice.NgspiceError, match=str(tmp_path / "run.sp")):
        ngspice.run_batch(batch, CORNERS["tt"], tmp_path)


def test_a_failed_measure_fails(tmp_path):
    batch = ngspice.Batch("measure", DIVIDER, "dc vtop 0 2 0.5\nmeas dc crossing when v(mid)=5",
                          {"rtop": 1e3, "rbottom": 1e3}, [{}], scalars={"crossing": "crossing"})
    with pytest.raises(ngspice.NgspiceError, match="run.sp"):
        ngspice.run_batch(batch, CORNERS["tt"], tmp_path)


def test_a_missing_model_file_fails_before_ngspice_starts(tmp_path):
    models = tmp_path / "models"
    models.mkdir()
    for name in ("cornerMOShv.lib", "cornerCAP.lib"):
        (models / name).write_text((ngspice.kit_models() / name).read_text())
    with pytest.raises(ngspice.NgspiceError, match="cornerRES.lib does not exist"):
        ngspice.run_batch(divider([{}]), CORNERS["tt"], tmp_path / "run", models=models)
    assert not (tmp_path / "run" / "run.sp").exists()


def test_a_missing_include_fails_inside_ngspice(tmp_path):
    batch = ngspice.Batch("include", DIVIDER + f".include {tmp_path}/nothing.lib\n", "op",
                          {"rtop": 1e3, "rbottom": 1e3}, [{}], scalars={"vmid": "v(mid)"})
    with pytest.raises(ngspice.NgspiceError, match="run.sp"):
        ngspice.run_batch(batch, CORNERS["tt"], tmp_path)


def test_an_unknown_vector_fails(tmp_path):
    with pytest.raises(ngspice.NgspiceError):
        ngspice.run_batch(divider([{}], vmid="v(nowhere)"), CORNERS["tt"], tmp_path)


def test_a_point_without_its_figure_fails():
    log = "jamlay point 0\nvmid = 1.0\njamlay point 1\n"
    with pytest.raises(ngspice.NgspiceError, match="printed 0 times"):
        ngspice._read(divider([{}, {}]), CORNERS["tt"], ngspice.Path("x"), log, 0, 2)


def test_a_missing_point_fails():
    log = "jamlay point 0\nvmid = 1.0\n"
    with pytest.raises(ngspice.NgspiceError, match=r"finished points \[0\]"):
        ngspice._read(divider([{}, {}]), CORNERS["tt"], ngspice.Path("x"), log, 0, 2)


def test_a_garbled_table_fails(tmp_path):
    path = tmp_path / "point_0.dat"
    path.write_text(" v-sweep vmid\n 0 0\n 0.5 garbled\n")
    with pytest.raises(ngspice.NgspiceError, match="line 3"):
        ngspice._table(path, ["vmid"])
    path.write_text(" v-sweep vmid\n 0 0\n 0.5\n")
    with pytest.raises(ngspice.NgspiceError, match="1 values"):
        ngspice._table(path, ["vmid"])
    path.write_text(" v-sweep other\n 0 0\n")
    with pytest.raises(ngspice.NgspiceError, match="columns"):
        ngspice._table(path, ["vmid"])
    with pytest.raises(ngspice.NgspiceError, match="missing"):
        ngspice._table(tmp_path / "none.dat", ["vmid"])


def test_a_point_with_an_unknown_parameter_is_refused(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="no default"):
        ngspice.run_batch(divider([{"rmiddle": 1.0}]), CORNERS["tt"], tmp_path)


def test_an_empty_batch_is_refused(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="no point"):
        ngspice.run_batch(divider([]), CORNERS["tt"], tmp_path)


def test_corners_come_from_the_limits_file(tmp_path):
    assert CORNERS["fast"] == ngspice.Corner("fast", "ff", 3.6, -40, "bcs", "bcs")
    assert CORNERS["tt"].res == "typ"
    with pytest.raises(ngspice.NgspiceError, match="can't read"):
        ngspice.corners(tmp_path / "none.toml")
    (tmp_path / "short.toml").write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\n')
    with pytest.raises(ngspice.NgspiceError, match="incomplete"):
        ngspice.corners(tmp_path / "short.toml")
    (tmp_path / "empty.toml").write_text('kind = "analog"\n')
    with pytest.raises(ngspice.NgspiceError, match="no corner"):
        ngspice.corners(tmp_path / "empty.toml")
