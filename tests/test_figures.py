"""Device study figure tests"""

import math

import matplotlib.image
import matplotlib.pyplot as plt
import numpy as np
import pytest

from anvil_spread import figures
from anvil_spread.errors import StudyError

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
SAMPLES = 200


def device_samples(seed, size=SAMPLES):
    generator = np.random.Generator(np.random.PCG64(seed))
    vt_lin = generator.normal(0.45, 0.012, size)
    vt_sat = vt_lin - 0.05 + generator.normal(0.0, 0.002, size)
    return {
        "vt_lin": vt_lin,
        "vt_sat": vt_sat,
        "ion": 5.2e-4 - 2.0e-3 * (vt_lin - 0.45) + generator.normal(0.0, 2e-6, size),
        "log_ioff": -11.0 - 12.0 * (vt_sat - 0.40) + generator.normal(0.0, 0.02, size),
        "dibl": 80.0 - 300.0 * (vt_lin - 0.45) + generator.normal(0.0, 3.0, size),
    }


def sample_sets():
    return {"kit_mc": device_samples(1), "gauss_vt": device_samples(2), "corr_gauss": device_samples(3)}


def sample_correlations():
    return {
        "kit_mc": {"vt_lin-ion": -0.934, "vt_sat-log_ioff": -0.987, "vt_lin-dibl": -0.612},
        "gauss_vt": {"vt_lin-ion": -0.004, "vt_sat-log_ioff": 0.456, "vt_lin-dibl": 1.0},
        "corr_gauss": {"vt_lin-ion": -0.9, "vt_sat-log_ioff": -1.0, "vt_lin-dibl": 0.125},
    }


def stolk_devices():
    return {
        "nfet_01v8": {"c2_mV_um": 3.5, "geometries": [
            {"x_per_um": 0.4, "sigma_mV": 1.5},
            {"x_per_um": 0.8, "sigma_mV": 2.7},
            {"x_per_um": 1.6, "sigma_mV": 5.8},
        ]},
        "pfet_01v8_hvt": {"c2_mV_um": 4.25, "geometries": [
            {"x_per_um": 0.5, "sigma_mV": 2.2},
            {"x_per_um": 1.2, "sigma_mV": 5.0},
        ]},
    }


def assert_png(path, size_in):
    data = path.read_bytes()
    assert data.startswith(PNG_SIGNATURE)
    image = matplotlib.image.imread(path)
    width, height = (round(side * figures.DPI) for side in size_in)
    assert image.shape[:2] == (height, width)
    return image


def legend_texts(panel):
    return [text.get_text() for text in panel.get_legend().get_texts()]


# scatter

def test_scatter_writes_png_of_fixed_size(tmp_path):
    target = tmp_path / "devices" / "nfet_01v8" / "scatter.png"
    written = figures.scatter(str(target), "nfet_01v8 W=1 L=0.15", sample_sets(), sample_correlations())
    assert written == target
    image = assert_png(target, figures.SCATTER_SIZE_IN)
    print(f"scatter written from a str path, {image.shape[1]} x {image.shape[0]} pixels")
    assert plt.get_fignums() == []
    print("scatter figure closed")


def test_scatter_panels_labels_and_legend():
    figure = figures._scatter_figure("title", sample_sets(), sample_correlations())
    try:
        panels = figure.axes
        assert len(panels) == 3
        assert [panel.get_xlabel() for panel in panels] == ["VT_lin (V)", "VT_sat (V)", "VT_lin (V)"]
        assert [panel.get_ylabel() for panel in panels] == ["Ion (uA)", "log10 Ioff (A)", "DIBL (mV/V)"]
        assert legend_texts(panels[0]) == [
            "kit_mc rho_s = -0.93", "gauss_vt rho_s = -0.00", "corr_gauss rho_s = -0.90"]
        assert legend_texts(panels[1]) == [
            "kit_mc rho_s = -0.99", "gauss_vt rho_s = 0.46", "corr_gauss rho_s = -1.00"]
        assert legend_texts(panels[2]) == [
            "kit_mc rho_s = -0.61", "gauss_vt rho_s = 1.00", "corr_gauss rho_s = 0.12"]
    finally:
        plt.close(figure)
    print("each panel's legend holds its own pair's rho_s to two decimals")


def test_scatter_keeps_source_order_both_ways():
    sets = sample_sets()
    for order in (["kit_mc", "gauss_vt"], ["gauss_vt", "kit_mc"]):
        ordered = {source: sets[source] for source in order}
        correlations = {source: sample_correlations()[source] for source in order}
        figure = figures._scatter_figure("title", ordered, correlations)
        try:
            names = [text.split(" ")[0] for text in legend_texts(figure.axes[0])]
            assert names == order
            first = figure.axes[0].collections[0].get_offsets()[0]
            assert first[0] == sets[order[0]]["vt_lin"][0]
        finally:
            plt.close(figure)
        print(f"{' then '.join(order)}: drawn and listed in that order")


def test_scatter_sources_differ_in_colour_and_marker():
    figure = figures._scatter_figure("title", sample_sets(), sample_correlations())
    try:
        collections = figure.axes[0].collections
        colours = {tuple(np.round(collection.get_facecolor()[0][:3], 6)) for collection in collections}
        paths = {collection.get_paths()[0].vertices.tobytes() for collection in collections}
        assert len(colours) == 3 and len(paths) == 3
        for collection in collections:
            assert 0.0 < collection.get_alpha() < 1.0
            assert collection.get_sizes()[0] <= 10.0
    finally:
        plt.close(figure)
    print("three sources, three colours and three markers, small and translucent")


def test_scatter_shows_ion_in_microampere():
    sets = sample_sets()
    sets["kit_mc"]["ion"] = sets["kit_mc"]["ion"].copy()
    sets["kit_mc"]["ion"][0] = 4.5e-4
    figure = figures._scatter_figure("title", sets, sample_correlations())
    try:
        x, y = figure.axes[0].collections[0].get_offsets()[0]

        # 4.5e-4 A is 450 uA
        assert y == pytest.approx(450.0, rel=1e-12)
        assert x == sets["kit_mc"]["vt_lin"][0]

        # log_ioff and dibl are drawn as given
        x, y = figure.axes[1].collections[0].get_offsets()[0]
        assert (x, y) == (sets["kit_mc"]["vt_sat"][0], sets["kit_mc"]["log_ioff"][0])
        x, y = figure.axes[2].collections[0].get_offsets()[0]
        assert (x, y) == (sets["kit_mc"]["vt_lin"][0], sets["kit_mc"]["dibl"][0])
    finally:
        plt.close(figure)
    print("Ion of 4.5e-4 A drawn at 450 uA")


def test_scatter_accepts_ten_sources_and_refuses_eleven(tmp_path):
    base = device_samples(4, size=5)
    pairs = {"vt_lin-ion": 0.1, "vt_sat-log_ioff": 0.2, "vt_lin-dibl": 0.3}
    for count, passes in ((10, True), (11, False)):
        sets = {f"method_{k}": base for k in range(count)}
        correlations = {f"method_{k}": pairs for k in range(count)}
        if passes:
            plt.close(figures._scatter_figure("title", sets, correlations))
        else:
            with pytest.raises(StudyError, match="11 sources"):
                figures.scatter(tmp_path / "scatter.png", "title", sets, correlations)
        print(f"{count} sources: {'drawn' if passes else 'refused'}")


def test_scatter_rho_limits(tmp_path):
    for rho, passes in ((1.0, True), (-1.0, True), (1.0001, False), (-1.0001, False)):
        correlations = sample_correlations()
        correlations["kit_mc"]["vt_lin-ion"] = rho
        if passes:
            plt.close(figures._scatter_figure("title", sample_sets(), correlations))
        else:
            with pytest.raises(StudyError, match=r"kit_mc vt_lin-ion rho_s .* outside \[-1, 1\]"):
                figures.scatter(tmp_path / "scatter.png", "title", sample_sets(), correlations)
        print(f"rho_s = {rho}: {'drawn' if passes else 'refused'}")


# scatter refusals

def without(mapping, key):
    return {name: value for name, value in mapping.items() if name != key}


def refused_sets():
    sets = sample_sets()
    unequal = dict(sets["gauss_vt"], dibl=sets["gauss_vt"]["dibl"][:-1])
    longer = dict(sets["gauss_vt"], ion=np.append(sets["gauss_vt"]["ion"], 5e-4))
    with_nan = dict(sets["gauss_vt"], log_ioff=np.where(np.arange(SAMPLES) == 7, math.nan, 1.0))
    with_inf = dict(sets["gauss_vt"], vt_sat=np.where(np.arange(SAMPLES) == 3, math.inf, 0.4))
    return [
        ("empty", {}, "scatter sets is empty"),
        ("not a mapping", [1, 2], "scatter sets is not a mapping"),
        ("lacks ion", dict(sets, gauss_vt=without(sets["gauss_vt"], "ion")), "gauss_vt lacks figure ion"),
        ("unknown figure", dict(sets, gauss_vt=dict(sets["gauss_vt"], ioff=sets["gauss_vt"]["ion"])),
         "gauss_vt has unknown figure ioff"),
        ("short dibl", dict(sets, gauss_vt=unequal), "gauss_vt has figures of unequal length"),
        ("long ion", dict(sets, gauss_vt=longer), "gauss_vt has figures of unequal length"),
        ("NaN", dict(sets, gauss_vt=with_nan), "gauss_vt log_ioff holds a NaN"),
        ("infinite", dict(sets, gauss_vt=with_inf), "gauss_vt vt_sat holds a NaN or infinite"),
        ("empty array", dict(sets, gauss_vt=dict(sets["gauss_vt"], dibl=[])), "gauss_vt dibl is empty"),
        ("2-D array", dict(sets, gauss_vt=dict(sets["gauss_vt"], dibl=np.ones((2, 100)))),
         "gauss_vt dibl must be 1-D"),
        ("text", dict(sets, gauss_vt=dict(sets["gauss_vt"], dibl=["a"] * SAMPLES)),
         "gauss_vt dibl is not an array of numbers"),
        ("blank source", {"": sets["kit_mc"]}, "source '' is not a non-empty string"),
    ]


@pytest.mark.parametrize("case, sets, message", refused_sets(), ids=[case[0] for case in refused_sets()])
def test_scatter_refuses_bad_sets(tmp_path, case, sets, message):
    target = tmp_path / "scatter.png"
    with pytest.raises(StudyError, match=message):
        figures.scatter(target, "title", sets, sample_correlations())
    assert not target.exists()
    print(f"{case}: refused")


def refused_correlations():
    correlations = sample_correlations()
    return [
        ("missing source", without(correlations, "corr_gauss"), "correlation of source corr_gauss is missing"),
        ("missing pair", dict(correlations, kit_mc=without(correlations["kit_mc"], "vt_lin-dibl")),
         "correlation vt_lin-dibl of source kit_mc is missing"),
        ("NaN rho", dict(correlations, kit_mc=dict(correlations["kit_mc"], **{"vt_lin-ion": math.nan})),
         "kit_mc vt_lin-ion rho_s = nan is not a finite number"),
        ("text rho", dict(correlations, kit_mc=dict(correlations["kit_mc"], **{"vt_lin-ion": "-0.9"})),
         "kit_mc vt_lin-ion rho_s = '-0.9' is not a finite number"),
        ("bool rho", dict(correlations, kit_mc=dict(correlations["kit_mc"], **{"vt_lin-ion": True})),
         "kit_mc vt_lin-ion rho_s = True is not a finite number"),
        ("extra source", dict(correlations, gld=correlations["kit_mc"]), "correlations given for source gld"),
        ("empty", {}, "correlations is empty"),
    ]


@pytest.mark.parametrize("case, correlations, message", refused_correlations(),
                         ids=[case[0] for case in refused_correlations()])
def test_scatter_refuses_bad_correlations(tmp_path, case, correlations, message):
    target = tmp_path / "scatter.png"
    with pytest.raises(StudyError, match=message):
        figures.scatter(target, "title", sample_sets(), correlations)
    assert not target.exists()
    print(f"{case}: refused")


def test_scatter_refuses_bad_title_and_path(tmp_path):
    with pytest.raises(StudyError, match="title '' is not"):
        figures.scatter(tmp_path / "scatter.png", "", sample_sets(), sample_correlations())
    with pytest.raises(StudyError, match="does not end in .png"):
        figures.scatter(tmp_path / "scatter.svg", "title", sample_sets(), sample_correlations())
    with pytest.raises(StudyError, match="is not a path"):
        figures.scatter(None, "title", sample_sets(), sample_correlations())
    assert plt.get_fignums() == []
    print("blank title, .svg path and no path refused, no figure left open")


# Stolk plot

def test_stolk_plot_writes_png_of_fixed_size(tmp_path):
    target = tmp_path / "report" / "stolk.png"
    assert figures.stolk_plot(target, stolk_devices()) == target
    image = assert_png(target, figures.STOLK_SIZE_IN)
    assert plt.get_fignums() == []
    print(f"Stolk plot written, {image.shape[1]} x {image.shape[0]} pixels, figure closed")


def test_stolk_plot_points_and_lines():
    figure = figures._stolk_figure(stolk_devices())
    try:
        panel = figure.axes[0]
        assert panel.get_xlabel() == "1/(sqrt(2) sqrt(WL)) (1/um)"
        assert panel.get_ylabel() == "sigma(VT_lin) (mV)"
        points, line, _, other_line = panel.get_lines()

        # points are drawn where given
        assert list(points.get_xdata()) == [0.4, 0.8, 1.6]
        assert list(points.get_ydata()) == [1.5, 2.7, 5.8]

        # 3.5 mV um at 0.5 /um is 1.75 mV, and the line starts at the origin
        assert np.interp(0.5, line.get_xdata(), line.get_ydata()) == pytest.approx(1.75, rel=1e-12)
        assert (line.get_xdata()[0], line.get_ydata()[0]) == (0.0, 0.0)
        assert np.interp(1.0, other_line.get_xdata(), other_line.get_ydata()) == pytest.approx(4.25, rel=1e-12)

        # the lines reach past the widest x of every device
        assert line.get_xdata()[-1] == pytest.approx(1.6 * 1.05)
        assert panel.get_xlim()[0] == 0.0 and panel.get_ylim()[0] == 0.0
        assert legend_texts(panel) == [
            "nfet_01v8", "nfet_01v8 fit c2 = 3.5 mV um", "pfet_01v8_hvt", "pfet_01v8_hvt fit c2 = 4.25 mV um"]
        assert points.get_color() == line.get_color() != other_line.get_color()
    finally:
        plt.close(figure)
    print("points as given, fitted line 1.75 mV at 0.5 /um for c2 = 3.5 mV um")


def test_stolk_plot_limits(tmp_path):
    for key, value, passes in (
        ("c2_mV_um", 1e-9, True), ("c2_mV_um", 0.0, False), ("c2_mV_um", -3.5, False),
        ("x_per_um", 1e-9, True), ("x_per_um", 0.0, False),
        ("sigma_mV", 1e-9, True), ("sigma_mV", 0.0, False),
    ):
        devices = stolk_devices()
        if key == "c2_mV_um":
            devices["nfet_01v8"][key] = value
        else:
            devices["nfet_01v8"]["geometries"][1][key] = value
        if passes:
            plt.close(figures._stolk_figure(devices))
        else:
            with pytest.raises(StudyError, match=f"nfet_01v8 .*{key} = .* must be greater than 0"):
                figures.stolk_plot(tmp_path / "stolk.png", devices)
        print(f"{key} = {value}: {'drawn' if passes else 'refused'}")


def refused_devices():
    devices = stolk_devices()
    nfet = devices["nfet_01v8"]
    first = nfet["geometries"][0]
    return [
        ("empty", {}, "devices is empty"),
        ("no c2", dict(devices, nfet_01v8=without(nfet, "c2_mV_um")), "nfet_01v8 lacks c2_mV_um"),
        ("no geometries", dict(devices, nfet_01v8=without(nfet, "geometries")), "nfet_01v8 lacks geometries"),
        ("empty geometries", dict(devices, nfet_01v8=dict(nfet, geometries=[])), "geometries of nfet_01v8 is empty"),
        ("geometries text", dict(devices, nfet_01v8=dict(nfet, geometries="0.4")),
         "geometries of nfet_01v8 is not a list"),
        ("NaN c2", dict(devices, nfet_01v8=dict(nfet, c2_mV_um=math.nan)), "nfet_01v8 c2_mV_um = nan is not a finite"),
        ("no sigma", dict(devices, nfet_01v8=dict(nfet, geometries=[without(first, "sigma_mV")])),
         "nfet_01v8 geometry 0 lacks sigma_mV"),
        ("no x", dict(devices, nfet_01v8=dict(nfet, geometries=[without(first, "x_per_um")])),
         "nfet_01v8 geometry 0 lacks x_per_um"),
        ("NaN sigma", dict(devices, nfet_01v8=dict(nfet, geometries=[dict(first, sigma_mV=math.nan)])),
         "nfet_01v8 geometry 0 sigma_mV = nan is not a finite"),
        ("infinite x", dict(devices, nfet_01v8=dict(nfet, geometries=[dict(first, x_per_um=math.inf)])),
         "nfet_01v8 geometry 0 x_per_um = inf is not a finite"),
        ("text sigma", dict(devices, nfet_01v8=dict(nfet, geometries=[dict(first, sigma_mV="1.5")])),
         "nfet_01v8 geometry 0 sigma_mV = '1.5' is not a finite"),
    ]


@pytest.mark.parametrize("case, devices, message", refused_devices(), ids=[case[0] for case in refused_devices()])
def test_stolk_plot_refuses_bad_devices(tmp_path, case, devices, message):
    target = tmp_path / "stolk.png"
    with pytest.raises(StudyError, match=message):
        figures.stolk_plot(target, devices)
    assert not target.exists()
    print(f"{case}: refused")


# markdown table

def test_markdown_table_lines():
    lines = figures.markdown_table(["device", "c2 (mV um)"], [["nfet_01v8", "3.50"], ["pfet_01v8_hvt", "4.25"]])
    assert lines == [
        "| device | c2 (mV um) |",
        "|---|---|",
        "| nfet_01v8 | 3.50 |",
        "| pfet_01v8_hvt | 4.25 |",
    ]
    print("\n".join(lines))


def test_markdown_table_escapes_pipe():
    lines = figures.markdown_table(["pair"], [["|rho_s|"]])
    assert lines[2] == "| \\|rho_s\\| |"
    print("a pipe in a cell is escaped")


@pytest.mark.parametrize(
    "headers, rows, message",
    [
        (["a", "b"], [["1"]], "table row 0 has 1 cells, not 2"),
        (["a", "b"], [["1", "2"], ["1", "2", "3"]], "table row 1 has 3 cells, not 2"),
        (["a", "b"], [["1", 2.0]], "table row 0 cell 1 = 2.0 is not text"),
        (["a", "b"], [["1", "2\n3"]], "spans more than one line"),
        (["a", "b"], [], "table has no rows"),
        (["a", "b"], ["12"], "table row 0 is not a list"),
        ([], [[]], "table headers are empty"),
        ("ab", [["1", "2"]], "table headers 'ab' are not a list"),
        (["a", ""], [["1", "2"]], "table header '' is not"),
    ],
)
def test_markdown_table_refusals(headers, rows, message):
    with pytest.raises(StudyError, match=message):
        figures.markdown_table(headers, rows)
    print(f"refused: {message}")
