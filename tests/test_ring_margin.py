import importlib.util

import pytest

from tests.conftest import ROOT

MHZ = 1e6


@pytest.fixture
def ring(monkeypatch, tmp_path):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    spec = importlib.util.spec_from_file_location("ring_bench", ROOT / "benches" / "ring.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def band(changes=None):
    """A lock band of 450 to 545 MHz with mid-code at 500 MHz, by integral code."""
    found = {0: 450 * MHZ, 64: 460 * MHZ, 512: 500 * MHZ, 959: 540 * MHZ, 1023: 545 * MHZ}
    found.update(changes or {})
    return found


def drift(corner, rise, fall):
    """The corner's frequency and four ends, one rising and one falling by the given shares."""
    return [corner, corner * (1 + rise), corner * (1 - fall), corner, corner]

# KNOWN ANSWERS


def test_middle_of_the_band_is_bound_by_the_search(ring):
    parts = ring.window_margin(band(), drift(500 * MHZ, 0.01, 0.03), 2.0)
    assert parts["room_up"] == pytest.approx(8.0, abs=1e-6)
    assert parts["room_down"] == pytest.approx(8.0, abs=1e-6)
    assert parts["drift_up"] == pytest.approx(1.0, abs=1e-6)
    assert parts["drift_down"] == pytest.approx(3.0, abs=1e-6)
    assert parts["search_room_up"] == pytest.approx(6.0, abs=1e-6)
    assert parts["search_room_down"] == pytest.approx(6.0, abs=1e-6)
    # 8 - 2 of residual - 4 of drift from end to end
    assert parts["margin"] == pytest.approx(2.0, abs=1e-6)


def test_lock_near_the_top_is_bound_by_its_own_room(ring):
    # 540 / 530 - 1 = 1.8868% of room against a 3% fall
    parts = ring.window_margin(band(), drift(530 * MHZ, 0.01, 0.03), 2.0)
    assert parts["room_up"] == pytest.approx(1.8868, abs=1e-4)
    assert parts["margin"] == pytest.approx(-1.1132, abs=1e-4)


def test_mid_code_between_measured_codes(ring):
    # the bench measures no mid-code point: 460 + 80 * 448 / 895 MHz
    found = band()
    del found[512]
    assert ring.band_frequency(found, 512) == pytest.approx(500.0447 * MHZ, rel=1e-6)
    parts = ring.window_margin(found, drift(500 * MHZ, 0.01, 0.03), 2.0)
    assert parts["search_room_up"] == pytest.approx((540 / 500.0447 - 1) * 100 - 2, abs=1e-4)

# WORST SIDE IN BOTH ORDERS


@pytest.mark.parametrize("rise, fall, expected", [(0.01, 0.03, -1.1132), (0.03, 0.01, 0.8868)])
def test_top_side_takes_the_fall(ring, rise, fall, expected):
    parts = ring.window_margin(band(), drift(530 * MHZ, rise, fall), 2.0)
    assert parts["margin"] == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("rise, fall, expected", [(0.03, 0.01, -0.8723), (0.01, 0.03, 1.1277)])
def test_bottom_side_takes_the_rise(ring, rise, fall, expected):
    # 1 - 460 / 470 = 2.1277% of room
    parts = ring.window_margin(band(), drift(470 * MHZ, rise, fall), 2.0)
    assert parts["room_down"] == pytest.approx(2.1277, abs=1e-4)
    assert parts["margin"] == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("order", [(0, 1, 2, 3, 4), (0, 4, 3, 2, 1)])
def test_order_of_the_ends_does_not_matter(ring, order):
    ends = drift(500 * MHZ, 0.01, 0.03)
    parts = ring.window_margin(band(), [ends[i] for i in order], 2.0)
    assert parts["drift_up"] == pytest.approx(1.0, abs=1e-6)
    assert parts["drift_down"] == pytest.approx(3.0, abs=1e-6)


def test_narrower_side_sets_the_margin(ring):
    # search room up 540 / 500 - 1 - 2 = 6 against down 1 - 400 / 500 - 2 = 18, then the reverse
    parts = ring.window_margin(band({64: 400 * MHZ}), drift(500 * MHZ, 0.01, 0.03), 2.0)
    assert parts["margin"] == pytest.approx(2.0, abs=1e-6)
    parts = ring.window_margin(band({959: 600 * MHZ}), drift(500 * MHZ, 0.01, 0.03), 2.0)
    assert parts["margin"] == pytest.approx(2.0, abs=1e-6)
    parts = ring.window_margin(band({959: 600 * MHZ, 64: 490 * MHZ}), drift(500 * MHZ, 0.01, 0.03), 2.0)
    # the bottom edge is 2% away and the ring can rise 1% from the lock code, 4% from end to end
    assert parts["margin"] == pytest.approx(-4.0, abs=1e-6)

# MISSING OR GARBLED INPUTS


@pytest.mark.parametrize("code", [64, 959])
def test_missing_window_edge_fails(ring, code):
    found = band()
    del found[code]
    with pytest.raises(ring.MarginError):
        ring.window_margin(found, drift(500 * MHZ, 0.01, 0.03), 2.0)


@pytest.mark.parametrize("count", [0, 1, 4, 6])
def test_wrong_count_of_drift_points_fails(ring, count):
    with pytest.raises(ring.MarginError):
        ring.window_margin(band(), [500 * MHZ] * count, 2.0)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), -500 * MHZ, 0.0, None, "500e6"])
def test_garbled_drift_frequency_fails(ring, value):
    ends = drift(500 * MHZ, 0.01, 0.03)
    ends[2] = value
    with pytest.raises(ring.MarginError):
        ring.window_margin(band(), ends, 2.0)


@pytest.mark.parametrize("value", [float("nan"), -540 * MHZ, None])
def test_garbled_band_frequency_fails(ring, value):
    with pytest.raises(ring.MarginError):
        ring.window_margin(band({959: value}), drift(500 * MHZ, 0.01, 0.03), 2.0)


def test_swapped_window_edges_fail(ring):
    with pytest.raises(ring.MarginError):
        ring.window_margin(band({64: 540 * MHZ, 959: 460 * MHZ}), drift(500 * MHZ, 0.01, 0.03), 2.0)


@pytest.mark.parametrize("residual", [float("nan"), -1.0, None])
def test_garbled_residual_fails(ring, residual):
    with pytest.raises(ring.MarginError):
        ring.window_margin(band(), drift(500 * MHZ, 0.01, 0.03), residual)


def test_mid_code_outside_the_measured_codes_fails(ring):
    with pytest.raises(ring.MarginError):
        ring.band_frequency({600: 510 * MHZ, 959: 540 * MHZ}, 512)
