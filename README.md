# tempest-receiver: 915 MHz low-noise converter on SKY130

This is the RF front end of a microcontroller's sub-GHz receiver: a differential wide-band LNA with combined active and indirect feedback, whose output current is commutated by a stacked double-balanced mixer into poly-resistor loads, followed by a source-follower IF buffer. It is matched to 50 ohm through its feedback, with no input inductor, and is DC-coupled from its pins. A constant-gm bias powers every block up and down, an LO buffer drives the switches or parks them, and a continuous-time comparator with a small sequencer checks the whole chain in production with a 1 MHz tone and no RF instruments. The LNA and the mixer, which form the core, are drawn in Magic.

```
 50 ohm port -- balun (bench) --+-- RFP --+-----+   +-------+         +-----------+
                                +-- RFN --| lna |===| mixer |== IF_I ==| if_buffer |== IFP/IFN -- 10k || 2p
                                          +-----+   +-------+         +-----------+       |
                                             ^         ^  ^                               v
 LOP/LON (bench) ---> lo_buffer -------------|---------+  |                          comparator --> CMP
                        ^   ^                |            |                               |
 EN ------------------> bias ----------------+------------+-------------------------------+
 PARK, PARK_STATE <---- sequencer (VCCD, sky130_fd_sc_hd) <---- CMP, SYNC, CLK, RST_N, START
```

## Results

The figures below come from the sign-off run inside `.ci/run` in a clean clone of commit 246f086, which ended SIGNOFF OPEN for `lnc` and SIGNOFF PASS for `lna` and `mixer`. In that run every bench simulates the LNA and the mixer from their extracted layouts (Magic, capacitance only, with each transistor's fingers joined) and the other four blocks from their schematics with estimated wire loads. The corners are tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C, high R and C), ss_hot (1.62 V, 85 C, high R and C) and ff_hot (1.98 V, 85 C, low R and C).

Conversion gain is 20 log10 of the 4 MHz differential IF amplitude over the 919 MHz amplitude at the balun's 50 ohm port node, over exactly 1 us. Where the input is not matched, the port node carries less than half the source EMF, so the conversion bench also prints the gain referred to EMF/2 (`cg_emf_db`), which is what a 50 ohm cascade would see.

| figure | bench | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| conversion gain, 919 MHz RF, 915 MHz LO (dB) | conversion | >= 14 | 25.89 | 26.32 | 26.84 | 24.69 |
| conversion gain referred to EMF/2 (dB) | conversion | | 23.46 | 22.68 | 23.54 | 22.36 |
| conversion gain 2 to 3 us after enable (dB) | wakeup | >= 14 | 25.89 | 26.32 | 26.84 | 24.69 |
| worst S11, 0.8 to 1.0 GHz (dB) | sparam | <= -9 | -11.41 | -9.06 | -9.63 | -10.36 |
| LNA noise figure at 915 MHz (dB) | noise | <= 5 | 3.74 | 3.58 | 4.66 | 4.10 |
| converter DSB noise figure, estimate from .noise (dB) | noise | | 5.06 | 4.84 | 5.87 | 5.61 |
| LNA IIP3, 905 and 925 MHz (dBm) | iip3 | >= -12 | -7.01 | -12.46 | -8.68 | -2.69 |
| wake-up to 1 % of final current and IF common mode (ns) | wakeup | <= 2000 | 1282 | 1696 | 1644 | 894 |
| active VDDA current (mA) | conversion | <= 10 at tt | 7.02 | | | |
| powered-down VDDA current (uA) | powerdown | <= 1 at ff_hot | | | | 0.020 |
| self-test verdict | selftest | 1 | 1 | 1 | 1 | 1 |
| self-test verdict, 16 mismatch samples | selftest | 1 in each | 1 in all 16 | | | |
| differential step overshoot (%) | stability | <= 20 | 3.9 | 2.1 | 2.6 | 7.3 |
| common-mode step overshoot (%) | stability | <= 20 | 3.5 | 2.4 | 3.1 | 4.7 |
| bias start-up to 1 % (ns) | startup | <= 1000 | 41 | 62 | 56 | 31 |
| mixer drawn alone: conversion gain (dB) | conversion (`mixer.toml`) | >= 14 | 26.16 | 26.53 | 27.12 | 25.04 |

The IIP3 at ss_cold misses the specification's -12 dBm and is listed in `signoff/pending`, with the attempts in `doc/failures.rst`. The stretch IIP3 of -5 dBm is met only at ff_hot. At one crossing outside the locked corners (ff, 85 C, 1.62 V, high R and C) S11 and the LNA noise figure miss their limits, as `doc/crossings.rst` shows, and both are listed in `signoff/pending` with their cause. The model, the sequencer's own bench and flow, the model's dead-bias fault entry, the logic fault and the datasheet are not built yet and are listed there too.

### Schematic against extracted

The rows that the specification judges both on transistors and on the extracted core were also run on the schematic of the same commit, with `signoff sim signoff/lnc.toml BENCH --corner CORNER --schematic`. Each cell gives schematic / extracted.

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| conversion gain (dB) | 26.19 / 25.89 | 26.57 / 26.32 | 27.16 / 26.84 | 25.06 / 24.69 |
| worst S11 (dB) | -12.19 / -11.41 | -10.29 / -9.06 | -10.69 / -9.63 | -10.60 / -10.36 |
| LNA noise figure (dB) | 3.64 / 3.74 | 3.43 / 3.58 | 4.51 / 4.66 | 4.03 / 4.10 |
| LNA IIP3 (dBm) | -7.05 / -7.01 | -12.67 / -12.46 | -9.00 / -8.68 | -2.86 / -2.69 |

Extraction costs S11 most. The drawn input stage adds about 60 fF to each of its X nodes, and in trials on the extracted netlist each femtofarad between the two sides there cost about 0.04 dB of S11 at ss_cold, where the worst S11 is now only 0.06 dB inside the limit.

### Self-test threshold

The comparator's threshold is set by a 1 to 20 mirror under its input pair and sits near half the parked IF amplitude. The table takes V_TH from the `comparator` bench and the parked peaks from the `selftest` bench of the same run. The margins use three sigma of threshold and parked offset together from the 16 mismatch samples at tt: V_TH had a sigma of 3.2 mV, and the parked offset 8.3 mV in state A and 4.9 mV in state B, so three sigma together is 27 mV. The worst parked offset over the samples was 19.2 mV. Every margin is to be at least 20 mV for a good part and 40 mV for a silent chain.

| corner | V_TH (mV) | parked peak, state A (mV) | parked peak, state B (mV) | V_TH over the smaller peak | peak - V_TH - 3 sigma (mV) | V_TH - 3 sigma (mV) |
|---|---|---|---|---|---|---|
| tt | 173 | 369 | 368 | 0.47 | 169 | 146 |
| ss_cold | 160 | 408 | 400 | 0.40 | 213 | 133 |
| ss_hot | 194 | 422 | 422 | 0.46 | 201 | 168 |
| ff_hot | 188 | 302 | 302 | 0.62 | 87 | 162 |

The pair runs near weak inversion, so V_TH grows with temperature like a PTAT voltage, while the parked IF is lowest at ff_hot. The ratio is therefore above half at ff_hot and below it at ss_cold. The project's rows `comparator_threshold`, `comparator_threshold_mismatch` and `selftest_offset` in `signoff/lnc.toml` hold these figures in CI.

### Noise estimate

ngspice has no periodic noise analysis, so the converter's DSB noise figure (`nf_dsb_db`) is an estimate from two `.noise` runs in which every device's share is written out. The first takes the front end (balun and LNA) at 915 MHz through the balun, with the switches parked, and gives F - 1 of the front end. The second takes the IF output at 4 MHz with the switches parked and a 100 ohm differential source at 290 K on the pins, and gives the noise of everything outside the LNA and the source (mixer loads, followers, bias) over the source's. Commutation brings each RF sideband of the source down with (2/pi)^2, while the front end's own noise is taken as white over the LO harmonics and the IF side is not converted, so

    F_DSB = 1 + (pi^2 / 8) (F_front_end - 1 + N_IF / N_source)

The estimate leaves out the switches' noise while they change state and counts the front end's noise at every LO harmonic. It is not a measured or simulated figure of the converting circuit.

## Drawn blocks

Both cells are drawn by short Magic Tcl scripts in `layout/` with the kit's device generators, and pass Magic's and KLayout's DRC and netgen's LVS in `signoff run signoff/lna.toml` and `signoff/mixer.toml`. Every port is labelled on metal in the top cell. Magic's extraction gives one instance per finger, which made a conversion run six times longer, so `make extracted` joins each transistor's fingers (`tools/merge_fingers.py`) and every bench simulates that netlist. It keeps every extracted capacitor, and sign-off holds it to the schematic.

| cell | size (um) | wiring capacitance (fF) |
|---|---|---|
| lna | 85.7 x 152.6 | 639 |
| mixer | 132.5 x 70.1 | 522 |

The LNA's input NMOS and PMOS pairs are single interdigitated rows of two-finger units in ABBA order with a dummy at each end, inside a substrate ring and an n-well ring. The output pair and the replica pair are cross-coupled quads with dummy islands at the row ends, and the feedback, degeneration and RDEG resistors sit in arrays with a dummy on each side. The two halves are mirrored about the centre line, which leaves INP and INN at 143 and 142 fF and XP and XN at 62 and 61 fF of wiring. The mixer's four switches are two rows of six two-finger units, ABABAB over its mirror, so all four share one centroid, with VSS dummies at the row ends and a substrate ring around the quad. The loads sit side by side between dummies, and the three filter capacitors in one row with C3 between C1 and C2.

![LNA layout](doc/images/lna_layout.png)

![Mixer layout](doc/images/mixer_layout.png)

The pictures are made by `make images` (`tools/layout_png.py`, KLayout) from the built layouts.

## Getting started

You need the SKY130 PDK under `$PDK_ROOT` (`sky130A`), xschem, Magic, KLayout, ngspice 45 with XSPICE and Icarus co-simulation, Icarus Verilog, Python 3 with NumPy, and `signoff`, the project's sign-off command. `signoff` judges every figure against the specification's limits. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Build everything and run the conversion bench at the typical corner:

    make main

Run the measurement tests and the whole sign-off, as CI does:

    make test

`make test` runs `signoff run` on `signoff/lnc.toml` (the whole converter), `signoff/lna.toml` and `signoff/mixer.toml` (the drawn blocks) side by side, and tags each line with the configuration's name. Two targets run outside CI. `make crossings` runs each block's shortest bench at nine crossings of process, supply, temperature and R and C that the locked corners leave out, and writes `doc/crossings.rst`. `make images` redraws the layout pictures.

## Layout of the project

| folder | contents |
|---|---|
| `xschem/` | leaf cells: bias, lna, mixer, lo_buffer, if_buffer, comparator |
| `layout/` | Magic scripts of the drawn cells, lna and mixer |
| `spice/` | hand-written netlists above them: `core` (lna and mixer), `lnc` (the whole converter), estimated wire loads outside the drawn cells |
| `rtl/` | the self-test sequencer |
| `benches/` | ngspice testbenches, and the bench models (balun, LO source, IF load, tester fixture) |
| `lncmeas/` | measurement code that the benches' post steps run (tones, settling, intercepts, overshoot, noise shares) |
| `tools/` | finger merge of the extraction, the crossings run and the layout pictures |
| `signoff/` | the sign-off configurations, the locked limits and the list of open items |
| `doc/` | design review, design failures, crossings |
| `tests/` | tests of the measurement code and the finger merge, test inputs and planted faults |

## CPU time

The whole `.ci/run` of the results above took 17 min 53 s on eight cores, with the three configurations side by side (lnc's spec check 924 s, its two faults 128 s). Wall time of each bench's ngspice run at tt (powerdown at ff_hot) in that run, with eight runs sharing eight cores, so each is close to its CPU time:

| bench | seconds |
|---|---|
| wakeup (two transients) | 889 |
| conversion | 325 |
| iip3 (two transients) | 143 |
| selftest | 74 |
| stability | 31 |
| comparator | 11 |
| sparam, noise, startup, powerdown | under 5 each |
| conversion in `mixer.toml` | 357 |

The long transients use a maximum time step of 20 ps (conversion, wakeup) and 4 ps (iip3). The comparison below ran each deck at tt on the schematic with its old step (5 ps, 5 ps and 2 ps) and with the new one, both on commit b245d3c's circuits in one session, with `signoff sim signoff/lnc.toml BENCH --corner tt`. No figure moved by more than 0.004 dB or 0.05 %. The times are from a shared machine and show the ratio only.

| bench | figure | old step | new step | time, old step (s) | time, new step (s) |
|---|---|---|---|---|---|
| conversion | cg_db | 26.189 | 26.187 | 264 | 224 |
| conversion | idd_ma | 6.9246 | 6.9252 | | |
| conversion | if_cm_v | 1.4081 | 1.4080 | | |
| wakeup | cg_2us_db | 26.189 | 26.187 | 1036 | 752 |
| wakeup | t_wake_ns | 1219.7 | 1219.2 | | |
| iip3 | iip3_dbm | -7.045 | -7.048 | 226 | 108 |
| iip3 | im3_slope | 3.396 | 3.395 | | |
