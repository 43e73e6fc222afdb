import numpy as np
import pytest

import system_post
from rfdac import TS_S, spectrum

VDD = 1.8
QUARTER_S = TS_S / 3


def pulse(time, start, width, period, edge=40e-12):
    phase = np.mod(time - start, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - width) / edge, 0, 1)
    return VDD * (rise - fall)


def record_with_offset(offset):
    time = np.arange(0, 60e-9, 2e-12)
    record = {"time": time}
    for index, name in enumerate(system_post.PHASES):
        record[name] = pulse(time, index * QUARTER_S - 20e-12, QUARTER_S, 4 * QUARTER_S)
    # gate pairs cross once a sample, half a on odd samples, half b on even ones
    steps = np.floor((time - offset) / TS_S).astype(int)
    for pair, parity in zip(system_post.GATES, (1, 0)):
        level = np.where(np.mod(steps // 2, 2) == 0, 1.0, 0.0)
        level = np.where(np.mod(steps, 2) == parity, level, np.roll(level, 1))
        record[pair[0]] = VDD * level
        record[pair[1]] = VDD * (1 - level)
    return record


@pytest.mark.parametrize("offset", [-30e-12, 40e-12])
def test_edge_offset_sign_and_size(offset):
    record = record_with_offset(offset)
    edges = system_post.dac_edges(record, 10e-9, 50e-9)
    boundaries = system_post.phase_boundaries(record, VDD, 8e-9, 52e-9)
    assert len(edges) > 10
    assert np.allclose(np.diff(boundaries), QUARTER_S, atol=2e-12)
    offsets = spectrum.nearest_offsets(edges, boundaries)
    assert np.mean(offsets) == pytest.approx(offset, abs=2e-12)


def test_boundaries_ignore_two_low_gates():
    record = record_with_offset(0.0)
    for name in system_post.PHASES:
        record[name] = record[name] + 1e-3 * np.sin(2 * np.pi * 7e9 * record["time"])
    boundaries = system_post.phase_boundaries(record, VDD, 8e-9, 52e-9)
    assert np.allclose(np.diff(boundaries), QUARTER_S, atol=2e-12)
