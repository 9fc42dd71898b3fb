# Inductive-coupling die-to-die data slice on ASAP7

This IP carries eight single-ended data bits at 8 Gb/s each and a forwarded 4 GHz clock between two stacked dies, through stacked coil pairs on a 50 um pitch, with no contact between the dies. It is a pre-layout design on the ASAP7 predictive FinFET PDK at 0.70 V +-5% and 0 to 100 C. The transmitter turns each data transition into a current pulse in its coil through a series-capacitor driver with 15 power levels. The receiving coil sees the derivative of that current as a voltage doublet, and a hysteresis comparator with offset trim turns the first lobe of each doublet back into NRZ. The forwarded clock takes the same path through its own coil pair, is split into quadrature and deskewed by a 32-code phase interpolator, and clocks half-rate samplers and a 1:8 demultiplexer that hand eight bits per lane to the logic at 1 GHz.

```
transmitting die                                      | receiving die                      track (own half UI)
 d[3:0] 4 x 2 Gb/s                                    |                                       v
  -> tx_ser4 -> tx_drv -> TX coil ~~ M(d) ~~ RX coil -> rx_cmp -> rx_samp x2 -> rx_demux -> q[7:0] at 1 GHz
      ^ group A/B phases  ^ drive[5:0]                |          ^ trim[4:0]  ^ ck, ckb     ^ ck2, ck1
 clock lane, 1010 on group A phases                   |
  -> tx_ser4 -> tx_drv -> TX coil ~~ M(d) ~~ RX coil -> rx_cmp -> clk_quad -> clk_pi x2 -> clk_buf -> lanes
                                                      |    ^ own clk_window      ^ codes c, c+14 -> clk_window -> track
```

The nine coils lie in one row, D0 D1 D2 D3 CK D4 D5 D6 D7. Even positions launch on group A phases and odd positions half a UI later on group B phases. Each data comparator listens only in its own half UI: `clk_window` makes `track` from the XOR of the two interpolator outputs, and while `track` is low the comparator's input pair is steered off and it holds its state, so a neighbour's pulse arrives while the victim is deaf. The clock comparator's own window closes on its own edge and reopens a fixed fraction of a half period later. Both windows have a `hold` input that keeps them open while the forwarded clock is off.

## Sign-off

The project is judged by the machine's sign-off command, `signoff`, which the project needs as a tool. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. The slice is not signed off: the last whole CI run ended `SIGNOFF OPEN`, which means that every check passed except those in `signoff/pending`, and that list still holds binding rows. The binding rows open today are every row of the real-number model and of the logic (training time and level at four distances, the error-rate estimate, the model's agreement with the transistors, the logic bench, the reset test and the flow), because the model and the logic are not built yet. Each reason is in `signoff/pending`, which CI prints.

## Results

Lane figures are from ngspice on the xschem netlists with estimated wire loads (schematic), victim D2 with D1 and D3 as aggressors, 8 Gb/s, 128 PRBS7 bits compared, with the codes that the bench set (trim from the comparator's trip codes, levels from the table in `lane/run.py`, phase from the measured clock path). No figure comes from a layout: the slice has none. The training logic and the real-number model are not built, so no code comes from them yet.

All figures of this table come from the CI runs of commits c26e802 (2026-12-20) and c68f99f (2026-12-21), which printed the same transistor figures (`signoff run signoff/slice.toml` in `.ci/run`), unless the last column names another run. That run simulated the lane at ngspice's charge tolerance of 1e-13 C (see the design notes); the run of commit f1f5d32 before it, at the default tolerances on the same circuits, printed the same rows within 0.2 ps of window and 0.03 mV of offset.

| Row of the specification | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| PRBS7 through the coils, 43 um, two aggressors | 0 errors in at least 127 bits | 0 in 128 (level 12, code 27) | 0 in 128 (level 14, code 19) | 0 in 128 (level 11, code 5) | schematic, bench `lane` | met |
| Sampling window at the sampler data input, 43 um | at least 56 ps at ss | 112.5 ps (eye 118.0 less 5.5 aperture) | 108.4 ps (eye 116.1 less 7.7 aperture) | 114.7 ps (eye 119.3 less 4.7 aperture) | schematic, bench `lane` | met |
| `track` against the latest decision, 43 um | printed | 20.3 ps | 30.6 ps | 3.6 ps | schematic, bench `lane` | reported |
| Energy per bit at the level for 15 um | at most 1.2 pJ/bit | 0.352 pJ/bit at level 4, 0 errors in 128 bits, window 90.9 ps | | | schematic, bench `lane` | met |
| Energy per bit at 43 um | reported | 0.826 pJ/bit (level 12) | 1.309 pJ/bit (level 14) | 0.761 pJ/bit (level 11) | schematic, bench `lane` | reported |
| Comparator residual offset after trim, 30 seeds | at most 12 mV | 4.46 mV | 6.79 mV | 4.23 mV | schematic, bench `offset` | met |
| Comparator offset before trim (code 16) | reported | 22.9 mV | 25.1 mV | 23.2 mV | schematic, bench `offset` | reported |
| Deskew step and range, nominal and five seeds | at most 6 ps over at least 125 ps at ss | | 5.61 ps, 134.7 ps | | schematic, bench `deskew` | met |
| Training time and lowest level, four distances | at most 4,000 word clocks | model and logic not built | | | | not built |
| Estimated BER at 43 um | at most 1e-12 | model not built | | | | not built |
| Model agreement on the sampling window | within 20% | model not built | | | | not built |
| Reset test, output bits unknown after reset | 0, with at least 1 bit checked | 0 of 220 | | | logic, bench `reset` (Icarus), CI run of c68f99f | met |
| Logic bench on the real-number model | 0 failures, calibration failure flagged | 86 failed checks in 8 of 44 cases, flagged | | | logic and model, `python3 benches/logic.py` run by hand (Icarus), not in CI | not met |
| Flow | as locked | flow script not built | | | | not built |
| 16 Gb/s at 43 um (stretch) | 0 errors | no data: 5 word-clock edges where 16 are due, with an 8 GHz forwarded clock | | | schematic, bench `lane` | not met |
| 59 um with eight neighbours (stretch) | 0 errors | no data: 11 word-clock edges where 16 are due (level 15) | | | schematic, bench `lane` | not met |

Wire loads doubled (every local net at 0.30 fF), same points:

| Row | tt | ss | ff | Source |
|---|---|---|---|---|
| PRBS7, 43 um | 0 in 128, window 107.6 ps, 0.828 pJ/bit | no data: 8 word-clock edges where 16 are due | 0 in 128, window 112.3 ps, 0.763 pJ/bit | schematic, bench `lane` |
| Energy at the level for 15 um | 0.354 pJ/bit with 52 errors in 128 bits (the bench found its best match at a latency of 99 bits, against 17 to 20 at the other points) | | | schematic, bench `lane` |
| Comparator residual offset, 30 seeds | 4.50 mV | 7.04 mV | 4.83 mV | schematic, bench `offset` |
| Deskew step and range | | 5.95 ps, 135.2 ps | | schematic, bench `deskew` |

Doubling the wire loads costs the lane 4.9 ps of window at tt and 2.3 ps at ff, 43 um, and the deskew step 0.34 ps of its 0.39 ps margin at ss. The residual offset moves by less than 0.6 mV. At ss, 43 um, the divided clock stops with doubled wires, and at 15 um on tt the lane makes errors, so both points lose their margin entirely.

The crossed corners (slow and cold, fast and hot at 0.665 V, and the passives' spread against the transistors') were run once with each block's own bench or a small deck, outside CI. The serialiser, sampler, demultiplexer and window cell work at all of them, and in a deck of the clock driver, the 43 um coil row and the clock receiver every clock lobe falls inside the clock comparator's window at all four. The comparator at ss with the passives low does not trip on a 15 ps lobe of 150 mV, the link budget finds no level at 59 um there, and the interpolator's step at the two fast crossings is 7.98 and 11.22 ps. The lane itself was not run at the crossed corners.

The last whole `.ci/run`, on a clean clone of commit c68f99f with an empty HOME, ended `SIGNOFF OPEN` with exit 0 after 2,944 s (49 minutes) on 8 cores with nothing else running, against an aim of 30 minutes. Its `spec` check passed 12 of 30 items in 2,143 s, with every failure on the pending list, and its `faults` check caught the planted fault `trim_dac_sign` (trim bit 3 wired with the wrong sign) in 681 s: 1, 0 and 0 seeds at tt, ss and ff could be trimmed and measured, so `offset_seeds` fell below 30. The simulations add up to 272 CPU minutes (ten lane points 172, six offset points 42, two deskew points 27, the fault's three offset reruns 31), so a 2-core machine would not finish within CI's 120 minutes (listed in `signoff/pending`). The run of c26e802 before it took 61 minutes while other work shared the machine.

The eyes at the sampler data input at 43 um are in `doc/eye_typical.png` (tt, level 12), `doc/eye_slow.png` (ss, level 14) and `doc/eye_fast.png` (ff, level 11), plotted with `python3 -m lane.plot_eye` from the waveforms of the CI run of commit f4a8b38.

The lane bench keeps its cost down with one transient a point. The phase code comes from a small deck of the clock path at five codes, interpolated (checked once against every code at ss, on the interpolator before its last regrade: 2.8 ps worst). The neighbours' drivers are one driver unit scaled to the drive word behind the real predriver, fed at the full rate from bench sources, and their receive coils end in 200 ohm resistors. The other lanes' samplers, group B's clock buffers and the other comparators' `track` pins are their input capacitances, measured by the same script at the same corner. The victim's path and the clock path, both interpolators and both windows included, are transistors (1,101 FinFETs). The lane transient runs at a charge tolerance of 1e-13 C, with every other ngspice tolerance at its default. A study of the tt point at 43 um against the default moved every figure the bench prints by less than 2% (the phase error by 0.04 ps, the track margin by 0.26 ps) and halved its cost, from 28.0 to 14.6 CPU minutes run alone; the design notes give the study. An earlier study at 15 um on tt with reltol=2e-3 saved 31% but moved the phase error by 3.7% and the track margin by 14%, so it was not used. A lane point in the CI run of c68f99f cost 13.0 to 24.8 CPU minutes with eight points sharing the cores (tt 43 um 18.2, ss 15.6, ff 21.1, 59 um with eight neighbours 24.8), against about 15 aimed at.

The driver's second lobe outlasts the comparator's blanking at the top of the range, so the lane runs 43 um at level 12 on tt, 14 on ss and 11 on ff (both data and clock), chosen in a deck of the driver, the coil row and the comparator started from both power-up states. The coil model gives M/Ltx of 0.668, 0.283, 0.125 and 0.061 at 15, 28, 43 and 59 um (`doc/datasheet_coil.rst`), and `doc/link_budget.rst` holds the budget on the measured driver and comparator.

## Logic and model

The training logic is synthesisable SystemVerilog in `rtl/` (top `slice_logic`), described for its users in `doc/logic.rst`: PRBS7 and PRBS31 generators and self-synchronising checkers with the stuck-lane rule, the transmit and receive gearboxes with bit-slip, word delay and a Gray-pointer FIFO, the level decode, the register block, the offset trim that fails with cause range instead of ending at a rail code, and the training sequence (trim, clock, data, centre, framing) with a time-out on every step. Verilator's lint runs clean with `-Wall` (`make lint`), and six Icarus testbenches in `tests/rtl/` pass (`make rtl-test`, part of `make test`).

The real-number model of drivers, coils and receive blocks is `model/sv/slice_model.sv`, one event per bit, with its tables written for each corner by `model/sv_tables.py` from the block tables in `model/tables/` and the coil model. Its smoke testbench (`tests/model/`) runs in `make test`. The closed-loop logic bench (`benches/logic.py`, 44 cases of the logic on the model) and the reset test (`benches/reset.py`) run in Icarus. The reset test is in the sign-off configuration. The logic bench is not yet: run by hand on the final logic it reports 86 failed checks in 8 of its 44 cases (data-step time-outs where the ±2-step trim margin check passes or fails with the model's noise, a lane that keeps a wrong polarity found just as a data level is applied, a stuck-high lane at 15 um that times out instead of failing with its index, and the trim-margin case that the comparator's 12.9 mV hysteresis misses at tt), and it costs 40 to 60 CPU minutes, since the model takes about 15 ms of CPU a word clock. The model bench (training at four distances and the error-rate estimate) and the flow are not built, and the lane still runs on the codes that its bench sets, not on the logic's.

## Running it

You need the ASAP7 PDK under `$PDK_ROOT`, ngspice 45, xschem, Icarus Verilog, Verilator, Python 3.11 with the packages of `requirements.txt`, GNU make, and the sign-off command `signoff`.

Set up and run the lane at the typical corner (43 um, two aggressors, 8 Gb/s), which prints its figures and the codes that the bench set:

```
python3 -m pip install -r requirements.txt
make lane
```

Run the project's tests, which build every netlist and the model's tables first, lint the logic and run its testbenches and the model's smoke testbench:

```
make test
```

Run the logic bench on the real-number model (5 to 8 minutes on 8 cores) and the reset test:

```
python3 benches/logic.py
python3 benches/reset.py
```

The whole sign-off, as CI runs it, is `bash .ci/run`, which ends with the list of open items and its own wall time. One bench at one corner runs with `signoff sim signoff/slice.toml BENCH --corner ss` (benches `lane`, `offset`, `deskew` and `reset`). The design benches of the blocks run by hand: `python3 benches/rx_cmp_bench.py --corner ss`, `python3 benches/tx_drv_bench.py --corner ss`, and the decks in `benches/` with `make sim DECK=benches/tb_clk_window.sp`. `make crossed` writes the headers of the crossed corners (slow and cold, fast and hot at low supply, passives against transistors) that the block benches were run at once.

## Contents

| Path | What it holds |
|---|---|
| `xschem/cells/` | leaf cells as xschem schematics, with the reason for each size beside the device |
| `xschem/devices/` | the project's device symbols for the PDK's FinFETs and for scaled resistors and capacitors |
| `spice/` | the hand-written levels above the leaf cells (`tx_drv`, `rx_demux`, `tx_lane`, `rx_lane`, `rx_clock` with its clock tree and windows) |
| `model/` | the coil model, the link budget, the power-level and phase-code decodes, the block tables in `model/tables/` (written by the driver and comparator benches), and the real-number model in `model/sv/` with its table writer |
| `rtl/` | the training logic in SystemVerilog, one module a file, top `slice_logic` |
| `lane/` | the lane bench, its clock-path deck, load and trim measurements, and the mismatch writer |
| `benches/` | the offset and deskew benches, the logic bench and reset test (`benches/logic/`), and the design benches of the blocks |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheets, link budget, design review, design notes, eye plot |
| `tests/` | unit tests, the logic's testbenches in `tests/rtl/`, the model's smoke testbench in `tests/model/`, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
