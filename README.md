# Inductive-coupling die-to-die data slice on ASAP7

This IP carries eight single-ended data bits at 8 Gb/s each and a forwarded 4 GHz clock between two stacked dies, through stacked coil pairs on a 50 um pitch, with no contact between the dies. It is a pre-layout design on the ASAP7 predictive FinFET PDK at 0.70 V +-5% and 0 to 100 C. The transmitter turns each data transition into a current pulse in its coil through a series-capacitor driver with 15 power levels. The receiving coil sees the derivative of that current as a voltage doublet, and a hysteresis comparator with offset trim turns the first lobe of each doublet back into NRZ. The forwarded clock takes the same path through its own coil pair, is split into quadrature and deskewed by a 32-code phase interpolator, and clocks half-rate samplers and a 1:8 demultiplexer that hand eight bits per lane to the logic at 1 GHz.

```
transmitting die                                      | receiving die
 d[3:0] 4 x 2 Gb/s                                    |
  -> tx_ser4 -> tx_drv -> TX coil ~~ M(d) ~~ RX coil -> rx_cmp -> rx_samp x2 -> rx_demux -> q[7:0] at 1 GHz
      ^ group A/B phases  ^ drive[5:0]                |          ^ trim[4:0]  ^ ck, ckb     ^ ck2, ck1
 clock lane, 1010 on group A phases                   |
  -> tx_ser4 -> tx_drv -> TX coil ~~ M(d) ~~ RX coil -> rx_cmp -> clk_quad -> clk_pi x2 -> clk_buf -> lanes
                                                      |                         ^ codes c and c+14
```

The nine coils lie in one row, D0 D1 D2 D3 CK D4 D5 D6 D7. Even positions launch on group A phases and odd positions half a UI later on group B phases, so that a neighbour's pulse reaches a victim while the victim holds its state.

## Results

All lane figures are from the CI run of `signoff run signoff/slice.toml` (bench `lane`, schematic), with victim D2 at trim code 16 and the phase code that the bench chose. Coupling figures are from the coil model.

| Row of the specification | Limit | Result | Corner and conditions | Source | Status |
|---|---|---|---|---|---|
| PRBS7 through the coils, errors | 0 of at least 127 bits | 0 errors in 136 bits | tt, 43 um, two aggressors, 8 Gb/s, level 15 | schematic, bench `lane` | met |
| PRBS7 through the coils, every corner | 0 errors | tt: 0 in 136 bits; ss: no data out of the comparator; ff: not measured yet | 43 um, two aggressors | schematic, bench `lane` | not met |
| Sampling window at the sampler data input | at least 56 ps at ss | ss: no eye; tt: 110.3 ps (eye 115.8 ps less a 5.5 ps aperture) | 43 um | schematic, bench `lane` | not met |
| Energy per bit at the level for 15 um | at most 1.2 pJ/bit | 0.277 pJ/bit at level 7, with 0 errors in 136 bits | tt, 15 um | schematic, bench `lane` | met |
| Energy per bit at 43 um, level 15 | (reported) | 0.655 pJ/bit | tt, 43 um | schematic, bench `lane` | reported |
| PRBS7 with wire loads doubled | 0 errors | 0 in 136 bits, window 104.6 ps | tt, 43 um | schematic, bench `lane` | reported |
| 16 Gb/s at 43 um | 0 errors (stretch) | the word clock does not toggle at an 8 GHz forwarded clock | tt | schematic, bench `lane` | not met |
| 59 um with eight neighbours | 0 errors (stretch) | no data out of the comparator; the link budget has no voltage window at 59 um | every corner | schematic, bench `lane` | not met |
| Comparator doublet with a second lobe above the hysteresis (design review R3) | no flip-back | 0 of 6 flipped back with blanking, 6 of 6 without | tt | schematic, `benches/rx_cmp_bench.py` | met at tt |
| Comparator residual offset after trim | at most 12 mV | offset bench not built | | | not built |
| Deskew step and range | at most 6 ps over at least 125 ps at ss | 5.86 ps over 135.2 ps at tt, 7.70 ps over 130.9 ps at ss, nominal devices only | clock path | schematic, `benches/clk_sweep.py` | not met |
| Training time and lowest level, four distances | at most 4,000 word clocks | model and logic not built | | | not built |
| Estimated BER at 43 um | at most 1e-12 | model not built | | | not built |
| Model agreement on the sampling window | within 20% | model not built | | | not built |
| Logic bench, reset test, flow | as locked | logic not built | | | not built |

M/Ltx of the chosen coils is 0.668, 0.283, 0.125 and 0.061 at 15, 28, 43 and 59 um (coil model, `doc/datasheet_coil.rst`). The eye at the sampler data input at the typical corner is in `doc/eye_typical.png`, plotted by `lane/plot_eye.py` from the CI run's waveform.

Figures marked *schematic* come from ngspice on the xschem netlists with estimated wire loads. The coupling figures come from the coil model. Nothing here is from a layout: the slice has none yet.

The lane bench still sets its own codes. The trim comes from the comparator's two trip codes (`lane/trim.py`), the power level from the link budget (`lane/run.py`, table `LEVELS`), and the phase code from a short run of the same lane that places the sampling clock at the centre of the eye at the sampler input. The training logic that is to find these codes on the real-number model is not built yet. The coil pair is the channel, and its capacitance is the pad load: no bump or pad is modelled. To keep a lane point within the CI's time, the neighbours' drivers are fed at the full rate straight from bench sources, their receive coils end in 200 ohm resistors (the value of a comparator's bias resistors), and group B's sampler clock pins are taken as their measured 0.6 fF each. The victim's own path, the clock path and group A's clock loads are all transistors.

Every open item is listed, with its reason, in `signoff/pending`, which CI prints.

## Running it

You need the ASAP7 PDK under `$PDK_ROOT`, ngspice 45, xschem, Python 3.11 with the packages of `requirements.txt`, GNU make, and the sign-off command `signoff`. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has passed every check that is not on the pending list, and is not signed off.

Set up and run the lane at the typical corner (43 um, two aggressors, 8 Gb/s), which prints its figures:

```
python3 -m pip install -r requirements.txt
make lane
```

Run the project's tests, which build every netlist first:

```
make test
```

The whole sign-off, as CI runs it, is `bash .ci/run`. It runs twelve lane points of about 25 to 60 minutes of CPU each, and takes about 70 minutes on eight cores.

## Contents

| Path | What it holds |
|---|---|
| `xschem/cells/` | leaf cells as xschem schematics, with the reason for each size beside the device |
| `xschem/devices/` | the project's device symbols for the PDK's FinFETs and for scaled resistors and capacitors |
| `spice/` | the hand-written levels above the leaf cells (`tx_drv`, `rx_demux`, `tx_lane`, `rx_lane`, `rx_clock`) |
| `model/` | the coil model, the link budget, the power-level and phase-code decodes |
| `lane/` | the lane bench, its measurements and its trim and aperture searches |
| `benches/` | design benches of the blocks, plain ngspice decks |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheets, link budget, design review, design notes, eye plot |
| `tests/` | unit tests, with their inputs in `tests/cases/` |
