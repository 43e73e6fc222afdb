from pathlib import Path

from rfdac.merge import merge, parse_device

CASE = Path(__file__).parent / "cases" / "merge_extracted.spice"


def devices(text):
    return [parse_device(line) for line in text.splitlines() if line.startswith("X")]


def test_fingers_merge_with_source_and_drain_swapped():
    merged, count = merge(CASE.read_text())
    fets = [d for d in devices(merged) if "fet" in d[2]]
    assert len(fets) == 1
    _, nodes, _, params = fets[0]
    assert nodes == ["a", "g", "b", "vss"]
    assert params["m"] == "2" and params["mult"] == "2"
    assert params["w"] == "7" and params["l"] == "0.15"


def test_junction_totals_are_kept():
    merged, _ = merge(CASE.read_text())
    _, _, _, params = [d for d in devices(merged) if "fet" in d[2]][0]
    # the flipped finger's source (1.155) becomes its drain side
    assert abs(float(params["ad"]) * 2 - (1.155 + 1.155)) < 1e-9
    assert abs(float(params["as"]) * 2 - (1.155 + 2.31)) < 1e-9


def test_dummies_leave_and_orientation_is_kept_for_mim():
    merged, count = merge(CASE.read_text())
    caps = [d for d in devices(merged) if "cap_mim" in d[2]]
    assert sorted((tuple(d[1]), d[3].get("m", "1")) for d in caps) == [(("a", "b"), "2"), (("b", "a"), "1")]
    assert "vss vss vss vss" not in merged
    assert count == 3


def test_other_lines_stay():
    merged, _ = merge(CASE.read_text())
    for line in ("R7 a b sky130_fd_pr__res_generic_m5 w=62.04 l=37.1", "Cw0 a g 3.1e-14", "Cw1 b vss 1.7e-12", ".ends sw"):
        assert line in merged.splitlines()
