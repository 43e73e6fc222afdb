"""Whole-circuit bench: full tone, half density and zero code, plus the sequencer's own supply power."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import system_post  # noqa: E402
import whole_circuit  # noqa: E402
from rfdac import bitstreams, command_bench, waveform  # noqa: E402

ROOT = command_bench.ROOT


def main():
    vdd = float(command_bench.environment("SIGNOFF_VDD"))
    folder = Path(command_bench.environment("SIGNOFF_DIR"))
    header = command_bench.environment("SIGNOFF_HEADER")
    netlist = command_bench.environment("SIGNOFF_NETLIST")

    log = command_bench.run(
        command_bench.compose(ROOT / "benches/sequencer_power.sp", [header, netlist]), folder, "sequencer_power")
    sequencer_mw = command_bench.figure(log, "sequencer_mw")

    whole_circuit.run(ROOT / "benches/system.sp", ROOT / "tests/cases/system_pins.txt",
                      bitstreams.SYSTEM_STOP_S, "system")
    names = ["v(outp)", "v(outn)", "v(test)", "i(vdd)"] + system_post.PHASES
    names += [name for pair in system_post.GATES for name in pair]
    figures = system_post.measure(waveform.read(folder / "system.txt", names), vdd)

    figures["analog_mw"] = figures["supply_mw"]
    figures["sequencer_mw"] = sequencer_mw
    figures["supply_mw"] = figures["analog_mw"] + sequencer_mw
    return figures


if __name__ == "__main__":
    command_bench.report("system", main)
