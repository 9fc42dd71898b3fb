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

The project is judged by the machine's sign-off command, `signoff`, which the project needs as a tool. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. The slice is not signed off. The last whole runs, of commit f3d7df4 and of e600e0e, which changes only text after it, ended `SIGNOFF OPEN` after 5,285 s and 4,981 s, which means that every check passed except those in `signoff/pending`, and that list still holds binding rows: training and the lowest level at 15 and 59 um, the error-free energy run at 15 um, the logic bench, and the project's own rows on the `track` fall margin at ss and ff, the highest level that holds at tt and ff and the interpolator's step at tt and ff. The planted short-blanking fault and a core too small to place the logic are not caught. Each reason is in `signoff/pending`, which CI prints. The whole runs before it on a slower host, two of commit 124c577 and one of 207bd40, ended `SIGNOFF FAIL`, because a flow ran past its time-out, and the run of 207bd40 took 7,464 s, over the 120 minutes that CI allows, as the run paragraph under Results gives. No whole run of f3d7df4 was made on that host.

The comparator now has a degenerated linear stage ahead of its hysteresis latch and a resistor trim DAC. It meets its targets at every corner (trim step 2.75 to 2.84 mV, worst residual 3.2 to 3.6 mV over 30 seeds, sigma_n 1.2 to 1.6 mV, k at 27 ps 1.04 to 1.59, Vhys 23 to 27 mV), both hold rules and the error-rate estimate at ss. Its weakness is a lobe that finds it on its side already: the stage's recovery after that lobe trips it the other way, so a lane that misses one lobe, or powers up in the wrong state, follows every later lobe inverted. That holds back 15 um at tt and ff, the level deck from the high power-up state and most of the logic bench's failures.

## Results

Lane figures are from ngspice on the xschem netlists with estimated wire loads (schematic), victim D2 with D1 and D3 of the other group and D4 beside the clock coil as aggressors, each timed by its own serialiser's delay measured at the corner, 8 Gb/s, 128 PRBS7 bits, on the trims, levels and phase code that the logic trained on the model at the same corner and distance. At ss the victim's comparator, bias and samplers carry the offset bench's worst seed. Training and error-rate figures come from the real-number model, whose tables the same bench characterised from the transistor blocks at that corner. The flow's figures come from the stock OpenROAD flow on the logic. No figure comes from a layout of the analog blocks: the slice has none.

Every figure below comes from the local whole sign-off run of commit 5e94cd8 (`bash .ci/run` on a clean clone with an empty HOME). The whole runs of commits f3d7df4 and e600e0e gave the same figures, as far as their values were compared with this table. Every row figure of that run equals the one that the run of commit 00a2bde gave, where both ran; the flow and the 15 um energy point entered the configuration between them. At 15 um the training fails in its framing step, and the lane runs on the codes it left.

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| PRBS7 through the coils, 43 um, two aggressors | 0 errors in at least 127 bits | 0 in 128 (level 12, code 26) | 0 in 128 (level 15, code 14) | 0 in 128 (level 8, code 5) | schematic, bench `lane` | met |
| Sampling window at the sampler data input, 43 um | at least 56 ps at ss | 112.23 ps | 104.74 ps | 114.93 ps | schematic, bench `lane` | met |
| Model against transistors on the window, 43 um | within 20% | 4.06% | 10.16% | 1.85% | model and schematic, bench `lane` | met |
| `track` fall after the latest regenerated decision, 43 um | at least 19.9 ps (own row) | 23.09 ps | 14.35 ps | 8.99 ps | schematic, bench `lane` | missed at ss and ff |
| Model's place in the eye against the transistors', 43 um | within one code (own row) | 0.59 | 0.63 | 0.02 | model and schematic, bench `lane` | met |
| Energy per bit at the level trained for 15 um | at most 1.2 pJ/bit, error-free | 0.59 pJ/bit with 48 errors in 128 (level 4, code 3, framing failed) | | | schematic, bench `lane` | energy met, errors missed |
| Energy per bit at 43 um | printed | 1.35 pJ/bit | 2.60 pJ/bit | 0.94 pJ/bit | schematic, bench `lane` | reported |
| Training time, 15 / 28 / 43 / 59 um | at most 4,000 word clocks | failed / 1,295 / 1,904 / failed | 1,312 / 1,651 / 1,872 / failed | failed / 1,872 / 1,724 / 1,872 | model, bench `model` | missed at 15 and 59 um |
| Lowest passing level, 15 / 28 / 43 / 59 um | 1 to 15 | 0 / 4 / 12 / 0 | 4 / 11 / 15 / 0 | 0 / 6 / 8 / 14 | model, bench `model` | missed at 15 and 59 um |
| Estimated BER at 43 um, 2 ps rms per edge | at most 1e-12 at ss | 1.11e-26 | 2.53e-16 | 1.43e-11 | model, bench `model` | met |
| Comparator residual offset after the two-pass trim, 30 seeds | at most 12 mV (4 mV own row) | 3.18 mV | 3.44 mV | 3.61 mV | schematic, bench `offset` | met |
| Comparator offset before trim | reported | 9.99 mV | 8.51 mV | 9.12 mV | schematic, bench `offset` | reported |
| Tail and bias headroom, least Vds - Vdsat | at least 50 mV (own row) | 142.5 mV | 53.3 mV | 166.7 mV | schematic, bench `offset` | met |
| Hold margin (Vhys - \|Xres\|) / sigma_n, worst seed | at least 7.03 (own row) | 16.25 | 16.11 | 19.74 | schematic, bench `offset` | met |
| Training hold margin (Vhys - 2 steps - \|Xres\|) / sigma_n, worst seed | at least 4.5 (own row) | 11.96 | 12.42 | 15.28 | schematic, bench `offset` | met |
| Highest level that holds at 43 um from both power-up states | 15 (own row) | 10 | 15 | none | schematic, bench `levels` | missed at tt and ff |
| Deskew step and range, nominal and five seeds | at most 6 ps over at least 125 ps (ss locked, tt and ff own rows) | 9.34 ps, 130.4 ps | 5.61 ps, 134.7 ps | 9.70 ps, 127.5 ps | schematic, bench `deskew` | step missed at tt and ff |
| Logic bench on the model | 0 failures, calibration failure flagged | 95 failed checks in 92 of 177 runs, flagged | | | logic and model, bench `logic` (Verilator) | failures missed, flag met |
| Reset test, output bits unknown after reset | 0, with at least 1 bit checked | 0 of 220 | | | logic, bench `reset` (Icarus) | met |
| Flow: routing violations, derate, worst setup and hold slack | 0, at least 5%, at least 0 ps | 0 violations, 5%, setup 244.73 ps (slow) and 379.51 ps (fast), hold 24.63 ps (slow) and 17.89 ps (fast) | | | logic, bench `flow` | met |
| 16 Gb/s at 43 um (stretch) | 0 errors | no figure: 8 word-clock edges where 16 are due | | | schematic, bench `lane` | not met |
| 59 um with eight neighbours (stretch) | 0 errors | 0 in 128 (level 15, code 20, data step out of levels) | | | schematic, bench `lane` | met |

The same rows with every local net's wire load doubled (0.30 fF), beside the nominal ones:

| Row | Wire load | tt | ss | ff | Source |
|---|---|---|---|---|---|
| PRBS7, 43 um | x1 | 0 in 128 | 0 in 128 | 0 in 128 | schematic, bench `lane` |
| | x2 | 0 in 128 (code 23) | 4 in 128 (code 11) | 0 in 128 (code 3) | schematic, bench `lane` |
| Sampling window, 43 um | x1 | | 104.74 ps | | schematic, bench `lane` |
| | x2 | | 101.38 ps | | schematic, bench `lane` |
| Model agreement, 43 um | x1 | 4.06% | 10.16% | 1.85% | model and schematic, bench `lane` |
| | x2 | 6.93% | 14.79% | 3.41% | model and schematic, bench `lane` |
| `track` fall margin, 43 um | x1 | 23.09 ps | 14.35 ps | 8.99 ps | schematic, bench `lane` |
| | x2 | 25.19 ps | 15.66 ps | 4.31 ps | schematic, bench `lane` |
| Energy at the level for 15 um | x1 | 0.59 pJ/bit, 48 errors | | | schematic, bench `lane` |
| | x2 | no figure: training failed in framing, then no output crossing | | | schematic, bench `lane` |
| Comparator residual offset, 30 seeds | x1 | 3.18 mV | 3.44 mV | 3.61 mV | schematic, bench `offset` |
| | x2 | 3.33 mV | 2.92 mV | 3.72 mV | schematic, bench `offset` |
| Deskew step and range | x1 | | 5.61 ps, 134.7 ps | | schematic, bench `deskew` |
| | x2 | | 5.95 ps, 135.2 ps | | schematic, bench `deskew` |

The binding rows move little with the wire load, except the ss lane, which makes 4 errors at the code that its own training chose, and the ff point's fall margin, which falls from 8.99 to 4.31 ps.

The error-rate estimate is the link model's, at the level and code that the logic trained at 43 um, with 2 ps rms of random jitter on every edge, the comparator's input noise from `.noise` at the corner, the larger of the training's worst trimmed residual and the 4 mV residual bound, and the second-lobe residues of the driver's measured doublets through the coil matrix, over the data patterns that can occur. It counts a lobe that misses its trip point, a rest state that noise flips in a listening half UI, a decision lost when `track` falls before it, and a sampling error. A run of 128 bits on transistors proves no low error rate, and ngspice's devices are silent in transient.

`doc/link_budget.rst` gives both hold rules at every level, distance and corner. It was generated by `model/link_budget.py` (the script behind `make budget`) on the tables that the `model` bench characterised and the offset bench's residuals, both from the local run of commit 00a2bde.

The local whole run of commit 5e94cd8, a clean clone with an empty HOME on 8 cores (a comparator bench and the top's testbenches ran beside its `faults` check), ended `SIGNOFF OPEN` with exit 0 after 4,807 s (80 minutes). Its `make test` passed 787 unit tests after the logic's lint, its testbenches, the model's smoke test and the Icarus against Verilator check, in about 5 minutes with the install. Its `spec` check passed 30 of 39 items in 2,539 s, with every miss on the pending list, and its `faults` check caught three of the four planted faults in 2,052 s: `trim_dac_sign` (a trim DAC bit wired with the wrong sign) through `offset_seeds`, `trim_rail_done` (the trim search's low rail read reporting done instead of fail) through `logic_calibration_failure`, and `floorplan_small` (a core for 85% utilization, which the router leaves with 2 violations) through `flow_routing`. `blanking_short` does not move `ber_estimate` (pending). The fifth fault, `floorplan_unplaceable` (a core for 93% utilization, which global placement can't fit), entered the configuration after that run; in the CI run of commit b13e4f7, where it was the only floorplan fault, the flow bench exited with an error before routing, which the sign-off command counts as no catch, and that run ended `SIGNOFF FAIL` (3,484 s), so it is listed as not caught. The local whole run of commit 3de1d53, the same way on 8 cores with no other job, ended `SIGNOFF OPEN` with exit 0 after 4,923 s (82 minutes), with 788 unit tests passed, `spec` 30 of 39 items in 2,748 s with the same figures as the run of 5e94cd8, and `faults` 3 of 5 in 1,929 s: `floorplan_unplaceable` and `blanking_short` not caught, both on the pending list. The commits after it change only text: this README, two commit names in the design notes, the reasons of two rows of `signoff/pending` that gate nothing, the datasheet's pin table and the Training logic page's row of `pi_code_o`. The run is over the 60 minutes that the project keeps to: the rows' benches take about 320 CPU minutes (ten lane points 124, the flow 82 on four threads, six offset points 51, four deskew points 22, three level decks 20, three model points 15 and the logic bench 6.4), and the floorplan fault reruns the flow for about 34 minutes after the rows. `make test` runs its testbenches on every core, the top's testbench in four parts. The benches print their own CPU time, as above. Two whole runs of commit 124c577, each a clean clone with an empty HOME on 8 cores with no other job, were made on a host that took about 1.7 times the CPU minutes for the same work (a model point 8.1 to 9.4 against about 5, the detailed router's first two passes 33 and 35 against 20.9 and 21.6). Both ended `SIGNOFF FAIL` with exit 1. In the first (7,462 s) the flow bench ran past its 50-minute time-out in `spec`, so the six flow rows had no figure and the floorplan faults could catch nothing. In the second (7,270 s) `spec` passed 30 of 39 items in 3,934 s with the figures of the results table, the flow taking 2,936 s of its 3,000 (128.1 CPU minutes against 82), and in `faults` the flow of `floorplan_small` ran past the time-out after three of its router's seven passes, so that fault was not caught. `make test` passed 788 unit tests in both. The run of commit 207bd40 was made the same way on that slower host, with the points of one corner sharing their characterisation and Verilator build and the flow bench's time-out at 60 minutes. It ended `SIGNOFF FAIL` with exit 1 after 7,464 s. `make test` passed 802 unit tests in about 5.5 minutes with the install. `spec` passed 30 of 39 items in 3,532 s with the figures of the results table, every miss on the pending list, and the flow bench took 2,934 s and 133.2 CPU minutes with the same violation counts and slacks. The other rows' benches took 278 CPU minutes (ten lane points 139.3, six offset points 72.4, four deskew points 32.4, three level decks 31.2, the logic bench 2.2 and three model points 0.23). `faults` gave 2 of 5 in 3,602 s and ended `ERROR`: `trim_dac_sign` and `trim_rail_done` were caught, `blanking_short` and `floorplan_unplaceable` were not, as listed, and the sign-off command stopped the fault run of `floorplan_small` at its own 60-minute limit, which the bench's time-out does not change, with the router in its fourth pass after 7,993, 962 and 685 violations. The other four faults ended within 12 minutes. The run of commit f3d7df4, where the detailed router takes global routing's pin access and stops after four passes, was made the same way (a clean clone, an empty HOME, 8 cores, no other job) on a host that was not timed against the two above. It ended `SIGNOFF OPEN` with exit 0 after 5,285 s (88 minutes): `make test` passed 802 unit tests in about 5 minutes with the install, `spec` passed 30 of 39 items in 2,865 s with the figures of the results table, and `faults` caught 3 of 5 in 2,131 s, `floorplan_small` with 15 violations after the router's four passes (its flow 2,128 s and 114.2 CPU minutes), while `blanking_short` and `floorplan_unplaceable` were not caught, as listed. In `spec` the flow bench started 9 minutes in and was the last job to end, after 2,295 s and 92.7 CPU minutes, and the other rows' benches took about 270 CPU minutes (ten lane points 149.9, six offset points 66.1, four deskew points 27.6, three level decks 25.1, the logic bench 1.7 and three model points 0.29). The run of commit e600e0e, made the same way on the same host, also ended `SIGNOFF OPEN` with exit 0, after 4,981 s (83 minutes), with 802 unit tests passed, `spec` 30 of 39 items in 2,692 s with the same figures, and `faults` 3 of 5 in 2,052 s, `floorplan_small` again caught with 15 violations (its flow 2,050 s and 111.0 CPU minutes). Both runs are over the 60 minutes that the project keeps to.

A lane point characterises the blocks at its corner, trains the logic on the model at its own distance, measures the serialisers' delay against the bench sources at its corner and level, and then runs one transient on the trained codes. The neighbours' drivers are one driver unit scaled to the drive word behind the real predriver, fed at the full rate from bench sources that lead by that delay, and their receive coils end in 200 ohm resistors. The other lanes' samplers, group B's clock buffers and the other comparators' `track` pins are their input capacitances, taken from the same run's clock-path table. The victim's path and the clock path, both interpolators and both windows included, are transistors. The lane transient runs at a charge tolerance of 1e-13 C, with every other ngspice tolerance at its default. Where training ends with its data step out of levels, or fails in its framing step after its level and centre are set, the lane runs on the codes that the logic left in its registers and prints `training_done = 0`. Any other ending of the training fails the point.

The review plots in `doc/` were made with `make plots RUN=<run folder>` (`tools/plot_margins.py`) from the local run of commit 00a2bde, whose figures the run of 5e94cd8 repeats: the bathtub at 43 um from the model at each corner with the transistor lane's window marked (`bathtub_43um.png`), the training trace and the shmoo of the logic on the model at tt (`training_trace_tt.png`, `shmoo_tt.png`), the eyes at the sampler data input at tt, ss and ff (`eye_typical.png`, `eye_slow.png`, `eye_fast.png`), the comparator's sensitivity (`sensitivity.png`) and the level deck's residues (`level_residue.png`). The coil coupling plot comes from the link budget's script.

## Logic and model

The training logic is synthesisable SystemVerilog in `rtl/` (top `slice_logic`, register map and status codes in `rtl/slice_pkg.sv`), described for its users in `doc/logic.rst`. It trims every comparator with the transmitters idle and every `track` held high, raises the clock level until the forwarded clock counts right, trims the data comparators again with the clock running and every window clocked, finds the lowest data level whose eye holds a run of four even codes on every lane, searched from codes 0, 8, 16 and 24, and whose centre survives every data trim moved by two steps, sets the code five codes above the lower end of the run that every lane passes (its middle when the run is shorter than ten codes), and aligns the words of the eight lanes with a framing word. Every step has its own time-out (240, 720, 240, 1,500, 700 and 100 word clocks, 3,500 in all against 4,000). The stock flow's synthesis gives 22,953 cells and 3,077 flip-flops (1,008 of them with a reset), and the routed design 23,365 cells without taps, fill and decap. Verilator's lint runs clean with `-Wall`, and six Icarus testbenches in `tests/rtl/` pass in `make test`.

The real-number model `model/sv/slice_model.sv` has one task for each block along the signal path: drivers, the coil matrix, comparators with a front-end pole fitted to the sensitivity curve, trip points at every trim code, blanking and the receive window, the clock path of every code to each group's samplers, the samplers with their aperture, and the demultiplexer. Its tables come from `model/characterise.py`, which simulates the transistor blocks at the corner of the bench that calls it (about 4 to 5 CPU minutes) and writes them into that run's own folder. The lane, model and logic points of one corner and wire load share one characterisation and one Verilator build through `build/cache`, whose keys hold every input, and each point copies them into its own folder. `model/sv_tables.py` writes the model's include file from that folder alone and refuses a table that is missing, garbled, unstamped or of another corner. `model/link.py` is the link model of the error-rate estimate. It counts a lobe that misses its trip point, a rest state that noise flips in a listening half UI, a decision lost when `track` falls before it and a sampling error, each printed with its assumptions. Every closed-loop run is compiled with Verilator, and `make test` trains once in both Verilator and Icarus and checks that the verdict and every trained code agree.

Three benches close the loops, each at the corner that signoff gives it. `model` characterises the blocks and trains the logic on the model at 15, 28, 43 and 59 um with every lane active and comparator offsets of up to 12 mV (the offset bench's worst before trim over its seeds is 8.5 to 10.0 mV), then estimates the error rate at 43 um. A distance where training did not end done, with fail clear and every lane's bits matching, prints level 0 and 4,001 word clocks. `logic` runs 59 cases of the logic on the model, each on three fixed seeds, among them a comparator beyond the trim range, stuck lanes, a clock that never starts, the eye at every code, face-down dies, random divider states and a time-out in every step. `lane` characterises, trains at its own distance and corner, and runs the transistor lane on the codes that the logic found.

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
