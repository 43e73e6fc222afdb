# bist-rf-dac

bist-rf-dac is a 433.92 MHz direct-digital-to-RF transmitter IP for a sensor-node chip in SKY130. A 1.5-bit bandpass delta-sigma stream drives a tri-level current-steering DAC sampled at fs = 578.56 MS/s, and the carrier is the DAC's NRZ image at 3fs/4. A passive four-path N-path filter, clocked at the carrier from an 867.84 MHz clock divided into four 25% phases, shunts the DAC outputs and removes the shaped quantization noise and the other images. A test sequencer can replace the data with three fixed patterns, and a square-law detector turns the output power into a DC level on one test pin, so that a tester without RF instruments can screen every die.

```
 data_up/dn --+
 mode[1:0] ---+--> sequencer --up,dn--> dac_cell ---outp/outn---+--> load: 100 ohm diff, 1 pF per side
 rst_n -------+       ^                  |    ^   ^             |
 clk_fs --------------+---+      code_*  |    |   | pbias, pcas +--> npath <-- ph1..ph4 --+
                          v              v    |   |             |                         |
 clk_lo2 ------------> quad_gen --------------+  bias --pdet--> +--> detector --> test    |
                          |   ckf, dac_*                                                  |
                          +---------------------------------------------------------------+
```

quad_gen divides clk_lo2 into the four phases and also holds the DAC's register on the same clock, so that the DAC edges leave it through a copy of the phase path. dac_cell decodes the sequencer's codes and captures them on the falling clk_fs edge, from a second copy of quad_gen's clock input (ckf), for that register.

## Results

All figures below come from one `signoff run` of each configuration in a clean clone under `.ci/run` (commit 13ae33f, on the 8-core machine of this landing). npath is simulated from its extracted layout in every bench of `signoff/rfdac.toml` and `signoff/crossed.toml`: Magic's capacitance-only extraction, with parallel fingers and capacitor units merged into one instance each by `python/rfdac/merge.py`, and every strap and trunk segment a kit metal resistor. Magic extracts no capacitance under a metal resistor's marker, so the coupling of npath's stacked output trunks (0.27 pF, a hand estimate from their overlap) stands in at the top. quad_gen is simulated from its extracted layout in the same way in every bench, with the 165 fF of body capacitance of each of its eight 1.5 mm runs stood in at the top. The other blocks are schematics with junction areas and estimated wire loads, and the sequencer is its gate netlist (at transistor level in the short benches, as logic in the whole-circuit ones, whose supply power adds the sequencer's from a short transistor-level run). Corners are tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C) and ff_cold (1.98 V, -40 C), with resistors and capacitors high at the slow corners and low at the fast one.

| row | limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| carrier, full tone (dBm) | at least -15 at tt, -20 elsewhere | -13.87 | -16.15 | -15.85 | -12.08 |
| rejection at fc - 50 MHz (dB) | at least 15 | 19.31 | 20.14 | 17.53 | 18.93 |
| rejection at fc + 50 MHz (dB) | at least 15 | 18.58 | 15.43 | 16.18 | 18.68 |
| supply power, full tone (mW) | at most 60 at tt | **67.26** |  |  |  |
| detector error, half density (dB) | within 1.5 | 0.25 | 0.25 | 0.47 | 0.26 |
| start-up time (ns) | at most 2000 | 1015 | 1284 | 1124 | 917 |
| reference current at 5 us (uA) | at least 1 | 20.3 | 15.2 | 15.1 | 26.9 |

The rows on the model (noise floor, SNDR and agreement) and on the logic (bench, reset test and flow) are not built yet and stand in `signoff/pending`.

| design figure | budget | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| DAC edge from the nearest phase boundary (ps) | -50 to 0 | -27.9 | -18.3 | -33.8 | -26.2 |
| the same, retime bench (ps) | -50 to 0 | -28.1 | -18.0 | -33.6 | -26.1 |
| output common mode (V) | at most 0.5 | 0.379 | 0.312 | 0.336 | 0.422 |
| clock pair swing, ck and ckb (% of the supply) | at least 90 | 103.3 | 105.0 | 103.2 | 103.0 |
| ck high time (% of its period) | 45 to 55 | 52.4 | 50.3 | 51.8 | 52.2 |
| ckb high time (% of its period) | 45 to 55 | 51.3 | 50.1 | 50.5 | 51.4 |
| hand-over 12 at the conduction level (ps) | within 10 | **+24.0** | **+46.2** | **+40.2** | **+13.6** |
| hand-over 23 at the conduction level (ps) | within 10 | **+21.0** | **+44.0** | **+37.4** | **+11.5** |
| hand-over 34 at the conduction level (ps) | within 10 | **+19.3** | **+37.5** | **+34.3** | **+10.7** |
| hand-over 41 at the conduction level (ps) | within 10 | **+18.7** | **+37.4** | **+35.9** | +9.2 |
| phase 1 width at the conduction level (ps) | 556.1 to 596.1 | 570.0 | **555.0** | 559.6 | 574.3 |
| phase 2 width at the conduction level (ps) | 556.1 to 596.1 | **548.3** | **526.6** | **529.6** | 560.8 |
| phase 3 width at the conduction level (ps) | 556.1 to 596.1 | 563.7 | **539.1** | **549.8** | 570.4 |
| phase 4 width at the conduction level (ps) | 556.1 to 596.1 | **539.7** | **518.8** | **517.8** | **554.2** |
| slowest phase edge, 20-80% (ps) | at most 50 at ss |  | 48.8 | **57.3** |  |
| quad_gen with its stages (mW) | at most 24 at tt | **34.89** |  |  |  |
| filter switch on-resistance (ohm) | 1.2 at tt, 2 at ss_hot | 1.04 |  | 1.95 |  |
| filter transfer at 1 MHz below fc (dB) | at least 20 | 23.61 | 23.10 | **18.59** | 26.64 |
| filter transfer at 2fc below fc (dB) | at least 20 | 23.84 | 23.36 | **18.87** | 26.45 |
| metal of the worst filter path (ohm) | at most 0.2 | 0.035 | 0.031 | 0.055 | 0.022 |
| DAC source unit headroom (mV) | at least 100 | 197 | 153 | 155 | 238 |
| DAC cascode unit headroom (mV) | at least 100 | 431 | 327 | 337 | 533 |
| DAC capture and register setup (ps) | at least 100 | 290 | 253 | 277 | 292 |
| DAC capture and register hold (ps) | at least 100 | 267 | 264 | 268 | 264 |
| I R_L change over -40 to 125 C (%) | within 10 | -3.1 | -4.2 | -4.2 | -2.2 |
| detector shift, 100 mV at fc (mV) | at least 3 | 5.3 | 7.2 | 5.5 | 4.6 |
| detector law error (dB) | within 1 | -0.07 | -0.12 | -0.07 | -0.06 |
| detector settling to 1% (ns) | at most 150 | 65 | 77 | 94 | 49 |
| detector input load (fF) | at most 500 | 105 | 96 | 89 | 118 |
| gate-level sequencer mismatches | 0 | 0 | 0 | 0 | 0 |

The setup and hold rows take the worse of the capture in dac_cell and the register in quad_gen, each measured at its own clock. The phase rows miss on quad_gen's extraction, because every phase rises late through the drawn wiring of the divider's latches, outputs and buses (Design failures, "Late phase rises on the drawn quad_gen"). The DAC code path copies that wiring, so the DAC edges keep their place ahead of the boundaries. At ss_cold the phase rows held before the clock input's second pair was made faster, only because both clocks then sat low for a fifth of each period (Design failures, "Clock pair short of swing at ss_cold"). In the same change the rejection above fc at ss_cold fell to 15.43 dB, from 17.44 dB in the clean-clone run of a10bf8f.

The metal of the worst filter path comes from the `npath` bench on the merged extraction, where every strap and trunk segment is a kit metal resistor. What the straps leave out was measured once outside CI by Magic's resistance extraction of path 1 (`make path_resistance`, extracted layout at the kit's typical sheets): 0.160 ohm more at tt, so the drawn path holds 0.195 ohm at tt and, scaled as the straps scale, about 0.30 ohm at ss_hot. Two redrawings of the switches (full-height stripes, and 144 shorter fingers) brought it only to about 0.158 ohm at tt and 0.25 ohm at ss_hot, on a branch (the same resistance extraction and the `npath` bench on each trial's extracted layout, scratch runs outside CI; Design failures, "Path metal beyond the straps"). That miss, and the switches' diffusion contacts, which neither the kit's device model nor the capacitance-only extraction carries, stand in `signoff/pending`. With the drawn contacts added in a scratch copy of the merged extraction (about 0.28 ohm a switch), the switch reads 1.32 ohm at tt and 2.23 ohm at ss_hot, and the rejection at ss_hot 17.59 and 17.57 dB (scratch runs outside CI; Design failures, "Switch contacts outside the device model").

Mismatch, six fixed-seed samples at each bench's typical and worst corners (same run). The DAC halves (`dac_mismatch`, tt, ss_cold and ss_hot) differ by -0.49 to +0.05% in current against the project's limit of 1%, and at tt their current steps lie -0.3 to +4.1 ps apart against 5 ps. At ss_cold four of the six samples miss the skew row (-89.0 to +687.6 ps), because a master latch of the DAC register in quad_gen resolves late when its code arrives close to its closing edge, and at ss_hot two samples miss it by up to 0.74 ps; the row stands in `signoff/pending` (Design failures, "Clock pair short of swing at ss_cold"). The rejection estimate of npath with ideal phases (`npath_mismatch`, tt and ff_cold) reads 17.93 to 19.09 dB against 15. On the `quad_gen` bench (tt, ss_cold and ss_hot, the last two its worst corners on the extraction) the clock pair swings 103.2 to 105.7% of the supply with high times of 46.1 to 53.0%, and the hand-overs lie within +8.3 and +55.2 ps and the widths within 511.1 and 589.7 ps, against 10 ps and 556.1 to 596.1 ps. The whole circuit at ss_cold, where the clock input has its smallest swing, gives -16.94 and -16.85 dBm of carrier on two samples (`system` bench).

The crossings in `signoff/crossed.toml`, on the same run (rejection and the filter rows run at ss_hot_low alone, the filter's worst case):

| crossed row | limit | ss_hot_low | ff_hot_low | ss_cold_low | sf_cold | fs_cold | ff_cold_high |
|---|---|---|---|---|---|---|---|
| rejection at fc - 50 MHz (dB) | at least 15 | 16.42 |  |  |  |  |  |
| rejection at fc + 50 MHz (dB) | at least 15 | 16.07 |  |  |  |  |  |
| clock pair swing (% of the supply) | at least 90 | 103.2 | 102.5 | 105.1 | 104.5 | 104.8 | 103.0 |
| ck high time (%) | 45 to 55 | 51.5 | 51.5 | 49.4 | 52.5 | 49.1 | 52.5 |
| ckb high time (%) | 45 to 55 | 50.3 | 50.6 | 48.6 | 51.8 | 47.9 | 51.5 |
| hand-over 12 (ps) | within 10 | **+34.1** | **+18.7** | **+39.8** | **+48.4** | **+21.6** | **+17.8** |
| hand-over 23 (ps) | within 10 | **+31.2** | **+15.5** | **+38.3** | **+45.9** | **+18.5** | **+15.6** |
| phase 1 width (ps) | 556.1 to 596.1 | 565.9 | 574.2 | 564.7 | **553.7** | 578.5 | 571.4 |
| phase 2 width (ps) | 556.1 to 596.1 | **535.7** | **554.7** | **528.9** | **522.3** | **548.0** | **555.4** |
| DAC source headroom (mV) | at least 100 | 135 | 198 | 142 | 143 | 219 | 255 |
| DAC cascode headroom (mV) | at least 100 | 231 | 141 | 249 | 290 | 243 | 618 |
| DAC output common mode (V) | at most 0.5 | 0.341 | 0.416 | 0.320 | 0.300 | 0.408 | 0.417 |
| filter switch on-resistance (ohm) | at most 2 | 1.95 |  |  |  |  |  |
| filter transfer at 1 MHz below fc (dB) | at least 20 | **18.61** |  |  |  |  |  |
| filter transfer at 2fc below fc (dB) | at least 20 | **18.92** |  |  |  |  |  |

Figures in bold miss their budget, and each stands in `signoff/pending` with its reason. The hand-over is positive for a gap and negative for an overlap.

### CI cost

The clean-clone run of `.ci/run` on 13ae33f took 140.5 CPU-minutes (user plus system, printed at its end) and 29 minutes of wall time on this machine's 8 cores. The first landed tt system run (commit c935d60) took 15.5 CPU-minutes here, run while that CI run was going (17.7 beside the run of a10bf8f and 39.9 after the 3b41748 run, so the machine's speed varies), against 11.0 where it landed. That puts the CI run at about 99.7 CPU-minutes on the machine where that run landed, over the 60 of the budget, and on the slow 2-core kind, three times slower, at about 150 minutes of wall time, over the 120 that CI may take. Both overruns stand in `signoff/pending`. The run grew with quad_gen's extraction in every bench, with the longer windows of the `retime`, `quad_gen`, `dac` and `dac_mismatch` decks, and in this change with six more `quad_gen` samples at ss_cold, six more `dac_mismatch` samples at ss_hot and two `system` samples at ss_cold; the share of each was not measured. The slowest bench corner measured, `system` at ff_cold, took 6.8 CPU-minutes a run in a `signoff sim` of three runs side by side (20.5 CPU-minutes), about 4.8 there against 4.5, which also stands in `signoff/pending`.

npath is drawn by `layout/npath.tcl` and quad_gen by `layout/quad_gen.tcl`, both sourced by `layout/core.tcl` (plot in `doc/layout.png`), and `signoff/core.toml` passes DRC (Magic and KLayout), LVS and extraction on both (same run). npath takes 0.637 mm2 with 51.1 pF of extracted wiring, and the straps of its worst filter path hold 0.035, 0.055 and 0.022 ohm of metal at tt, ss_hot and ff_cold (`path_metal`, extracted). quad_gen takes 0.124 mm2 with 4.38 pF of wiring, and each of its eight 1.5 mm runs, for the four phases and the four DAC code lines, measures at most 23.2, 36.3 and 14.8 ohm there (`phase_line`, extracted). The two are separate cells, and the floorplan that joins them to the rest of the IP is not drawn.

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
| clk_fs | input | 578.56 MHz, CMOS level, driven through 50 ohm with 50 ps edges |
| clk_lo2 | input | 867.84 MHz, CMOS level, driven as clk_fs and phase-locked to it as given below |
| rst_n | input | sequencer reset, active low |
| mode1, mode0 | input | 00 bench data, 01 zero code, 10 full tone, 11 half density; static |
| data_up, data_dn | input | bench code at fs: (1,0) is +1, (0,1) is -1, (0,0) and (1,1) are 0 |
| outp, outn | output | RF output to the PA driver |
| test | output | detector DC level |

clk_lo2 must be phase-locked to clk_fs so that every clk_fs rising edge at the pins meets a clk_lo2 edge, rising and falling in turn. The DAC edges follow quad_gen's own clock, so this relation sets only the margins of the DAC's capture and register. The benches drive the two edges together (the parameter `skew` is 0, positive when clk_lo2 leads), where the register and the capture keep at least 253 ps of setup and 264 ps of hold over the corners (`retime` bench). After the clocks start, quad_gen's AC-coupled clock inputs take about 30 ns at ss_cold to settle their duty cycle, and the benches measure after 36 to 43 ns.

Every figure in this README holds for each clock pin driven through 50 ohm with 50 ps edges. Slower edges are not covered. With a kit sky130_fd_sc_hd__clkbuf_8 driving each pin from the corner's supply, the carrier at ss_cold reads -17.03 dBm, but the DAC edges fall 19.6 ps after the phase boundaries on average, outside their row (a scratch copy of the `system` bench at ss_cold on 13ae33f, single run without mismatch).

## Layout of the repository

| folder | contents |
|---|---|
| `design/` | one hand-written SPICE subcircuit a block, and the top `rfdac.spice` |
| `rtl/` | the sequencer in SystemVerilog and its Yosys script |
| `benches/` | ngspice decks, the scripts that run the whole-circuit benches and measure their waveforms, and the sequencer's co-simulation wrapper |
| `layout/` | the Magic scripts that draw the core from the kit's device generators (`core.tcl` with one file for each block), the script of its plot, and Magic's resistance extraction of one filter path (`make path_resistance`) |
| `python/rfdac/` | NTF design, the 1.5-bit modulator, bench inputs, spectrum measurements, the gate-netlist writer, the command-bench runner, the merger of extracted netlists, the reduction of the path resistance network |
| `tests/` | Python tests; `tests/cases/` holds the generated bench inputs, `tests/faults/` the planted faults |
| `signoff/` | the sign-off configurations (`rfdac.toml` with the locked limits, `crossed.toml` for the crossed corners, `core.toml` for the drawn core), and the pending list |
| `doc/` | the design review table, the design failures and the layout plot |
