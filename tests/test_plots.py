import pytest

from baffle import plots

LANE_LOG = """errors = 0
fe_eye_mv = 129.93
sample_even_ps = -16.0
margin_even_ps = 183.3
sample_odd_ps = -23.2
margin_odd_ps = 176.0
slicer_margin_ps = 176.0
"""


def test_lane_figures_known_answer():
    figures = plots.lane_figures(LANE_LOG)
    assert figures == {"sample_even_ps": -16.0, "margin_even_ps": 183.3,
                       "sample_odd_ps": -23.2, "margin_odd_ps": 176.0}


def test_lane_figures_keep_each_slicer_apart():
    swapped = LANE_LOG.replace("-16.0", "x").replace("-23.2", "-16.0").replace("x", "-23.2")
    figures = plots.lane_figures(swapped)
    assert figures["sample_even_ps"] == -23.2 and figures["sample_odd_ps"] == -16.0


@pytest.mark.parametrize("text", [
    "",
    LANE_LOG.replace("sample_odd_ps = -23.2\n", ""),
    LANE_LOG.replace("margin_even_ps = 183.3", "margin_even_ps = 183.3 ps"),
    LANE_LOG.replace("sample_even_ps = -16.0", "sample_even_ps = nan"),
])
def test_lane_figures_missing_or_garbled_fail(text):
    with pytest.raises(plots.PlotError):
        plots.lane_figures(text)


def test_margin_plot_without_a_lane_run_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.margin_plot(run=tmp_path, output=tmp_path / "margin.png", lane=tmp_path / "missing.log")
