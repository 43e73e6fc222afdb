import numpy as np
import pytest

import sequencer_gates_post
from rfdac import TS_S, bitstreams, sequencer_model
from rfdac.sequencer_model import MODE_DATA, MODE_HALF, MODE_TONE, MODE_ZERO


def codes(rows):
    model = sequencer_model.Sequencer()
    return [sequencer_model.code_of(*model.clock(*row)) for row in rows]


def test_reset_gives_zero_and_releases_after_two_edges():
    rows = [(0, MODE_TONE, 0, 0)] * 3 + [(1, MODE_TONE, 0, 0)] * 4
    assert codes(rows) == [0] * 7


def test_full_tone_and_half_density():
    rows = [(0, MODE_TONE, 0, 0)] * 2 + [(1, MODE_TONE, 0, 0)] * 30
    tone = codes(rows)[10:26]
    assert sorted(set(tone)) == [-1, 0, 1]
    first = tone.index(1)
    assert tone[first:first + 8] == [1, 0, -1, 0, 1, 0, -1, 0]

    rows = [(0, MODE_HALF, 0, 0)] * 2 + [(1, MODE_HALF, 0, 0)] * 30
    half = codes(rows)[10:26]
    first = half.index(1)
    assert half[first:first + 8] == [1, 0, -1, 0, 0, 0, 0, 0]


def test_data_mode_codes_and_the_one_one_word():
    data = [(1, 0), (0, 1), (1, 1), (0, 0), (1, 0)]
    rows = [(0, MODE_DATA, 0, 0)] * 2 + [(1, MODE_DATA, 0, 0)] * 4 + [(1, MODE_DATA, u, d) for u, d in data]
    assert codes(rows)[-5:] == [1, -1, 0, 0, 1]


def test_zero_mode():
    rows = [(0, MODE_ZERO, 0, 0)] * 2 + [(1, MODE_ZERO, 1, 0)] * 10
    assert codes(rows) == [0] * 12


def synthetic_record(rows, vdd):
    model = sequencer_model.Sequencer()
    time = [0.0]
    up = [0.0]
    dn = [0.0]
    for cycle, row in enumerate(rows):
        bit_up, bit_dn = model.clock(*row)
        edge = bitstreams.FIRST_EDGE_S + cycle * TS_S
        for t in (edge + 0.3e-9, edge + TS_S - 0.01e-9):
            time.append(t)
            up.append(vdd * bit_up)
            dn.append(vdd * bit_dn)
    return {"time": np.array(time), "v(up)": np.array(up), "v(dn)": np.array(dn)}


def test_mismatch_count_catches_a_wrong_and_an_unresolved_sample():
    rows = bitstreams.sequencer_stimulus()
    record = synthetic_record(rows, 1.8)
    assert sequencer_gates_post.mismatches(record, rows, 1.8) == 0

    flipped = {k: v.copy() for k, v in record.items()}
    index = np.searchsorted(flipped["time"], bitstreams.FIRST_EDGE_S + 100.5 * TS_S)
    flipped["v(up)"][index - 1:index + 1] = 1.8 - flipped["v(up)"][index - 1:index + 1]
    assert sequencer_gates_post.mismatches(flipped, rows, 1.8) == 1

    middle = {k: v.copy() for k, v in record.items()}
    middle["v(dn)"][index - 1:index + 1] = 0.9
    assert sequencer_gates_post.mismatches(middle, rows, 1.8) == 1


def test_mismatch_count_refuses_a_short_record():
    rows = bitstreams.sequencer_stimulus()
    record = synthetic_record(rows[:50], 1.8)
    with pytest.raises(ValueError):
        sequencer_gates_post.mismatches(record, rows, 1.8)
