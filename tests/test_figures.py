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


# sigma error histograms

def sigma_errors(seed, size=40):
    generator = np.random.Generator(np.random.PCG64(seed))
    return {"early": generator.normal(-0.4, 0.8, size), "late": generator.normal(0.6, 1.1, size)}


def method_errors():
    return {"gauss_vt": sigma_errors(11), "corr_gauss": sigma_errors(12), "gld": sigma_errors(13)}


def step_outline(patch):
    """Bin edges and counts of one step histogram, read from its outline."""
    vertices = patch.get_xy()
    return vertices[0::2, 0], vertices[1:-1:2, 1]


def zero_lines(panel):
    return [line for line in panel.get_lines()
            if list(line.get_xdata()) == [0.0, 0.0] and list(line.get_ydata()) == [0.0, 1.0]]


def test_error_histograms_write_png_of_fixed_size(tmp_path):
    target = tmp_path / "report" / "sigma_error.png"
    written = figures.error_histograms(str(target), "dfrtp_1 CLK to Q, tt", method_errors())
    assert written == target
    image = assert_png(target, figures.HISTOGRAM_SIZE_IN)
    assert plt.get_fignums() == []
    print(f"sigma error histograms written, {image.shape[1]} x {image.shape[0]} pixels, figure closed")


def test_error_histograms_panels_labels_and_legend():
    figure = figures._histogram_figure("title", method_errors())
    try:
        panels = figure.axes
        assert [panel.get_title() for panel in panels] == ["early", "late"]
        assert [panel.get_xlabel() for panel in panels] == ["sigma error against kit_mc (ps)"] * 2
        assert [panel.get_ylabel() for panel in panels] == ["points"] * 2
        for panel in panels:
            assert legend_texts(panel) == ["gauss_vt", "corr_gauss", "gld"]
            assert len(zero_lines(panel)) == 1
            colours = [patch.get_edgecolor()[:3] for patch in panel.patches]
            assert colours == [matplotlib.colors.to_rgb(colour) for colour in figures.COLOURS[:3]]
    finally:
        plt.close(figure)
    print("early and late panels, methods listed in the order given, one line at zero each")


def test_error_histograms_keep_method_order_both_ways():
    errors = method_errors()
    for order in (["gauss_vt", "gld"], ["gld", "gauss_vt"]):
        figure = figures._histogram_figure("title", {method: errors[method] for method in order})
        try:
            for panel, sigma_type in zip(figure.axes, figures.SIGMA_TYPES):
                assert legend_texts(panel) == order
                edges, counts = step_outline(panel.patches[0])
                assert list(counts) == list(np.histogram(errors[order[0]][sigma_type], bins=edges)[0])
        finally:
            plt.close(figure)
        print(f"{' then '.join(order)}: drawn and listed in that order")


def test_error_histograms_draw_the_given_errors():
    errors = {
        "gauss_vt": {"early": [-3.0, -1.0, -1.0, 0.5], "late": [2.0, 2.0, 2.5]},
        "gld": {"early": [-2.0, 0.25, 4.0], "late": [1.0, 1.5, 2.0, 9.0]},
    }
    figure = figures._histogram_figure("title", errors)
    try:
        for panel, sigma_type in zip(figure.axes, figures.SIGMA_TYPES):
            outlines = [step_outline(patch) for patch in panel.patches]

            # both methods share the bin edges, which cover the pooled errors
            pooled = errors["gauss_vt"][sigma_type] + errors["gld"][sigma_type]
            assert np.array_equal(outlines[0][0], outlines[1][0])
            assert outlines[0][0][0] == min(pooled) and outlines[0][0][-1] == max(pooled)

            # every error is counted once, in its own bin
            for (edges, counts), method in zip(outlines, errors):
                assert counts.sum() == len(errors[method][sigma_type])
                assert list(counts) == list(np.histogram(errors[method][sigma_type], bins=edges)[0])
            print(f"{sigma_type}: counts {[list(counts) for _, counts in outlines]} on shared edges")
    finally:
        plt.close(figure)


def test_error_histograms_accept_ten_methods_and_refuse_eleven(tmp_path):
    for count, passes in ((10, True), (11, False)):
        errors = {f"method_{k}": sigma_errors(k, size=5) for k in range(count)}
        if passes:
            plt.close(figures._histogram_figure("title", errors))
        else:
            with pytest.raises(StudyError, match="11 sources"):
                figures.error_histograms(tmp_path / "sigma_error.png", "title", errors)
        print(f"{count} methods: {'drawn' if passes else 'refused'}")


def refused_errors():
    errors = method_errors()
    gld = errors["gld"]
    return [
        ("empty", {}, "sigma errors is empty"),
        ("not a mapping", [gld], "sigma errors is not a mapping"),
        ("lacks early", dict(errors, gld=without(gld, "early")), "method gld lacks early errors"),
        ("lacks late", dict(errors, gld=without(gld, "late")), "method gld lacks late errors"),
        ("unknown side", dict(errors, gld=dict(gld, typical=gld["late"])), "gld has unknown sigma_type typical"),
        ("empty array", dict(errors, gld=dict(gld, late=[])), "gld late errors is empty"),
        ("NaN", dict(errors, gld=dict(gld, early=[0.1, math.nan])), "gld early errors holds a NaN"),
        ("infinite", dict(errors, gld=dict(gld, late=[math.inf, 0.2])), "gld late errors holds a NaN or infinite"),
        ("text", dict(errors, gld=dict(gld, late=["a", "b"])), "gld late errors is not an array of numbers"),
        ("side not a mapping", dict(errors, gld=[1.0, 2.0]), "sigma errors of gld is not a mapping"),
        ("blank method", {" ": gld}, "method ' ' is not a non-empty string"),
    ]


@pytest.mark.parametrize("case, errors, message", refused_errors(), ids=[case[0] for case in refused_errors()])
def test_error_histograms_refuse_bad_errors(tmp_path, case, errors, message):
    target = tmp_path / "sigma_error.png"
    with pytest.raises(StudyError, match=message):
        figures.error_histograms(target, "title", errors)
    assert not target.exists()
    assert plt.get_fignums() == []
    print(f"{case}: refused")


def test_error_histograms_refuse_bad_title_and_path(tmp_path):
    with pytest.raises(StudyError, match="title '' is not"):
        figures.error_histograms(tmp_path / "sigma_error.png", "", method_errors())
    with pytest.raises(StudyError, match="does not end in .png"):
        figures.error_histograms(tmp_path / "sigma_error.pdf", "title", method_errors())
    assert plt.get_fignums() == []
    print("blank title and .pdf path refused, no figure left open")


# Q-Q plots

def delays(seed, size, median=0.32, sigma=0.012):
    generator = np.random.Generator(np.random.PCG64(seed))
    return median + generator.normal(0.0, sigma, size)


def qq_panels():
    return [
        (f"{arc} {corner} point", delays(20 + k, 60), {"gauss_vt": delays(30 + k, 50), "gld": delays(40 + k, 80)})
        for k, (arc, corner) in enumerate(
            [("cell_rise", "fastest"), ("cell_rise", "slowest"), ("cell_fall", "fastest"), ("cell_fall", "slowest")])
    ]


def method_lines(panel):
    return [line for line in panel.get_lines() if not line.get_label().startswith("_")]


def identity_line(panel):
    (line,) = [line for line in panel.get_lines() if line.get_label() == "_identity"]
    return line


def test_qq_plots_write_png_of_fixed_size(tmp_path):
    target = tmp_path / "report" / "qq.png"
    assert figures.qq_plots(target, "dfrtp_1 CLK to Q, tt", qq_panels()) == target
    image = assert_png(target, figures.QQ_SIZE_IN)
    assert plt.get_fignums() == []
    print(f"four Q-Q panels written, {image.shape[1]} x {image.shape[0]} pixels, figure closed")


def test_qq_plots_panels_labels_and_legend():
    for count in (1, 2, 3, 4):
        panels = qq_panels()[:count]
        figure = figures._qq_figure("title", panels)
        try:
            assert [panel.get_title() for panel in figure.axes] == [subtitle for subtitle, _, _ in panels]
            for panel in figure.axes:
                assert panel.get_xlabel() == "kit_mc delay (ps)"
                assert panel.get_ylabel() == "method delay (ps)"
                assert legend_texts(panel) == ["gauss_vt", "gld"]
                lines = method_lines(panel)
                assert [line.get_marker() for line in lines] == list(figures.MARKERS[:2])
                assert [line.get_linestyle() for line in lines] == ["None", "None"]
        finally:
            plt.close(figure)
        print(f"{count} panels: titled in the order given, methods listed in the order given")


def test_qq_plots_keep_method_order_both_ways():
    reference = delays(1, 40)
    samples = {"gauss_vt": delays(2, 40), "gld": 2.0 * reference}
    for order in (["gauss_vt", "gld"], ["gld", "gauss_vt"]):
        figure = figures._qq_figure("title", [("point", reference, {method: samples[method] for method in order})])
        try:
            panel = figure.axes[0]
            assert legend_texts(panel) == order
            first = method_lines(panel)[0]
            assert np.allclose(first.get_ydata(), np.sort(samples[order[0]]) * 1e3, rtol=1e-12)
        finally:
            plt.close(figure)
        print(f"{' then '.join(order)}: drawn and listed in that order")


def test_qq_plots_identity_and_slope_two():
    reference = delays(3, 25)
    figure = figures._qq_figure("title", [("point", reference, {"same": reference.copy(), "doubled": 2.0 * reference})])
    try:
        panel = figure.axes[0]
        same, doubled = method_lines(panel)

        # quantiles are drawn in ps, one per sample
        assert np.allclose(same.get_xdata(), np.sort(reference) * 1e3, rtol=1e-12)
        assert np.array_equal(same.get_ydata(), same.get_xdata())
        assert np.allclose(doubled.get_ydata(), 2.0 * np.asarray(doubled.get_xdata()), rtol=1e-12)
        slope = np.polyfit(doubled.get_xdata(), doubled.get_ydata(), 1)[0]

        # the identity line spans both axes' data
        line = identity_line(panel)
        assert list(line.get_xdata()) == list(line.get_ydata())
        assert line.get_xdata()[0] == pytest.approx(reference.min() * 1e3, rel=1e-12)
        assert line.get_xdata()[-1] == pytest.approx(2.0 * reference.max() * 1e3, rel=1e-12)
    finally:
        plt.close(figure)
    print(f"equal sample on the identity line, doubled sample on slope {slope:.6f}")


def test_qq_plots_compare_unequal_lengths_at_common_positions():
    short = np.array([0.003, 0.001, 0.002])
    long = np.array([0.050, 0.0, 0.010, 0.040, 0.020, 0.030])
    for reference, method, x, y in (
        (short, long, [1.0, 2.0, 3.0], [5.0, 25.0, 45.0]),
        (long, short, [5.0, 25.0, 45.0], [1.0, 2.0, 3.0]),
    ):
        figure = figures._qq_figure("title", [("point", reference, {"method": method})])
        try:
            (line,) = method_lines(figure.axes[0])
            assert np.allclose(line.get_xdata(), x, rtol=1e-12)
            assert np.allclose(line.get_ydata(), y, rtol=1e-12)
        finally:
            plt.close(figure)
        print(f"{reference.size} kit_mc against {method.size} method samples: x {x}, y {y} ps")


def refused_qq_panels():
    panels = qq_panels()
    subtitle, reference, samples = panels[0]
    return [
        ("empty", [], "Q-Q panels is empty"),
        ("not a list", "cell_rise", "Q-Q panels is not a list"),
        ("five panels", panels + panels[:1], "5 Q-Q panels, more than the 4"),
        ("not a triple", [(subtitle, reference)], "Q-Q panel 0 is not a .subtitle, reference, samples. triple"),
        ("blank subtitle", [("", reference, samples)], "Q-Q panel 0 subtitle '' is not"),
        ("duplicate subtitle", [panels[0], (subtitle, *panels[1][1:])],
         f"Q-Q panel subtitle {subtitle} is given twice"),
        ("NaN reference", [(subtitle, np.append(reference, math.nan), samples)],
         "kit_mc delays holds a NaN"),
        ("infinite method", [(subtitle, reference, dict(samples, gld=np.append(samples["gld"], math.inf)))],
         "gld delays holds a NaN or infinite"),
        ("two reference samples", [(subtitle, reference[:2], samples)], "kit_mc delays has 2 values, fewer than 3"),
        ("two method samples", [(subtitle, reference, dict(samples, gld=samples["gld"][:2]))],
         "gld delays has 2 values, fewer than 3"),
        ("empty reference", [(subtitle, [], samples)], "kit_mc delays is empty"),
        ("empty samples", [(subtitle, reference, {})], "samples is empty"),
        ("samples not a mapping", [(subtitle, reference, [reference])], "samples is not a mapping"),
        ("eleven methods", [(subtitle, reference, {f"method_{k}": reference for k in range(11)})], "11 sources"),
        ("blank method", [(subtitle, reference, {"": reference})], "method '' is not"),
    ]


@pytest.mark.parametrize("case, panels, message", refused_qq_panels(), ids=[case[0] for case in refused_qq_panels()])
def test_qq_plots_refuse_bad_panels(tmp_path, case, panels, message):
    target = tmp_path / "qq.png"
    with pytest.raises(StudyError, match=message):
        figures.qq_plots(target, "title", panels)
    assert not target.exists()
    assert plt.get_fignums() == []
    print(f"{case}: refused")


# bootstrap intervals

def interval_rows():
    return [("gauss_vt", 1.25, 0.5, 2.0), ("corr_gauss", -0.75, -1.5, 0.25), ("gld", 0.0, 0.0, 0.0)]


def bars(panel):
    """Values, lows and highs of the one error bar series, top row first."""
    data_line, _, (bar_lines,) = panel.containers[0].lines
    order = np.argsort(-np.asarray(data_line.get_ydata()))
    segments = np.array(bar_lines.get_segments())
    return (np.asarray(data_line.get_xdata())[order], segments[order, 0, 0], segments[order, 1, 0],
            np.asarray(data_line.get_ydata())[order])


def top_to_bottom(panel):
    ticks = sorted(zip(panel.get_yticks(), panel.get_yticklabels()), key=lambda tick: -tick[0])
    return [label.get_text() for _, label in ticks]


def test_interval_plot_writes_png_of_fixed_size(tmp_path):
    target = tmp_path / "report" / "intervals.png"
    assert figures.interval_plot(str(target), "median sigma error, tt", interval_rows(), zero_line=True) == target
    image = assert_png(target, figures.INTERVAL_SIZE_IN)
    assert plt.get_fignums() == []
    print(f"interval plot written, {image.shape[1]} x {image.shape[0]} pixels, figure closed")


def test_interval_plot_rows_labels_and_zero_line():
    figure = figures._interval_figure("title", interval_rows(), figures.INTERVAL_X_LABEL, False)
    try:
        panel = figure.axes[0]
        assert top_to_bottom(panel) == ["gauss_vt", "corr_gauss", "gld"]
        assert panel.get_xlabel() == "value and 95% interval (ps)"
        assert zero_lines(panel) == []
        values, lows, highs, positions = bars(panel)
        assert list(values) == [1.25, -0.75, 0.0]
        assert list(lows) == [0.5, -1.5, 0.0]
        assert list(highs) == [2.0, 0.25, 0.0]
        assert list(positions) == sorted(panel.get_yticks(), reverse=True)
    finally:
        plt.close(figure)
    print("three rows top to bottom as given, bars from low to high, no zero line by default")

    figure = figures._interval_figure("title", interval_rows(), "sigma (ps)", True)
    try:
        assert figure.axes[0].get_xlabel() == "sigma (ps)"
        assert len(zero_lines(figure.axes[0])) == 1
    finally:
        plt.close(figure)
    print("zero_line=True draws one line at 0, x label as given")


def test_interval_plot_keeps_row_order_both_ways():
    rows = {label: row for label, *row in interval_rows()[:2]}
    for order in (["gauss_vt", "corr_gauss"], ["corr_gauss", "gauss_vt"]):
        figure = figures._interval_figure("title", [(label, *rows[label]) for label in order],
                                          figures.INTERVAL_X_LABEL, False)
        try:
            panel = figure.axes[0]
            assert top_to_bottom(panel) == order
            values, lows, highs, _ = bars(panel)
            assert [list(row) for row in zip(values, lows, highs)] == [rows[label] for label in order]
        finally:
            plt.close(figure)
        print(f"{' then '.join(order)}: drawn top to bottom in that order")


def refused_interval_rows():
    rows = interval_rows()
    return [
        ("low above value", [("gld", 1.0, 1.5, 2.0)], r"gld value 1.0 is outside its interval \[1.5, 2.0\]"),
        ("value above high", [("gld", 2.5, 1.5, 2.0)], r"gld value 2.5 is outside its interval \[1.5, 2.0\]"),
        ("NaN value", [("gld", math.nan, 1.5, 2.0)], "gld value = nan is not a finite number"),
        ("infinite high", [("gld", 1.0, 0.5, math.inf)], "gld high = inf is not a finite number"),
        ("text low", [("gld", 1.0, "0.5", 2.0)], "gld low = '0.5' is not a finite number"),
        ("bool value", [("gld", True, 0.5, 2.0)], "gld value = True is not a finite number"),
        ("empty", [], "interval rows is empty"),
        ("not a list", {"gld": (1.0, 0.5, 2.0)}, "interval rows is not a list"),
        ("duplicate label", rows + [rows[0]], "interval label gauss_vt is given twice"),
        ("three fields", [("gld", 1.0, 2.0)], "interval row 0 is not a .label, value, low, high. quadruple"),
        ("blank label", [("", 1.0, 0.5, 2.0)], "interval row 0 label '' is not"),
    ]


@pytest.mark.parametrize("case, rows, message", refused_interval_rows(),
                         ids=[case[0] for case in refused_interval_rows()])
def test_interval_plot_refuses_bad_rows(tmp_path, case, rows, message):
    target = tmp_path / "intervals.png"
    with pytest.raises(StudyError, match=message):
        figures.interval_plot(target, "title", rows)
    assert not target.exists()
    assert plt.get_fignums() == []
    print(f"{case}: refused")


def test_interval_plot_refuses_bad_keywords(tmp_path):
    with pytest.raises(StudyError, match="zero_line = 1 is not True or False"):
        figures.interval_plot(tmp_path / "intervals.png", "title", interval_rows(), zero_line=1)
    with pytest.raises(StudyError, match="x label '' is not"):
        figures.interval_plot(tmp_path / "intervals.png", "title", interval_rows(), x_label="")
    assert plt.get_fignums() == []
    print("zero_line of 1 and blank x label refused")
