"""Tests of the frame schedule checks."""

import pytest

from tools import frames

NS = 1e-9


def make_frame(late, edges, held, decisions, index=1, delay=0.5 * NS, extra=None):
    frame = frames.Frame(index, late)
    for j, edge in edges.items():
        frame.fires[j] = [(edge + delay, edge)]
    for j, times in (extra or {}).items():
        frame.fires[j] += times
    frame.held = dict(held)
    frame.decision = dict(decisions)
    return frame


def good_frame(late=(1, 0, 0, 0), index=1, held=None):
    # start channel 2: channels 2, 3, 4 in the first period, channel 1 one period later
    edges = {2: 3 * NS, 3: 4 * NS, 4: 5 * NS, 1: 6 * NS}
    held = held or {1: 0.1, 2: -0.2, 3: 0.05, 4: -0.04}
    return make_frame(late, edges, held, {j: held[j] > 0 for j in held}, index)


def test_start_channel():
    assert frames.start_channel((0, 0, 0, 0)) == 1
    assert frames.start_channel((1, 0, 0, 0)) == 2
    assert frames.start_channel((1, 1, 1, 0)) == 4
    with pytest.raises(ValueError):
        frames.start_channel((0, 1, 0, 0))
    with pytest.raises(ValueError):
        frames.start_channel((1, 1, 1, 1))
    with pytest.raises(ValueError):
        frames.start_channel((1, 0, 0))


def test_pairs_wrap():
    assert frames.pairs(1) == [(1, 2), (2, 3), (3, 4)]
    assert frames.pairs(4) == [(4, 1), (1, 2), (2, 3)]


def test_zcd2_event():
    assert frames.zcd2_event(0, 1, 0, 1) is False      # both rose
    assert frames.zcd2_event(1, 0, 1, 0) is False      # both fell
    assert frames.zcd2_event(0, 1, 1, 0) is True       # opposite
    assert frames.zcd2_event(0, 0, 0, 1) is True       # one still


def test_good_frame_has_no_error():
    assert frames.check_frame(good_frame()) == []


def test_late_channel_in_early_slot():
    frame = make_frame((1, 0, 0, 0), {2: 3 * NS, 3: 4 * NS, 4: 5 * NS, 1: 2 * NS},
                       {j: 0.1 for j in range(1, 5)}, {j: True for j in range(1, 5)})
    errors = frames.check_frame(frame)
    assert len(errors) == 1 and "consecutive" in errors[0]


def test_missed_and_double():
    frame = good_frame()
    del frame.fires[3]
    assert any("missed" in error for error in frames.check_frame(frame))
    frame = good_frame()
    frame.fires[4].append((5.6 * NS, 5 * NS))
    assert any("2 times" in error for error in frames.check_frame(frame))


def test_fire_too_soon():
    frame = make_frame((1, 0, 0, 0), {2: 3 * NS, 3: 4 * NS, 4: 5 * NS, 1: 6 * NS},
                       {j: 0.1 for j in range(1, 5)}, {j: True for j in range(1, 5)}, delay=0.1 * NS)
    assert len(frames.check_frame(frame)) == 4


def test_wrong_sign_beyond_margin_only():
    frame = good_frame()
    frame.decision[2] = True          # held -0.2 V
    assert len(frames.check_frame(frame)) == 1
    frame = good_frame()
    frame.decision[4] = True          # held -0.04 V, beyond 30 mV
    assert len(frames.check_frame(frame)) == 1
    frame = good_frame(held={1: 0.1, 2: -0.2, 3: 0.05, 4: -0.02})
    frame.decision[4] = True          # held -0.02 V, inside the margin
    assert frames.check_frame(frame) == []


def test_garbled_mask_is_an_error():
    frame = good_frame(late=(0, 1, 1, 0))
    assert "not a valid" in frames.check_frame(frame)[0]


def test_counts_first_frame_of_block_uncounted():
    previous = good_frame(late=(1, 1, 1, 0), index=1)
    frame = good_frame(late=(1, 0, 0, 0), index=2)
    counted, events = frames.expected_counts(previous, frame)
    assert counted == [False] * 4 and events == [None] * 4
    assert frames.check_counts(previous, frame, [0, 1, 0, 0], [0] * 4) != []


def test_counts_events_in_both_orders():
    previous = good_frame(index=1, held={1: 0.1, 2: 0.1, 3: 0.1, 4: 0.1})
    frame = good_frame(index=2, held={1: 0.1, 2: -0.1, 3: 0.1, 4: -0.1})
    counted, events = frames.expected_counts(previous, frame)
    # start channel 2: pairs 2->3, 3->4, 4->1
    assert counted == [False, True, True, True]
    # 2 fell and 3 stayed: event; 3 stayed and 4 fell: event; 4 fell and 1 stayed: event
    assert events == [None, True, True, True]
    assert frames.check_counts(previous, frame, [0, 1, 1, 1], [0, 1, 1, 1]) == []
    assert len(frames.check_counts(previous, frame, [0, 1, 1, 1], [0, 1, 0, 1])) == 1
    assert len(frames.check_counts(previous, frame, [1, 1, 1, 1], [0, 1, 1, 1])) == 1
    # same pair both ways: both fell is no event
    previous = good_frame(index=1, held={1: 0.1, 2: 0.1, 3: 0.1, 4: 0.1})
    frame = good_frame(index=2, held={1: 0.1, 2: -0.1, 3: -0.1, 4: 0.1})
    counted, events = frames.expected_counts(previous, frame)
    assert events[1] is False and events[2] is True


def test_counts_undecided_inside_margin():
    previous = good_frame(index=1, held={1: 0.1, 2: 0.01, 3: 0.1, 4: 0.1})
    frame = good_frame(index=2, held={1: 0.1, 2: -0.1, 3: 0.1, 4: -0.1})
    counted, events = frames.expected_counts(previous, frame)
    assert events[1] is None
    assert frames.check_counts(previous, frame, counted, [0, 0, 1, 1]) == []


def test_edge_margins_known_answer():
    # fire edges at 3.0 and 7.2 ns, enable moving at 1.2, 5.4 and 9.1 ns
    before, after = frames.edge_margins([3.0 * NS, 7.2 * NS], [1.2 * NS, 5.4 * NS, 9.1 * NS])
    assert before == pytest.approx(1.8 * NS)
    assert after == pytest.approx(1.9 * NS)


def test_edge_margins_picks_the_worst_in_either_order():
    # the tight side is the first reference in one case and the second in the other
    tight_first = frames.edge_margins([2.0 * NS, 6.0 * NS], [1.9 * NS, 2.3 * NS, 4.0 * NS, 7.0 * NS])
    tight_second = frames.edge_margins([2.0 * NS, 6.0 * NS], [1.0 * NS, 3.0 * NS, 5.9 * NS, 6.3 * NS])
    assert tight_first == pytest.approx((0.1 * NS, 0.3 * NS))
    assert tight_second == pytest.approx((0.1 * NS, 0.3 * NS))
    assert frames.edge_margins([6.0 * NS, 2.0 * NS], [6.3 * NS, 1.0 * NS, 5.9 * NS, 3.0 * NS]) == pytest.approx((0.1 * NS, 0.3 * NS))


def test_edge_margins_quiet_side_is_unbounded():
    before, after = frames.edge_margins([2.0 * NS], [1.0 * NS])
    assert before == pytest.approx(1.0 * NS)
    assert after == float("inf")


def test_edge_margins_refuses_garbled_input():
    with pytest.raises(ValueError):
        frames.edge_margins([], [1.0 * NS])
    with pytest.raises(ValueError):
        frames.edge_margins([float("nan")], [1.0 * NS])
    with pytest.raises(ValueError):
        frames.edge_margins([[1.0 * NS]], [1.0 * NS])
