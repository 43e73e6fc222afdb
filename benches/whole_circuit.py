"""Whole-circuit runs: the sequencer's gate netlist as logic first, then the analog blocks behind its output stage.

The logic takes only the pins, so running it on its own gives the same codes as running it with the
analog blocks, and the analog run avoids the event-driven steps that would double its time points.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from rfdac import bitstreams, command_bench, gatespice, waveform  # noqa: E402

ROOT = command_bench.ROOT
BUFFER = "sky130_fd_sc_hd__buf_1"


def logic_sources(folder, pins, stop):
    """PWL sources of up_logic and dn_logic from the gate netlist driven by the pin file."""
    values = {"$PINS": str(Path(pins).resolve()), "$STOP": f"{stop * 1e9:.3f}n"}
    command_bench.run(command_bench.compose(ROOT / "benches/sequencer_logic.sp", [], values=values), folder, "logic")
    changes = waveform.read_events(Path(folder) / "logic_events.txt", ["d_up", "d_dn"])
    lines = ["* codes of the logic run"]
    for name in ("up", "dn"):
        lines.append(bitstreams.pwl(bitstreams.changes_to_pwl(changes[f"d_{name}"]), f"{name}_logic", f"{name}_logic"))
    path = Path(folder) / "logic_sources.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(body, pins, stop, name):
    """The analog deck body with the corner's header and cells, the top netlist and the logic's codes."""
    folder = Path(command_bench.environment("SIGNOFF_DIR"))
    header = command_bench.environment("SIGNOFF_HEADER")
    netlist = command_bench.environment("SIGNOFF_NETLIST")
    kit = Path(command_bench.environment("PDK_ROOT")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

    buffer = folder / "buffer.spice"
    buffer.write_text(gatespice.kit_subckt(kit, BUFFER))
    codes = logic_sources(folder, pins, stop)
    sources = [ROOT / "design/rfdac.spice", ROOT / "benches/sequencer_outputs.spice"]
    command_bench.run(command_bench.compose(body, [header, netlist, buffer, codes], sources), folder, name)
    return folder
