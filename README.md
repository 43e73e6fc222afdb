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

All figures below come from one `signoff run` of each configuration in a clean clone under `.ci/run` (RUN_NOTE). They are on the schematic: every block at transistor level with junction areas and estimated wire loads, the sequencer as its gate netlist (at transistor level in the short benches, as logic in the whole-circuit ones). npath is drawn and passes DRC, LVS and extraction in `signoff/core.toml`, but the whole-circuit benches do not simulate its extraction yet, so no figure here is from an extracted layout. Corners are tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C) and ff_cold (1.98 V, -40 C), with resistors and capacitors high at the slow corners and low at the fast one.

RESULTS_TABLE

The rows on the model (noise floor, SNDR and agreement) and on the logic (bench, reset test and flow) are not built yet and stand in `signoff/pending`.

DESIGN_TABLE

CROSSED_TABLE

Figures in bold miss their budget, and each stands in `signoff/pending` with its reason. The hand-over is positive for a gap and negative for an overlap.

### CI cost

CPU_NOTE

## Use

Two commands do all the set-up and work, from a clone of this repository:

| command | what it does |
|---|---|
| `make` | synthesises the sequencer, compiles it for Icarus, writes the bench inputs, draws the core, and runs the whole circuit (bench `system`) at the typical corner, printing its figures |
| `make test` | builds, runs the Python tests, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |

`.ci/run` installs what the project uses (Debian and PyPI packages), calls `make test`, and prints its own CPU time at the end.

The project needs these tools on the PATH: `signoff` (the project's sign-off command), ngspice with its Icarus co-simulation library, Icarus Verilog, Yosys with read_slang, Magic, netgen and KLayout, and the SKY130 kit under `$PDK_ROOT`. `signoff` judges every row of the specification over the corners; its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, with its best figure and reason.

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

clk_lo2 must be phase-locked to clk_fs so that every clk_fs rising edge at the pins has a clk_lo2 edge, rising and falling in turn, 8 ps after it. This skew puts the DAC edges about 20 ps ahead of the phase boundaries at tt, where the carrier is highest. The benches apply it as the parameter `skew` (positive when clk_lo2 leads).

## Layout of the repository

| folder | contents |
|---|---|
| `design/` | one hand-written SPICE subcircuit a block, and the top `rfdac.spice` |
| `rtl/` | the sequencer in SystemVerilog and its Yosys script |
| `benches/` | ngspice decks, the scripts that run the whole-circuit benches and measure their waveforms, and the sequencer's co-simulation wrapper |
| `layout/` | the Magic script that draws the core from the kit's device generators, and the script of its plot |
| `python/rfdac/` | NTF design, the 1.5-bit modulator, bench inputs, spectrum measurements, the gate-netlist writer, the command-bench runner |
| `tests/` | Python tests; `tests/cases/` holds the generated bench inputs, `tests/faults/` the planted faults |
| `signoff/` | the sign-off configurations (`rfdac.toml` with the locked limits, `crossed.toml` for the crossed corners, `core.toml` for the drawn core), and the pending list |
| `doc/` | the design review table, the design failures and the layout plot |
