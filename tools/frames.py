"""Frame schedule checks for the whole-circuit bench: firings, decisions and ZCD2 events."""

import numpy as np

FIRE_MIN_S = 0.3e-9
FIRE_MAX_S = 1.5e-9
SLOT_S = 1e-9
SLOT_TOLERANCE_S = 0.3e-9
SIGN_MARGIN_V = 0.03


def start_channel(late):
    """Start channel s of a late mask (channel 1 first); channels below s are late."""
    bits = [bool(bit) for bit in late]
    if len(bits) != 4:
        raise ValueError("a late mask has four bits")
    s = 1 + sum(bits)
    if bits != [j < s for j in range(1, 5)] or s > 4:
        raise ValueError(f"late mask {bits} is not a valid schedule mask")
    return s


def pairs(s):
    """The three measured pairs (a, b) of a frame that starts at channel s."""
    order = [(s - 1 + offset) % 4 + 1 for offset in range(4)]
    return list(zip(order[:-1], order[1:]))


def zcd2_event(previous_a, now_a, previous_b, now_b):
    """ZCD2 event of a pair from two frames of decisions (0 or 1): r_a * r_b <= 0."""
    return (now_a - previous_a) * (now_b - previous_b) <= 0


class Frame:
    def __init__(self, index, late):
        self.index = index
        self.late = tuple(bool(bit) for bit in late)
        self.fires = {}       # channel: list of (fire time, sampling edge time)
        self.decision = {}    # channel: decision bit read by the logic
        self.held = {}        # channel: held replica voltage at the firing
        self.errors = []


def build_frames(frame_edges, late_masks, fires, sample_edges, decisions, held):
    """Assign each comparator firing to the frame whose logic edge follows it.

    frame_edges: clk_cal rising times. late_masks[k]: the mask that the logic drove for frame k.
    fires[j], sample_edges[j]: firing and sampling edge times of channel j (1 to 4).
    decisions[j][k]: the decision bit at frame edge k. held(j, time): held replica voltage.
    Frame k covers the firings after edge k-1 up to edge k.
    """
    frames = []
    for k in range(1, len(frame_edges)):
        frame = Frame(k, late_masks[k])
        for j in range(1, 5):
            inside = [t for t in fires[j] if frame_edges[k - 1] < t <= frame_edges[k]]
            for t in inside:
                before = [edge for edge in sample_edges[j] if edge < t]
                frame.fires.setdefault(j, []).append((t, before[-1] if before else float("nan")))
            frame.decision[j] = decisions[j][k]
            if len(inside) == 1:
                frame.held[j] = held(j, inside[0])
        frames.append(frame)
    return frames


def check_frame(frame):
    """Missed, double and wrong-slot firings and wrong signs of one frame, as a list of words."""
    errors = []
    try:
        s = start_channel(frame.late)
    except ValueError as error:
        return [f"frame {frame.index}: {error}"]
    slots = []
    for j in range(1, 5):
        found = frame.fires.get(j, [])
        if not found:
            errors.append(f"frame {frame.index}: channel {j} missed")
            continue
        if len(found) > 1:
            errors.append(f"frame {frame.index}: channel {j} fired {len(found)} times")
        fire, edge = found[0]
        delay = fire - edge
        if not FIRE_MIN_S <= delay <= FIRE_MAX_S:
            errors.append(f"frame {frame.index}: channel {j} fired {delay * 1e12:.0f} ps after its sampling edge")
        slots.append((j, edge))
        if j in frame.held and abs(frame.held[j]) > SIGN_MARGIN_V and frame.decision[j] != (frame.held[j] > 0):
            errors.append(f"frame {frame.index}: channel {j} decided {frame.decision[j]} on {frame.held[j] * 1e3:.0f} mV")
    if len(slots) == 4:
        edges = dict(slots)
        order = [(s - 1 + offset) % 4 + 1 for offset in range(4)]
        steps = np.diff([edges[j] for j in order])
        if np.any(np.abs(steps - SLOT_S) > SLOT_TOLERANCE_S):
            errors.append(f"frame {frame.index}: samples from channel {s} are not in consecutive slots "
                          f"(steps {', '.join(f'{step * 1e12:.0f}' for step in steps)} ps)")
    return errors


def expected_counts(previous, frame):
    """Counted-pair mask and event bits (bit j-1 for pair j->j+1) that the logic should report for frame.

    A pair's event is left undecided (None) when one of its four held values lies within the sign margin.
    """
    counted, events = [False] * 4, [None] * 4
    if previous is None or previous.late != frame.late:
        return counted, events
    for a, b in pairs(start_channel(frame.late)):
        counted[a - 1] = True
        values = [previous.held.get(a), frame.held.get(a), previous.held.get(b), frame.held.get(b)]
        if any(value is None or abs(value) <= SIGN_MARGIN_V for value in values):
            continue
        signs = [int(value > 0) for value in values]
        events[a - 1] = zcd2_event(*signs)
    return counted, events


def check_counts(previous, frame, counted, events):
    """Differences between the logic's reported counted mask and events and the ones the held values give."""
    want_counted, want_events = expected_counts(previous, frame)
    errors = []
    for bit in range(4):
        if bool(counted[bit]) != want_counted[bit]:
            errors.append(f"frame {frame.index}: pair {bit + 1} counted {bool(counted[bit])}, expected {want_counted[bit]}")
        elif want_counted[bit] and want_events[bit] is not None and bool(events[bit]) != want_events[bit]:
            errors.append(f"frame {frame.index}: pair {bit + 1} event {bool(events[bit])}, expected {want_events[bit]}")
    return errors


def edge_margins(references, transitions):
    """Smallest time from any transition up to a reference edge, and from a reference edge to the next transition.

    references: the edges that must see a quiet signal (a gate's fire edge, a flop's clock edge).
    transitions: every crossing of the signal, either direction. A reference with no transition on
    one side counts as unbounded there. Returns (before, after) in seconds.
    """
    references = np.asarray(references, dtype=float)
    transitions = np.sort(np.asarray(transitions, dtype=float))
    if references.ndim != 1 or transitions.ndim != 1 or references.size == 0:
        raise ValueError("at least one reference edge, and both as flat lists of times")
    if not (np.all(np.isfinite(references)) and np.all(np.isfinite(transitions))):
        raise ValueError("edge times must be finite numbers")
    before, after = np.inf, np.inf
    for edge in references:
        earlier = transitions[transitions <= edge]
        later = transitions[transitions > edge]
        if earlier.size:
            before = min(before, edge - earlier[-1])
        if later.size:
            after = min(after, later[0] - edge)
    return float(before), float(after)
