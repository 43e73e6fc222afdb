import pytest

from rfdac import bitstreams, waveform

TABLE = """
**** Results Data ****

Time or Step
d_up
d_dn


0.000000000e+00    0s    0s
1.277400000e-08    0s    1s
1.450280000e-08    0s    0s
1.623086000e-08    1s    0s



**** Messages ****


**** Statistics ****

Transient analysis load calls:              47286
"""


def write(tmp_path, text):
    path = tmp_path / "events.txt"
    path.write_text(text)
    return path


def test_events_give_each_node_its_changes(tmp_path):
    changes = waveform.read_events(write(tmp_path, TABLE), ["d_up", "d_dn"])
    assert changes["d_up"] == [(0.0, 0), (1.623086e-08, 1)]
    assert changes["d_dn"] == [(0.0, 0), (1.2774e-08, 1), (1.45028e-08, 0)]


@pytest.mark.parametrize("damage", [
    ("1.623086000e-08    1s    0s", "1.623086000e-08    Us    0s"),
    ("1.623086000e-08    1s    0s", "1.623086000e-08    1s"),
    ("1.623086000e-08", "x.623086000e-08"),
    ("d_dn\n", "d_other\n"),
    ("**** Messages ****\n", "**** Messages ****\nWARNING: output scheduled with impossible delay\n"),
    ("**** Messages ****", "**** Other ****"),
    ("0.000000000e+00    0s    0s\n", ""),
])
def test_garbled_events_fail(tmp_path, damage):
    with pytest.raises(waveform.WaveformError):
        waveform.read_events(write(tmp_path, TABLE.replace(*damage)), ["d_up", "d_dn"])


def test_missing_event_file_fails(tmp_path):
    with pytest.raises(waveform.WaveformError):
        waveform.read_events(tmp_path / "none.txt", ["d_up"])


def test_changes_ramp_for_one_edge_from_each_change():
    points = bitstreams.changes_to_pwl([(0.0, 0), (1e-9, 1), (3e-9, 0)])
    edge = bitstreams.EDGE_S
    assert points == [(0.0, 0), (1e-9, 0), (1e-9 + edge, "vdd"), (3e-9, "vdd"), (3e-9 + edge, 0)]


def test_changes_closer_than_an_edge_fail():
    with pytest.raises(ValueError):
        bitstreams.changes_to_pwl([(0.0, 0), (1e-9, 1), (1.01e-9, 0)])
