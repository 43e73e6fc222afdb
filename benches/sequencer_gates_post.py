"""Compares the sequencer's transistor-level outputs with its cycle model."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import numpy as np  # noqa: E402

from rfdac import TS_S, bitstreams, sequencer_model, waveform  # noqa: E402


def read_stimulus(path):
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise waveform.WaveformError(f"{path}: no generator line")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != 4 or not all(w.isdigit() for w in words):
            raise waveform.WaveformError(f"{path}:{number}: '{line}' is not a stimulus row")
        rows.append(tuple(int(w) for w in words))
    return rows


def mismatches(record, rows, vdd, sample_fraction=0.9):
    """Cycles whose sampled up/dn differ from the model or sit away from a rail."""
    model = sequencer_model.Sequencer()
    count = 0
    for cycle, (rst_n, mode, data_up, data_dn) in enumerate(rows):
        expected = model.clock(rst_n, mode, data_up, data_dn)
        when = bitstreams.FIRST_EDGE_S + (cycle + sample_fraction) * TS_S
        if when > record["time"][-1]:
            raise waveform.WaveformError("the record ends before the stimulus")
        for name, bit in zip(("v(up)", "v(dn)"), expected):
            level = float(np.interp(when, record["time"], record[name]))
            if level > 0.9 * vdd:
                seen = 1
            elif level < 0.1 * vdd:
                seen = 0
            else:
                seen = None
            count += seen != bit
    return count


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    root = Path(__file__).resolve().parents[1]
    rows = read_stimulus(root / "tests/cases/sequencer_stimulus.txt")
    record = waveform.read(folder / "sequencer_gates.txt", ["v(clk_fs)", "v(up)", "v(dn)"])
    print(f"mismatches = {mismatches(record, rows, vdd)}")
    print(f"cycles = {len(rows)}")


if __name__ == "__main__":
    main()
