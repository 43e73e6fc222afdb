"""Rejection bench: the whole circuit on bench data, with rejection at fc -/+ 50 MHz as H = V/D.

D is the applied code spectrum held for Ts.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import whole_circuit  # noqa: E402
from rfdac import FC_HZ, TS_S, bitstreams, command_bench, spectrum, waveform  # noqa: E402

# the sequencer and the DAC's retiming put the codes on the outputs about two samples after
# the sequencer samples them; only magnitudes are used, so this shift moves the window only
LATENCY_SAMPLES = 2
WINDOW_START_S = 200e-9
WINDOW_STOP_S = 450e-9


def measure(record, codes):
    voltage = record["v(outp)"] - record["v(outn)"]
    offset = bitstreams.REJECTION_OFFSET_HZ
    first_edge = bitstreams.FIRST_EDGE_S + LATENCY_SAMPLES * TS_S
    h_carrier, h_low, h_high = spectrum.transfer(
        record["time"], voltage, codes, first_edge,
        (FC_HZ, FC_HZ - offset, FC_HZ + offset), WINDOW_START_S, WINDOW_STOP_S)
    return {
        "rejection_low_db": spectrum.rejection_db(h_carrier, h_low),
        "rejection_high_db": spectrum.rejection_db(h_carrier, h_high),
        "gain_fc_mv": 1e3 * abs(h_carrier),
    }


def main():
    root = command_bench.ROOT
    codes = waveform.read_codes(root / "tests/cases/rejection_codes.txt")
    folder = whole_circuit.run(root / "benches/rejection.sp", root / "tests/cases/rejection_pins.txt",
                               bitstreams.REJECTION_STOP_S, "rejection")
    record = waveform.read(folder / "rejection.txt", ["v(outp)", "v(outn)"])
    return measure(record, codes)


if __name__ == "__main__":
    command_bench.report("rejection", main)
