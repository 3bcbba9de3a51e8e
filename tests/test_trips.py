import pytest

from odds import trips
from odds.trips import Offsets, Stages, TripError

VDD = 1.2


def record(calibrate, detect, calls=None):
    """A probe of a synthetic detector: each output changed where its function of VDDT says so."""
    def probe(vddt):
        if calls is not None:
            calls.append(vddt)
        return {"calibrate": not calibrate(vddt), "detect": detect(vddt)}
    return probe


def below(level):
    return lambda vddt: vddt < level


# coarse points
def test_coarse_points_cover_the_range_in_steps_of_at_most_20_mv():
    points = trips.coarse_points(VDD)
    assert points[0] == VDD and points[-1] == pytest.approx(0.96)
    assert len(points) == 13
    steps = [above - below for above, below in zip(points, points[1:])]
    assert max(steps) <= 0.020 + 1e-9
    slow = trips.coarse_points(1.08)
    assert slow[-1] == pytest.approx(0.864)
    assert max(above - below for above, below in zip(slow, slow[1:])) <= 0.020 + 1e-9
    assert len(slow) == 12


def test_coarse_points_just_past_the_step_take_one_more():
    assert len(trips.coarse_points(0.2 / 0.2 * 0.1, lowest=0.8)) == 2
    assert len(trips.coarse_points(0.1002, lowest=0.8)) == 3


def test_no_sweep_from_nonsense():
    for vdd, lowest, step in ((0, 0.8, 0.02), (1.2, 1.0, 0.02), (1.2, 0.8, 0)):
        with pytest.raises(TripError):
            trips.coarse_points(vdd, lowest, step)


# trip finder
def test_trips_are_found_to_a_millivolt():
    found, points = trips.find_trips(record(below(1.1037), below(1.0861)), VDD)
    assert found["calibrate"] == pytest.approx(1.1037, abs=0.001)
    assert found["detect"] == pytest.approx(1.0861, abs=0.001)
    assert found["calibrate"] < 1.1037 and found["detect"] < 1.0861
    assert points < 13 + 12


def test_a_change_that_reverts_inside_one_coarse_step_is_seen():
    # calibrate changes only between 1.1632 and 1.1558, around the coarse point 1.16
    window = lambda vddt: 1.1558 < vddt < 1.1632
    found, _ = trips.find_trips(record(window, below(1.05)), VDD)
    assert found["calibrate"] == pytest.approx(1.1632, abs=0.001)
    assert found["calibrate"] < 1.1632


def test_a_change_that_reverts_inside_the_range_is_seen():
    window = lambda vddt: 0.99 < vddt < 1.0707
    found, _ = trips.find_trips(record(below(1.11), window), VDD)
    assert found["detect"] == pytest.approx(1.0707, abs=0.001)


def test_an_output_that_never_changes_fails():
    with pytest.raises(TripError, match="detect never changes between VDDT = 1.2 and 0.96 V"):
        trips.find_trips(record(below(1.1), lambda vddt: False), VDD)


def test_a_change_at_the_first_point_below_vdd():
    found, _ = trips.find_trips(record(below(1.1999), below(1.1805)), VDD)
    assert found["calibrate"] == pytest.approx(1.1999, abs=0.001)
    assert found["detect"] == pytest.approx(1.1805, abs=0.001)


def test_an_output_changed_at_vdd_fails():
    with pytest.raises(TripError, match="calibrate already reads other than at equal supplies"):
        trips.find_trips(record(below(1.3), below(1.1)), VDD)


def test_a_garbled_simulator_output_fails():
    def garbled(vddt):
        raise trips.TripError("garbled log")
    with pytest.raises(TripError, match="garbled"):
        trips.find_trips(garbled, VDD)
    with pytest.raises(TripError, match="no level of detect"):
        trips.find_trips(lambda vddt: {"calibrate": True}, VDD)


def test_brackets_in_both_orders():
    probe = record(below(1.1037), below(1.0861))
    for bracket in ((1.12, 1.10), (1.10, 1.12)):
        assert trips.bisect(trips.Record(probe), "calibrate", bracket) == pytest.approx(1.1037, abs=0.001)
    for bracket in ((1.10, 1.08), (1.08, 1.10)):
        assert trips.bisect(trips.Record(probe), "detect", bracket) == pytest.approx(1.0861, abs=0.001)
    with pytest.raises(TripError, match="hold no change"):
        trips.bisect(trips.Record(probe), "detect", (1.2, 1.14))


def test_points_are_probed_once():
    calls = []
    trips.find_trips(record(below(1.1037), below(1.1033), calls), VDD)
    assert len(calls) == len(set(calls))


# hand estimate
def linear_tables(test_slope, calibrate=10e-12, detect=0.0, offset_slope=0.0):
    """Tables whose test stages slow by test_slope s/V below VDD and whose offsets move by offset_slope s/V."""
    voltages = trips.coarse_points(VDD)
    stage_rows = [Stages(vddt, 70e-12, 50e-12, 70e-12, 50e-12 + test_slope * (VDD - vddt)) for vddt in voltages]
    offset_rows = [Offsets(vddt, calibrate - offset_slope * (VDD - vddt), detect - offset_slope * (VDD - vddt))
                   for vddt in voltages]
    return stage_rows, offset_rows


def test_prediction_by_hand():
    # N = 8: the lag is 4 d_T - 6 d = 2 ps/mV times (VDD - V) - 100 ps, which meets calibrate's
    # 10 ps at 55 mV below VDD and detect's 0 ps at 50 mV
    stage_rows, offset_rows = linear_tables(0.5e-9)
    found = trips.predict(stage_rows, offset_rows, 8)
    assert found["calibrate"] == pytest.approx(VDD - 0.055, abs=1e-6)
    assert found["detect"] == pytest.approx(VDD - 0.050, abs=1e-6)
    assert trips.order(found) == ("detect", "calibrate")
    longer = trips.predict(stage_rows, offset_rows, 16)
    assert longer["detect"] > found["detect"]


def test_prediction_with_offsets_that_move():
    stage_rows, offset_rows = linear_tables(0.5e-9, offset_slope=0.5e-9)
    found = trips.predict(stage_rows, offset_rows, 8)
    # 2 ps/mV of lag against 0.5 ps/mV of offset close detect's 100 ps at 2.5 ps/mV
    assert found["detect"] == pytest.approx(VDD - 0.040, abs=1e-6)
    assert found["calibrate"] == pytest.approx(VDD - 0.044, abs=1e-6)


def test_prediction_that_never_changes_or_has_changed_fails():
    stage_rows, offset_rows = linear_tables(0.01e-9)
    with pytest.raises(TripError, match="never changes"):
        trips.predict(stage_rows, offset_rows, 8)
    stage_rows, offset_rows = linear_tables(0.5e-9, calibrate=-200e-12)
    with pytest.raises(TripError, match="calibrate of 8 stages has already changed"):
        trips.predict(stage_rows, offset_rows, 8)
    with pytest.raises(TripError, match="no detector"):
        trips.predict(stage_rows, offset_rows, 7)
    with pytest.raises(TripError, match="stage delays missing"):
        trips.predict(stage_rows[1:], offset_rows, 8)


# estimate against the bench
def test_comparison_within_10_mv_and_in_order():
    predicted = {"calibrate": 1.100, "detect": 1.108}
    measured = {"calibrate": 1.0915, "detect": 1.1011}
    error, agrees = trips.compare(predicted, measured)
    assert error == pytest.approx(0.0085)
    assert agrees
    assert not trips.compare(predicted, {"calibrate": 1.0895, "detect": 1.1011})[1]
    assert not trips.compare({"calibrate": 1.1016, "detect": 1.108}, measured)[1]


def test_comparison_fails_on_a_swapped_order():
    predicted = {"calibrate": 1.100, "detect": 1.104}
    measured = {"calibrate": 1.102, "detect": 1.099}
    error, agrees = trips.compare(predicted, measured)
    assert error <= 0.010
    assert not agrees


def test_comparison_fails_on_an_inverted_ratio():
    measured = {"calibrate": 1.0915, "detect": 1.1011}
    inverted = {output: VDD * VDD / vddt for output, vddt in measured.items()}
    assert not trips.compare(measured, inverted)[1]
    assert not trips.compare(inverted, measured)[1]
