# bist-rf-dac

bist-rf-dac is a 433.92 MHz direct-digital-to-RF transmitter IP for a sensor-node chip in SKY130. A 1.5-bit bandpass delta-sigma stream drives a tri-level current-steering DAC sampled at fs = 578.56 MS/s, and the carrier is the DAC's NRZ image at 3fs/4. A passive four-path N-path filter, clocked at the carrier from an 867.84 MHz clock divided into four 25% phases, shunts the DAC outputs and removes the shaped quantization noise and the other images. A test sequencer can replace the data with three fixed patterns, and a square-law detector turns the output power into a DC level on one test pin, so that a tester without RF instruments can screen every die.

```
 data_up/dn --+
 mode[1:0] ---+--> sequencer --up,dn--> dac_cell ---outp/outn---+--> load: 100 ohm diff, 1 pF per side
 rst_n -------+       ^                   ^   ^                  |
 clk_fs --------------+-------------------+   | pbias, pcas      +--> npath <-- ph1..ph4 -- quad_gen <-- clk_lo2
                                              |                  |
                                            bias --pdet--------> +--> detector --> test
```

## Results

All figures below come from one `signoff run signoff/rfdac.toml` on the schematic: every block at transistor level with junction areas and estimated wire loads, the sequencer as its synthesised gate netlist with the kit's cell SPICE, and no layout extracted yet. Corners are tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C) and ff_cold (1.98 V, -40 C), with resistors and capacitors high at the slow corners and low at the fast one.

| row | limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| carrier, full tone (dBm) | at least -15 at tt, -20 elsewhere | -14.11 | -16.36 | -15.55 | -13.25 |
| rejection at fc - 50 MHz (dB) | at least 15 | 19.51 | 20.37 | 18.28 | 17.83 |
| rejection at fc + 50 MHz (dB) | at least 15 | 18.83 | 19.40 | 19.12 | 16.68 |
| supply power, full tone (mW) | at most 60 at tt | 58.64 | 42.32 | 43.95 | 77.96 |
| detector error, half density (dB) | within 1.5 | 0.23 | 0.48 | 0.23 | 0.28 |
| start-up time (ns) | at most 2000 | 896 | 1003 | 1041 | 798 |
| reference current at 5 us (uA) | at least 1 | 20.0 | 14.9 | 14.9 | 26.6 |

The rows on the model (noise floor, SNDR and agreement) and on the logic (bench, reset test and flow) are not built yet and stand in `signoff/pending`.

| design figure | budget | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| DAC edge from the nearest phase boundary (ps) | -50 to 0 | -33.0 | **-65.0** | -48.6 | -17.6 |
| output common mode (V) | at most 0.5 | 0.384 | 0.314 | 0.340 | 0.428 |
| phase hand-over at the conduction level (ps) | within 10 | -8.8 | +8.8 | +6.3 | **-17.9** |
| phase width at the conduction level (ps) | 556.1 to 596.1 | 585.3 | **550.3** | 559.5 | 595.4 |
| slowest phase edge, 20-80% (ps) | at most 50 at ss | 37.9 | 45.2 | 49.3 | 30.5 |
| quad_gen power (mW) | about 20 | 28.0 | 21.2 | 22.9 | 34.1 |
| filter switch on-resistance (ohm) | 1.2 at tt, 2 at ss_hot | 1.04 | | 1.95 | |
| I R_L change over -40 to 125 C (%) | within 10 | -3.1 | -4.4 | -4.4 | -2.2 |
| detector shift, 100 mV at fc (mV) | at least 3 | 5.3 | 7.2 | 5.5 | 4.6 |

Figures in bold miss their budget, and each stands in `signoff/pending` with its reason. The hand-over is positive for a gap and negative for an overlap. The whole-circuit `system` bench at tt took 11.0 CPU-minutes in one ngspice thread (`signoff sim signoff/rfdac.toml system --corner tt`), and the whole `signoff run` took 13 minutes on 8 cores (76 CPU-minutes) in a clean clone under `.ci/run`.

## Use

Two commands do all the set-up and work, from a clone of this repository:

| command | what it does |
|---|---|
| `make` | synthesises the sequencer, writes the bench bitstreams, and runs the whole circuit (bench `system`) at the typical corner, printing its figures |
| `make test` | builds, runs the Python tests, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |

`.ci/run` installs what the project uses (Debian and PyPI packages) and calls `make test`.

The project needs these tools on the PATH: `signoff` (the project's sign-off command), ngspice, Yosys with read_slang, and the SKY130 kit under `$PDK_ROOT`. `signoff` judges every row of the specification over the corners; its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, with its best figure and reason.

## Ports

The top subcircuit `rfdac` in `design/rfdac.spice` connects the blocks.

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| clk_fs | input | 578.56 MHz, CMOS level |
| clk_lo2 | input | 867.84 MHz, CMOS level, phase-locked to clk_fs with the skew given below |
| rst_n | input | sequencer reset, active low |
| mode1, mode0 | input | 00 bench data, 01 zero code, 10 full tone, 11 half density; static |
| data_up, data_dn | input | bench code at fs: (1,0) is +1, (0,1) is -1, (0,0) and (1,1) are 0 |
| outp, outn | output | RF output to the PA driver |
| test | output | detector DC level |

clk_lo2 must be phase-locked to clk_fs so that every clk_fs rising edge at the pins has a clk_lo2 edge, rising and falling in turn, 27.3 ps before it. This skew puts the DAC edges 33 ps ahead of the phase boundaries at tt, where the carrier is highest. The benches apply it as the parameter `skew`.

## Layout of the repository

| folder | contents |
|---|---|
| `design/` | one hand-written SPICE subcircuit a block, and the top `rfdac.spice` |
| `rtl/` | the sequencer in SystemVerilog and its Yosys script |
| `benches/` | ngspice decks and the scripts that measure their waveforms |
| `python/rfdac/` | NTF design, the 1.5-bit modulator, bench bitstreams, spectrum measurements, the gate-netlist writer |
| `tests/` | Python tests; `tests/cases/` holds the generated bench inputs |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and the design failures |
