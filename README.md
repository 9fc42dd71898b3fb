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

The project is judged by the machine's sign-off command, `signoff`, which the project needs as a tool. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. The slice is not signed off: the last whole CI run ended `SIGNOFF OPEN`, which means that every check passed except those in `signoff/pending`, and that list still holds binding rows. The binding rows open today are the whole lane at ss (its word clock stops, so PRBS7, the bits compared, the sampling window and the model's agreement have no figure there), training time and lowest level at tt and ss, the error-rate estimate, the logic bench, the flow's six rows, and the project's own rows on the hold margins, the `track` margin, the highest level that holds at ff and the interpolator's step at tt and ff. The planted short-blanking fault can't be caught yet. Each reason is in `signoff/pending`, which CI prints.

The comparator now has saturated tails at ss and a positive hold margin after the two-pass trim at every corner, but neither hold rule of the plan is met, and its larger latch costs sensitivity: training climbs to higher levels, where the driver's second lobe leaves more than the training's margin check tolerates. At ss the slower comparator also makes the clock comparator's own window reopen too late after a rising edge, so the forwarded clock misses every other pair of lobes.

## Results

Lane figures are from ngspice on the xschem netlists with estimated wire loads (schematic), victim D2 with D1 and D3 of the other group and D4 beside the clock coil as aggressors, each timed by its own serialiser's delay measured at the corner, 8 Gb/s, 128 PRBS7 bits compared, on the trims, levels and phase code that the logic found on the model at the same corner and distance. At ss the victim's comparator, bias and samplers carry the offset bench's worst seed (seed 14), and at tt the clock comparator starts from the state opposite the one it powers up in. Training and error-rate figures come from the real-number model, whose tables the same bench characterised from the transistor blocks at that corner. No figure comes from a layout: the slice has none.

Every figure below comes from the CI run of commit 059ceed (`signoff run signoff/slice.toml` in `.ci/run`, on a clean clone with an empty HOME), unless the row says otherwise.

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| PRBS7 through the coils, 43 um, two aggressors | 0 errors in at least 127 bits | 0 in 128 (level 15, clock level 15, code 24) | no figure: 8 word-clock edges where 16 are due | 0 in 128 (level 11, clock level 12, code 7) | schematic, bench `lane` | missed at ss |
| Sampling window at the sampler data input, 43 um | at least 56 ps at ss | 110.1 ps | no figure | 114.3 ps | schematic, bench `lane` | missed at ss |
| Model against transistors on the window, 43 um | within 20% | 7.8% | no figure | 3.0% | model and schematic, bench `lane` | missed at ss |
| `track` margin, the smaller of its fall after the latest regenerated decision and its rise after the other group's lobe has died, 43 um | at least 19.9 ps (own row) | -15.4 ps (fall 13.2, rise -15.4) | no figure | 13.7 ps (fall 13.7, rise 24.4) | schematic, bench `lane` | missed |
| Energy per bit at the level trained for 15 um | at most 1.2 pJ/bit, error-free | 0.463 pJ/bit at level 5, 0 errors in 128 bits | | | schematic, bench `lane` | met |
| Energy per bit at 43 um | printed | 3.01 pJ/bit (level 15) | | 1.18 pJ/bit (level 11) | schematic, bench `lane` | reported |
| Training time, 15 / 28 / 43 / 59 um | at most 4,000 word clocks | 2,160 / failed / failed / failed | failed at every distance | 1,443 / 1,791 / 1,820 / 2,232 | model, bench `model` | missed at tt and ss |
| Lowest passing level, 15 / 28 / 43 / 59 um | 1 to 15 | 6 / 0 / 0 / 0 | 0 / 0 / 0 / 0 | 2 / 5 / 11 / 15 | model, bench `model` | missed at tt and ss |
| Estimated BER at 43 um, 2 ps rms per edge | at most 1e-12 at ss | 1 (rest flips) | 1 (rest flips; missed lobes 4.6e-14) | 0.0495 (rest flips; missed lobes 3.3e-6) | model, bench `model` | missed |
| Comparator residual offset after the two-pass trim, 30 seeds | at most 12 mV | 6.73 mV | 7.29 mV | 7.42 mV | schematic, bench `offset` | met |
| Comparator offset before trim | reported | 30.5 mV | 29.8 to 33.0 mV over the corners | | schematic, bench `offset` | reported |
| Tail and bias headroom, least Vds - Vdsat | at least 50 mV (own row) | 133.5 mV | 53.4 mV | 175.2 mV | schematic, bench `offset` | met |
| Hold margin (Vhys - \|Xres\|) / sigma_n, worst seed | at least 7.03 (own row) | 6.11 | 6.33 | 4.51 | schematic, bench `offset` | missed |
| Training hold margin (Vhys - 2 steps - \|Xres\|) / sigma_n, worst seed | at least 4.5 (own row) | 1.94 | 2.11 | 0.33 | schematic, bench `offset` | missed |
| Highest level that holds at 43 um from both power-up states | 15 (own row) | 15 (12 to 15) | 15 (15 only) | 14 (11 to 14) | schematic, bench `levels` | missed at ff |
| Deskew step and range, nominal and five seeds | at most 6 ps over at least 125 ps (ss locked, tt and ff own rows) | 9.34 ps, 130.4 ps | 5.61 ps, 134.7 ps | 9.70 ps, 127.5 ps | schematic, bench `deskew` | step missed at tt and ff |
| Logic bench on the model | 0 failures, calibration failure flagged | 123 failed checks over 150 runs, flagged | | | logic and model, bench `logic` (Verilator) | failures missed, flag met |
| Reset test, output bits unknown after reset | 0, with at least 1 bit checked | 0 of 220 | | | logic, bench `reset` (Icarus) | met |
| Flow | as locked | flow script not built | | | | not built |
| 16 Gb/s at 43 um (stretch) | 0 errors | no data: 6 word-clock edges where 16 are due | | | schematic, bench `lane` | not met |
| 59 um with eight neighbours (stretch) | 0 errors | no data: training ends with no level | | | schematic, bench `lane` | not met |

Wire loads doubled (every local net at 0.30 fF), same points:

| Row | tt | ss | ff | Source |
|---|---|---|---|---|
| PRBS7, 43 um | no data: training on the model ends in its data step, and no lobe falls in a `track` window on the codes it leaves | no data: 5 word-clock edges where 16 are due | no data: the data step times out on the model | schematic, bench `lane` |
| Energy at the level for 15 um | no data: 8 word-clock edges where 16 are due | | | schematic, bench `lane` |
| Comparator residual offset, 30 seeds | 8.16 mV | 7.82 mV | 6.57 mV | schematic, bench `offset` |
| Deskew step and range | | 5.95 ps, 135.2 ps | | schematic, bench `deskew` |

The error-rate estimate is the link model's, at the level and code that the logic trained (or left) at 43 um, with 2 ps rms of random jitter on every edge, the comparator's input noise from `.noise` at the corner, the worst trimmed residual of the training's comparators, and the second-lobe residues of the driver's measured doublets through the coil matrix. It counts a lobe that misses its trip point, a rest state that noise flips in a listening half UI, a decision lost when `track` falls before it, and a sampling error. All of it is rest flips: at ff the mission rule asks 21.9 mV against 15.15 mV of hysteresis, at tt 37.3 mV against 15.44 mV (with r_own 10.3 mV at level 15) and at ss 46.5 mV against 16.13 mV (with r_other 23.8 mV at the code where training stopped). A run of 128 bits on transistors proves no low error rate, and ngspice's devices are silent in transient.

`doc/link_budget.rst` gives both hold rules at every level, distance and corner. It was generated by `make budget` in a clean clone of commit d5a984e (the same cells and benches as 059ceed) after that clone's CI run, whose offset bench gave the residuals. No level both trips with 7.03 sigma_n and meets the mission rule at any distance or corner.

The last whole `.ci/run`, on a clean clone of commit 059ceed with an empty HOME, ended `SIGNOFF OPEN` with exit 0 after 3,789 s (63 minutes) on 8 cores, above the 60 minutes the project keeps to and the 30 that the specification aims at; one characterisation run of `make budget` shared the machine for about 17 of those minutes. Its `make test` passed 634 unit tests after the logic's lint, its six testbenches, the model's smoke test and the Icarus against Verilator check. Its `spec` check passed 12 of 37 items in 2,540 s, with every failure on the pending list, and its `faults` check caught two of the three planted faults in 974 s: `trim_dac_sign` (a trim DAC bit wired with the wrong sign) through `offset_seeds`, and `trim_rail_done` (the trim search's low rail read reporting done instead of fail) through `logic_calibration_failure`. The third, `blanking_short`, can't be caught while `ber_estimate` fails without it (pending). The benches print their own CPU time: ten lane points 144 CPU minutes (13 to 22 each, of which characterisation takes about 4.5 and the Verilator build about 2.7), six offset points 70, four deskew points 31, three level points 31, three model points 16 and the logic bench 6.2. A first CI run of commit d5a984e gave the same figures, but its reset test failed on a stop handler lost when the benches' child runner was shared, which 059ceed mends. The commit after 059ceed changes only the README, `doc/link_budget.rst`, `doc/design_review.rst` and reasons in `signoff/pending`.

A lane point characterises the blocks at its corner, trains the logic on the model at its own distance, measures the serialisers' delay against the bench sources at its corner and level, and then runs one transient on the trained codes. The neighbours' drivers are one driver unit scaled to the drive word behind the real predriver, fed at the full rate from bench sources that lead by that delay, and their receive coils end in 200 ohm resistors. The other lanes' samplers, group B's clock buffers and the other comparators' `track` pins are their input capacitances, taken from the same run's clock-path table. The victim's path and the clock path, both interpolators and both windows included, are transistors (1,133 FinFETs at ss and ff, 1,134 at tt with the clock comparator's preset device). The lane transient runs at a charge tolerance of 1e-13 C, with every other ngspice tolerance at its default. Where training ends with its data step out of levels, the lane runs on the codes that the logic left in its registers and prints `training_done = 0`. Any other ending of the training fails the point.

The eyes at the sampler data input at 43 um in `doc/eye_typical.png`, `doc/eye_slow.png` and `doc/eye_fast.png` were plotted with `python3 -m lane.plot_eye` from the waveforms of the CI run of commit f4a8b38, on the cells and codes of that time (levels 12, 14 and 11), not on the present comparator and driver.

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

The whole sign-off, as CI runs it, is `bash .ci/run`, which ends with the list of open items and its own wall time. One bench at one corner runs with `signoff sim signoff/slice.toml BENCH --corner ss -j 1` (benches `lane`, `model`, `logic`, `offset`, `deskew`, `levels` and `reset`). `make budget` characterises the blocks at tt, ss and ff and writes `doc/link_budget.rst` with the hold rules at every level and distance, taking the worst trimmed residual from the offset bench of the last sign-off run in `build/signoff`. The logic bench also runs by hand on a folder of tables, for example `python3 benches/logic.py --tables tests/cases/char_tables_tt`. The design benches of the blocks run by hand: `python3 benches/rx_cmp_bench.py --corner ss`, `python3 benches/tx_drv_bench.py --corner ss`, and the decks in `benches/` with `make sim DECK=benches/tb_clk_window.sp`. `make crossed` writes the headers of the crossed corners (slow and cold, fast and hot at low supply, passives against transistors) that the block benches were run at once.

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
| `tools/` | the corner header and wire-load writers, and the child runner that the benches share |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheets, link budget, design review, design notes, eye plot |
| `tests/` | unit tests, the logic's testbenches in `tests/rtl/`, the model's smoke testbench in `tests/model/`, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
