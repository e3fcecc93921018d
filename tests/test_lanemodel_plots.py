"""Model plots"""

import pytest

from lanemodel import plots


def test_open_span_stops_at_the_first_closed_offset_on_each_side():
    scan = [(-6, 0.01), (-4, -0.002), (-2, 0.05), (0, 0.1), (2, 0.04), (4, 0.001), (6, -0.01)]
    assert plots.open_span(scan) == (-2, 4)
    mirrored = [(-offset, value) for offset, value in reversed(scan)]
    assert plots.open_span(mirrored) == (-4, 2)


def test_open_span_refuses_a_closed_lane_code():
    with pytest.raises(ValueError):
        plots.open_span([(-2, 0.05), (0, -0.001), (2, 0.05)])
    with pytest.raises(ValueError):
        plots.open_span([(-2, 0.05), (2, 0.05)])


def test_margin_scan_writes_a_small_png(tmp_path):
    path = tmp_path / "scan.png"
    plots.margin_scan([(-2, 0.01), (0, 0.02), (2, 0.01)], path, "scan", noise_rms_v=1e-3)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert path.stat().st_size < 100_000
    with pytest.raises(ValueError):
        plots.margin_scan([], tmp_path / "empty.png", "empty")


def test_margin_scan_of_corners_writes_one_png_and_refuses_an_empty_scan(tmp_path):
    path = tmp_path / "corners.png"
    scans = {"tt": [(-2, 0.01), (0, 0.02), (2, 0.01)], "ss": [(-2, -0.01), (0, 0.015), (2, 0.0)]}
    plots.margin_scan_corners(scans, path, "corners")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert path.stat().st_size < 100_000
    with pytest.raises(ValueError):
        plots.margin_scan_corners({"tt": scans["tt"], "ff": []}, tmp_path / "bad.png", "bad")
    with pytest.raises(ValueError):
        plots.margin_scan_corners({}, tmp_path / "none.png", "none")
