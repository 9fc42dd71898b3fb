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

The project is judged by the machine's sign-off command, `signoff`, which the project needs as a tool. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. The slice is not signed off: the last whole CI run ended `SIGNOFF OPEN`, which means that every check passed except those in `signoff/pending`, and that list still holds binding rows. Every lane row is open (PRBS7 at every corner, the bits compared, the sampling window, the model's agreement and the energy at 15 um), with the training time and lowest level at every distance and corner, the error-rate estimate, the logic bench, the flow's six rows, and the project's own rows on the hold margins, the `track` margin, the highest level that holds at ff and the interpolator's step at tt and ff. The planted short-blanking fault can't be caught yet, and the flow script is built but not in the configuration. Each reason is in `signoff/pending`, which CI prints.

The lane rows fail because training fails. The data windows are the XOR of the two interpolator outputs, so they move with the phase code while each lane's lobes stay where they are, and a lobe stays inside its window over only about nine codes at tt. The data step of the training asks for seven consecutive even codes (a span of 13 codes), so it ends without a level at every corner on a model that, like the transistors, ignores a lobe that arrives while its comparator's input pair is steered off. The lane then runs on the codes where the data step stopped, outside the eye. Earlier runs met the lane rows at tt and ff only because the model still heard first lobes outside `track`. Neither hold rule of the plan is met by the comparator either, and its larger latch costs sensitivity. The clock comparator's own window now reopens within a few ps after either edge at every corner, so the forwarded clock no longer stops at ss.

## Results

Lane figures are from ngspice on the xschem netlists with estimated wire loads (schematic), victim D2 with D1 and D3 of the other group and D4 beside the clock coil as aggressors, each timed by its own serialiser's delay measured at the corner, 8 Gb/s, 128 PRBS7 bits, on the trims, levels and phase code that the logic left on the model at the same corner and distance. At ss the victim's comparator, bias and samplers carry the offset bench's worst seed (seed 14), and at tt the clock comparator starts from the state opposite the one it powers up in. Training and error-rate figures come from the real-number model, whose tables the same bench characterised from the transistor blocks at that corner. No figure comes from a layout: the slice has none.

Every figure below comes from the CI run of commit 66afcc6 (`signoff run signoff/slice.toml` in `.ci/run`, on a clean clone with an empty HOME), unless the row says otherwise. In that run no training ended with a level, so every lane point ran on the codes where the data step stopped.

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| PRBS7 through the coils, 43 um, two aggressors | 0 errors in at least 127 bits | no figure: at level 15 and phase code 14 the data comparator decided twice | no figure: 6 errors in 128 bits at code 8, then no lobe inside a `track` window | 41 errors in 128 (level 15, clock level 12, code 14) | schematic, bench `lane` | missed |
| Sampling window at the sampler data input, 43 um | at least 56 ps at ss | no figure | no figure (81.2 ps before the bench stopped) | 53.1 ps | schematic, bench `lane` | missed |
| Model against transistors on the window, 43 um | within 20% | no figure | no figure (27.5%) | 126.8% | model and schematic, bench `lane` | missed |
| `track` margin, the smaller of its fall after the latest regenerated decision and its rise after the other group's lobe has died, 43 um | at least 19.9 ps (own row) | no figure | no figure | -98.0 ps | schematic, bench `lane` | missed |
| Energy per bit at the level trained for 15 um | at most 1.2 pJ/bit, error-free | no figure: training at 15 um timed out in its data step (2,100 word clocks) | | | schematic, bench `lane` | missed |
| Energy per bit at 43 um | printed | | 2.42 pJ/bit (level 15, before the bench stopped) | 3.23 pJ/bit (level 15) | schematic, bench `lane` | reported |
| Training time, 15 / 28 / 43 / 59 um | at most 4,000 word clocks | failed at every distance | failed at every distance | failed at every distance | model, bench `model` | missed |
| Lowest passing level, 15 / 28 / 43 / 59 um | 1 to 15 | 0 / 0 / 0 / 0 | 0 / 0 / 0 / 0 | 0 / 0 / 0 / 0 | model, bench `model` | missed |
| Estimated BER at 43 um, 2 ps rms per edge | at most 1e-12 at ss | | 1 | | model, bench `model` | missed |
| Comparator residual offset after the two-pass trim, 30 seeds | at most 12 mV | 6.73 mV | 7.29 mV | 7.42 mV | schematic, bench `offset` | met |
| Comparator offset before trim | reported | 30.5 mV | 29.8 mV | 33.0 mV | schematic, bench `offset` | reported |
| Tail and bias headroom, least Vds - Vdsat | at least 50 mV (own row) | 133.5 mV | 53.4 mV | 175.2 mV | schematic, bench `offset` | met |
| Hold margin (Vhys - \|Xres\|) / sigma_n, worst seed | at least 7.03 (own row) | 6.11 | 6.33 | 4.51 | schematic, bench `offset` | missed |
| Training hold margin (Vhys - 2 steps - \|Xres\|) / sigma_n, worst seed | at least 4.5 (own row) | 1.94 | 2.11 | 0.33 | schematic, bench `offset` | missed |
| Highest level that holds at 43 um from both power-up states | 15 (own row) | 15 | 15 | 14 | schematic, bench `levels` | missed at ff |
| Deskew step and range, nominal and five seeds | at most 6 ps over at least 125 ps (ss locked, tt and ff own rows) | 9.34 ps, 130.4 ps | 5.61 ps, 134.7 ps | 9.70 ps, 127.5 ps | schematic, bench `deskew` | step missed at tt and ff |
| Logic bench on the model | 0 failures, calibration failure flagged | 153 failed checks over 150 runs, flagged | | | logic and model, bench `logic` (Verilator) | failures missed, flag met |
| Reset test, output bits unknown after reset | 0, with at least 1 bit checked | 0 of 220 | | | logic, bench `reset` (Icarus) | met |
| Flow | as locked | the flow script is built, but one run takes more than 75 minutes on one core, so it is not in the configuration | | | | missed |
| 16 Gb/s at 43 um (stretch) | 0 errors | no figure: 6 word-clock edges where 16 are due | | | schematic, bench `lane` | not met |
| 59 um with eight neighbours (stretch) | 0 errors | no figure: the data comparator never decided | | | schematic, bench `lane` | not met |

The same rows with every local net's wire load doubled (0.30 fF), beside the nominal ones:

| Row | Wire load | tt | ss | ff | Source |
|---|---|---|---|---|---|
| PRBS7, 43 um | x1 | no figure | no figure | 41 errors in 128 | schematic, bench `lane` |
| | x2 | no figure: 41 errors in 128, then no lobe inside a `track` window | 0 errors in 128 (code 14) | no figure: 49 errors in 128, then no lobe inside a `track` window | schematic, bench `lane` |
| Sampling window, 43 um | x1 | | no figure | | schematic, bench `lane` |
| | x2 | | 101.07 ps (met) | | schematic, bench `lane` |
| Model agreement, 43 um | x1 | no figure | no figure | 126.8% | model and schematic, bench `lane` |
| | x2 | no figure (61.2%) | 2.00% | no figure (26.7%) | model and schematic, bench `lane` |
| `track` margin, 43 um | x2 | | 6.76 ps | | schematic, bench `lane` |
| Energy at the level for 15 um | x1 | no figure: training timed out | | | schematic, bench `lane` |
| | x2 | no figure: 12 word-clock edges where 16 are due | | | schematic, bench `lane` |
| Comparator residual offset, 30 seeds | x1 | 6.73 mV | 7.29 mV | 7.42 mV | schematic, bench `offset` |
| | x2 | 8.16 mV | 7.82 mV | 6.57 mV | schematic, bench `offset` |
| Deskew step and range | x1 | | 5.61 ps, 134.7 ps | | schematic, bench `deskew` |
| | x2 | | 5.95 ps, 135.2 ps | | schematic, bench `deskew` |

The error-rate estimate is the link model's, at the level and code that the logic left at 43 um, with 2 ps rms of random jitter on every edge, the comparator's input noise from `.noise` at the corner, the worst trimmed residual of the training's comparators, and the second-lobe residues of the driver's measured doublets through the coil matrix. It counts a lobe that misses its trip point, a rest state that noise flips in a listening half UI, a decision lost when `track` falls before it, and a sampling error. A run of 128 bits on transistors proves no low error rate, and ngspice's devices are silent in transient.

`doc/link_budget.rst` gives both hold rules at every level, distance and corner. It was generated by `make budget` in a clean clone of commit d5a984e (the same comparator and driver as this commit) after that clone's CI run, whose offset bench gave the residuals. No level both trips with 7.03 sigma_n and meets the mission rule at any distance or corner.

The last whole `.ci/run`, on a clean clone of commit 66afcc6 with an empty HOME, ended `SIGNOFF OPEN` with exit 0 after 3,847 s (64 minutes) on 8 cores, above the 60 minutes the project keeps to and the 30 that the specification aims at. Its `make test` passed 676 unit tests after the logic's lint, its six testbenches, the model's smoke test and the Icarus against Verilator check. Its `spec` check passed 9 of 37 items in 3,062 s, with every failure on the pending list, and its `faults` check caught two of the three planted faults in 447 s (974 s before the offset bench stopped at its third untrimmable seed): `trim_dac_sign` (a trim DAC bit wired with the wrong sign) through `offset_seeds`, and `trim_rail_done` (the trim search's low rail read reporting done instead of fail) through `logic_calibration_failure`. The third, `blanking_short`, can't be caught while `ber_estimate` fails without it (pending). The fourth, a floorplan too small for the logic's routing, is built as a patch but waits for the flow script to enter the configuration. The benches print their own CPU time: ten lane points 192 CPU minutes (7 to 26 each), six offset points 87, four deskew points 36, three level points 31, three model points 21 and the logic bench 8.7. The commit after 66afcc6, 5568e69, changes only the README, `doc/datasheet.rst`, `doc/logic.rst` and reasons in `signoff/pending`. A whole `.ci/run` on a clean clone of 5568e69 with an empty HOME ended `SIGNOFF OPEN` with exit 0 after 3,533 s (59 minutes) on 8 cores, with the same verdicts: 676 unit tests passed, `spec` passed 9 of 37 items in 2,847 s and `faults` caught the same two faults in 415 s. The commit after 5568e69 changes only this paragraph.

A lane point characterises the blocks at its corner, trains the logic on the model at its own distance, measures the serialisers' delay against the bench sources at its corner and level, and then runs one transient on the trained codes. The neighbours' drivers are one driver unit scaled to the drive word behind the real predriver, fed at the full rate from bench sources that lead by that delay, and their receive coils end in 200 ohm resistors. The other lanes' samplers, group B's clock buffers and the other comparators' `track` pins are their input capacitances, taken from the same run's clock-path table. The victim's path and the clock path, both interpolators and both windows included, are transistors (1,131 FinFETs at ss and ff, 1,132 at tt with the clock comparator's preset device). The lane transient runs at a charge tolerance of 1e-13 C, with every other ngspice tolerance at its default. Where training ends with its data step out of levels, the lane runs on the codes that the logic left in its registers and prints `training_done = 0`. Any other ending of the training, a data-step time-out among them, fails the point.

The review plots in `doc/` were made with `make plots RUN=<run folder>` (`tools/plot_margins.py`) from the CI run of commit 059ceed, before the clock window and model changes of this commit: the bathtub at 43 um from the model at each corner with the transistor lane's window marked (`bathtub_43um.png`), the training trace and the shmoo of the logic on the model at tt (`training_trace_tt.png`, `shmoo_tt.png`, from trainings on that run's tables with a bench that prints its trace), the eyes at the sampler data input at tt, ss and ff (`eye_typical.png`, `eye_slow.png`, `eye_fast.png`; the ss lane of that run gave no figure, so its eye shows only what the wave holds), the comparator's sensitivity (`sensitivity.png`) and the level deck's residues (`level_residue.png`). The coil coupling plot comes from `make budget`.

## Logic and model

The training logic is synthesisable SystemVerilog in `rtl/` (top `slice_logic`, register map and status codes in `rtl/slice_pkg.sv`), described for its users in `doc/logic.rst`. It trims every comparator with the transmitters idle and every `track` held high, raises the clock level until the forwarded clock counts right, trims the data comparators again with the clock running and every window clocked, finds the lowest data level whose eye holds seven consecutive even codes on every lane and whose centre survives every data trim moved by two steps, centres both launch groups on a full scan, and aligns the words of the eight lanes with a framing word. Every step has its own time-out (240, 720, 240, 1,500, 660 and 100 word clocks, 3,460 in all against 4,000). Verilator's lint runs clean with `-Wall`, and six Icarus testbenches in `tests/rtl/` pass in `make test`.

The real-number model `model/sv/slice_model.sv` has one task for each block along the signal path: drivers, the coil matrix, comparators with a front-end pole fitted to the sensitivity curve, trip points at every trim code, blanking and the receive window, the clock path of every code to each group's samplers, the samplers with their aperture, and the demultiplexer. Its tables come from `model/characterise.py`, which simulates the transistor blocks at the corner of the bench that calls it (about 4 to 5 CPU minutes) and writes them into that run's own folder; `model/sv_tables.py` writes the model's include file from that folder alone and refuses a table that is missing, garbled, unstamped or of another corner. `model/link.py` is the link model of the error-rate estimate. It counts a lobe that misses its trip point, a rest state that noise flips in a listening half UI, a decision lost when `track` falls before it and a sampling error, each printed with its assumptions. Every closed-loop run is compiled with Verilator, and `make test` trains once in both Verilator and Icarus and checks that the verdict and every trained code agree.

Three benches close the loops, each at the corner that signoff gives it. `model` characterises the blocks and trains the logic on the model at 15, 28, 43 and 59 um with every lane active and offsets of up to 25 mV, then estimates the error rate at 43 um. A distance where training did not end done, with fail clear and every lane's bits matching, prints level 0 and 4,001 word clocks. `logic` runs 50 cases of the logic on the model, each on three fixed seeds, among them a comparator beyond the trim range, stuck lanes, a clock that never starts, the eye at every code, face-down dies, random divider states and a time-out in every step. `lane` characterises, trains at its own distance and corner, and runs the transistor lane on the codes that the logic found.

## Running it

You need the ASAP7 PDK under `$PDK_ROOT`, ngspice 45, xschem, Icarus Verilog, Verilator 5, Python 3.11 with the packages of `requirements.txt`, GNU make, and the sign-off command `signoff`.

Set up and run the lane at the typical corner (43 um, two aggressors, 8 Gb/s). It characterises the blocks, trains the logic on the model, and prints the transistor lane's figures on the codes that the logic found:

```
python3 -m pip install -r requirements.txt
make lane
```

Run the project's tests, which build every netlist and the model's test tables first, lint the logic, run its testbenches, the model's smoke testbench and the Icarus against Verilator check, and then the unit tests:

```
make test
```

The whole sign-off, as CI runs it, is `bash .ci/run`, which ends with the list of open items and its own wall time. One bench at one corner runs with `signoff sim signoff/slice.toml BENCH --corner ss -j 1` (benches `lane`, `model`, `logic`, `offset`, `deskew`, `levels`, `reset` and `flow`; a lane point takes `--at distance_um=43 --at neighbours=2 --at rate_gbps=8 --at wire_scale=1.0`). `make budget` characterises the blocks at tt, ss and ff and writes `doc/link_budget.rst` with the hold rules at every level and distance, taking the worst trimmed residual from the offset bench of the last sign-off run in `build/signoff`. The logic bench also runs by hand on a folder of tables, for example `python3 benches/logic.py --tables tests/cases/char_tables_tt`. The design benches of the blocks run by hand: `python3 benches/rx_cmp_bench.py --corner ss`, `python3 benches/tx_drv_bench.py --corner ss`, and the decks in `benches/` with `make sim DECK=benches/tb_clk_window.sp`. `make plots RUN=build/signoff/slice` remakes the review plots from a sign-off run. `make flow` runs the logic through the kit's stock OpenROAD flow (`benches/flow.py`, configuration in `flow/`) from synthesis through detailed routing and times it at the slow and fast corners with a 5% derate; it runs on four threads, never calls the flow's `make lvs`, which fails as installed, and is the sign-off configuration's `flow` bench. `make crossed` writes the headers of the crossed corners (slow and cold, fast and hot at low supply, passives against transistors) that the block benches were run at once.

## Contents

| Path | What it holds |
|---|---|
| `xschem/cells/` | leaf cells as xschem schematics, with the reason for each size beside the device |
| `xschem/devices/` | the project's device symbols for the PDK's FinFETs and for scaled resistors and capacitors |
| `spice/` | the hand-written levels above the leaf cells (`tx_drv`, `rx_demux`, `tx_lane`, `rx_lane`, `rx_clock` with its clock tree and windows) |
| `model/` | the coil model, the link budget, the power-level and phase-code decodes, the characterisation of the blocks, the link model, the real-number model in `model/sv/` with its table writer, and in `model/tables/` the tables that the hand-run design benches wrote for the comparator and driver before their present sizes (nothing reads them) |
| `rtl/` | the training logic in SystemVerilog, one module a file, top `slice_logic` |
| `lane/` | the lane bench, its clock-path deck, load, aperture and agreement measurements, and the mismatch writer |
| `benches/` | the model, logic, offset, deskew and level benches, the reset test (`benches/logic/`), and the design benches of the blocks |
| `tools/` | the corner header and wire-load writers, the child runner that the benches share, and the review plots |
| `flow/` | the stock OpenROAD flow's configuration for the logic: design settings, constraints in ps and fF, and the timing script of one corner |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheets, link budget, design review, design notes, review plots |
| `tests/` | unit tests, the logic's testbenches in `tests/rtl/`, the model's smoke testbench in `tests/model/`, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
