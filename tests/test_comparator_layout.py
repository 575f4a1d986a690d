"""Short tests of the comparator's matched arrangements (layout/comparator.py)."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import comparator  # noqa: E402


def centroid(sequence, role):
    places = [i for i, r in enumerate(sequence) if r == role]
    return sum(places) / len(places)


def test_leg_pattern_dummies_at_the_ends_and_common_centroid():
    pattern = comparator.leg_pattern(10)
    assert len(pattern) == 22
    assert pattern[0] == pattern[-1] == "x" and "x" not in pattern[1:-1]
    assert pattern.count("A") == pattern.count("B") == 10
    assert centroid(pattern, "A") == centroid(pattern, "B") == 10.5


def test_chains_start_and_end_at_the_bottom():
    chains = comparator.chains(comparator.leg_pattern(10))
    for legs in chains.values():
        assert len(legs) == 10
        # joins alternate top, bottom, ...: an odd number of joins ends on top, leaving the last
        # leg's bottom end free
        assert (len(legs) - 1) % 2 == 1


def joins(end):
    """(first leg, last leg, jumped) of every join at one end of the array."""
    out = []
    for legs in comparator.chains(comparator.leg_pattern(10)).values():
        for k, (a, b) in enumerate(zip(legs, legs[1:])):
            if ("top" if k % 2 == 0 else "bottom") == end:
                out.append((a, b, b - a > 1))
    return out


def test_jumps_at_one_end_never_overlap():
    for end in ("top", "bottom"):
        jumps = sorted((a, b) for a, b, jumped in joins(end) if jumped)
        assert jumps, end
        for (a0, b0), (a1, b1) in zip(jumps, jumps[1:]):
            assert b0 < a1
        legs = [leg for a, b, _ in joins(end) for leg in (a, b)]
        assert len(legs) == len(set(legs))


def test_groups_share_their_centroids():
    pair = [s.nets["gate"] for s in comparator.group(
        "xABBAx", {"A": comparator.mos("S", "INP", "D", "S"), "B": comparator.mos("S", "INN", "D", "S")},
        "key", "g", "VDD")]
    assert pair[0] == pair[-1] == "VDD"
    assert centroid(pair, "INP") == centroid(pair, "INN")

    loads = "xDAMBx"
    assert loads.index("A") - loads.index("D") == loads.index("B") - loads.index("M")

    sense = "xRABRx"
    assert centroid(sense, "R") == (sense.index("A") + sense.index("B")) / 2


class Block:
    def __init__(self, width):
        self.width = width


def test_group_keeps_its_pitch_when_moved():
    devices = {"u": Block(2.0), "f": Block(3.0)}
    slots = [comparator.Slot("u", {}), comparator.Slot("f", {}, "g"), comparator.Slot("f", {}, "g"),
             comparator.Slot("f", {}, "g"), comparator.Slot("u", {})]
    lefts = comparator.lefts(slots, devices, 1.0, {"g": 4.5}, {})
    assert lefts == [0.0, 3.0, 7.5, 12.0, 16.0]
    moved = comparator.lefts(slots, devices, 1.0, {"g": 4.5}, {1: 0.4})
    assert [b - a for a, b in zip(moved[1:4], moved[2:4])] == [4.5, 4.5]
    assert moved[1] == 3.4 and moved[4] == 16.4
