import pytest

from rfdac import command_bench

DECK = """divider
v1 in 0 1
r1 in out 1k
r2 out 0 3k
.control
op
let half = v(out)
echo "out_v = $&half"
.endc
.end
"""


def test_compose_puts_the_title_first_and_resolves_root(tmp_path):
    body = tmp_path / "body.sp"
    body.write_text("title line\nx1 a b $ROOT/file\n.end\n")
    source = tmp_path / "source.spice"
    source.write_text("* from $ROOT\n")
    text = command_bench.compose(body, [tmp_path / "header.spice"], [source], root=tmp_path / "project")
    lines = text.splitlines()
    assert lines[0] == "title line"
    assert lines[1] == f".include {tmp_path / 'header.spice'}"
    assert lines[2] == f"* from {tmp_path / 'project'}"
    assert lines[3] == f"x1 a b {tmp_path / 'project'}/file"


def test_compose_without_a_title_fails(tmp_path):
    body = tmp_path / "body.sp"
    body.write_text("\nr1 a 0 1\n")
    with pytest.raises(command_bench.BenchError):
        command_bench.compose(body, [])


def test_run_returns_the_figure(tmp_path):
    log = command_bench.run(DECK, tmp_path, "divider")
    assert command_bench.figure(log, "out_v") == pytest.approx(0.75)


def test_run_with_an_error_fails(tmp_path):
    with pytest.raises(command_bench.BenchError):
        command_bench.run(DECK.replace("r2 out 0 3k", "r2 out 0 nomodel_nokit w=1"), tmp_path, "broken")


def test_figure_must_be_one_number():
    with pytest.raises(command_bench.BenchError):
        command_bench.figure("a = 1\n", "b")
    with pytest.raises(command_bench.BenchError):
        command_bench.figure("a = 1\na = 2\n", "a")
    with pytest.raises(command_bench.BenchError):
        command_bench.figure("a = nan-ish\n", "a")
    with pytest.raises(command_bench.BenchError):
        command_bench.figure("a = nan\n", "a")
    assert command_bench.figure("x = 1\n a = -2.5e-3\n", "a") == -2.5e-3


def test_report_prints_each_figure(capsys):
    command_bench.report("bench", lambda: {"gain_db": 19.5, "power_mw": 58.25})
    assert capsys.readouterr().out.splitlines() == ["gain_db = 19.5", "power_mw = 58.25"]


def test_report_fails_on_a_bench_error(capsys):
    def broken():
        raise command_bench.BenchError("no waveform")
    with pytest.raises(SystemExit) as stop:
        command_bench.report("bench", broken)
    assert stop.value.code == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "bench: no waveform" in captured.err
