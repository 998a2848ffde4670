# tempest-receiver: 915 MHz low-noise converter on SKY130

This is the RF front end of a microcontroller's sub-GHz receiver: a differential wide-band LNA with combined active and indirect feedback, whose output current is commutated by a stacked double-balanced mixer into poly-resistor loads, followed by a source-follower IF buffer. It is matched to 50 ohm through its feedback, with no input inductor, and is DC-coupled from its pins. A zero-temperature-coefficient reference biases every block and powers it up and down, two static inputs set the LNA's output current for low power or high linearity, an LO buffer drives the switches or parks them, and a continuous-time comparator with a small sequencer checks the whole chain in production with a 1 MHz tone and no RF instruments. The LNA and the mixer, which form the core, are drawn in Magic.

```
 50 ohm port -- balun (bench) --+-- RFP --+-----+   +-------+         +-----------+
                                +-- RFN --| lna |===| mixer |== IF_I ==| if_buffer |== IFP/IFN -- 10k || 2p
                                          +-----+   +-------+         +-----------+       |
                                             ^         ^  ^                               v
 LOP/LON (bench) ---> lo_buffer -------------|---------+  |                          comparator --> CMP
                        ^   ^                |            |                               |
 EN, ISET1, ISET0 ----> bias ----------------+------------+-------------------------------+
 PARK, PARK_STATE <---- sequencer (VCCD, sky130_fd_sc_hd) <---- CMP, SYNC, CLK, RST_N, START
```

## Getting started

You need the SKY130 PDK, xschem, Magic, netgen, KLayout, ngspice with XSPICE and Icarus co-simulation (d_cosim), Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts, Python 3 with NumPy, and `signoff`, the project's sign-off command. The versions installed on the machine that ran the figures of this revision are listed below.

| tool | version | used for |
|---|---|---|
| ngspice | 45, with KLU | every bench |
| xschem | 3.4.7 | leaf-cell netlists, schematic pictures |
| Magic | 8.3 revision 629 | layout scripts, extraction and DRC |
| netgen | 1.5.321 | LVS |
| KLayout | 0.30.8 | DRC, layout pictures |
| Icarus Verilog | 13.0 (stable) | the sequencer inside the benches, the model, the logic bench |
| Yosys | 0.69+post | synthesis in the sequencer's flow |
| OpenROAD | 26Q2 | the sequencer's flow |
| Python | 3.11.7 | measurement code, tools and tests |
| NumPy | 2.4.6 | measurement code |

The Makefile takes the PDK from `$PDK_ROOT` and falls back to `/opt/pdk` (the kit is `$PDK_ROOT/sky130A`). The sequencer's flow needs `$FLOW_HOME`, the `flow` folder of OpenROAD-flow-scripts, and `flow/run` stops when it is unset. `.ci/run` sets `PDK_ROOT=/opt/pdk` and `FLOW_HOME=/opt/orfs/flow` when they are unset, so outside CI you must export `FLOW_HOME` yourself before `make flow` or `make test`:

    export FLOW_HOME=/opt/orfs/flow

`signoff` judges every figure against the specification's limits. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Build everything and run the conversion bench at the typical corner:

    make main

The build writes the leaf netlists, the bench decks of the other settings, the sequencer for d_cosim, both layouts and their merged extractions, and then runs `signoff sim signoff/lnc.toml conversion --corner tt` with the LNA and the mixer extracted. In a fresh clone of commit f25384f, the last commit before the zero-TC bias, `time make main` took 5 min 4 s (4 min 57 s of CPU), nearly all of it in ngspice, and ended with these lines:

    signoff sim signoff/lnc.toml conversion --corner tt
    conversion tt: idd_a=-0.0070245, ifp_i=1.4036, ifn_i=1.4029, ifp_o=0.75931, ifn_o=0.75874, idd_ma=7.0245, if_cm_v=1.4032, sink_vds_v=0.75903, cg_db=25.892, port_mv=2.3878, if_mv=47.053, cg_emf_db=23.457
    row conversion_gain, met on the schematic: 25.8918 dB (at least 14) at tt
    row active_current, met on the schematic: 7.02452 mA (at most 10) at tt
    Not a sign-off. Schematic of bias, lo_buffer, if_buffer, comparator; runs in build/signoff/lnc.sim.conversion/spec

The last line names the cells that came from their schematics, so the LNA and the mixer were extracted.

On commit c4c8817 the same command stops at the LNA's extraction with the line below, because the committed LNA layout is still drawn for the circuit before this revision and has neither the setting switches nor the ports SEL_B and SEL_C that the schematic of commit 109b462 added. It stopped there after 9 s.

    FAIL  lna: the layout does not match the schematic: the port SEL_B has no label on a drawn shape of the top cell; the port SEL_C has no label on a drawn shape of the top cell

Run the measurement tests and the whole sign-off, as CI does:

    make test

`make test` runs `signoff run` on `signoff/lnc.toml` (the whole converter), `signoff/lna.toml` and `signoff/mixer.toml` (the drawn blocks) side by side, and tags each line with the configuration's name. `signoff/lnc.toml` also runs the model bench, the sequencer's logic bench and its OpenROAD flow.

These targets run outside CI:

| target | what it does | needs |
|---|---|---|
| `make records` | the model's gain across the band and two-tone IM3 at every corner, into `doc/records.rst` | |
| `make flow` | the sequencer's flow alone, into `build/flow/` | OpenROAD-flow-scripts under `$FLOW_HOME` |
| `make plots` | the datasheet's curves from the benches at tt and the model records, into `doc/images/` | matplotlib, not installed on this machine |
| `make images` | the layout pictures | KLayout |
| `make schematics` | the lna and mixer schematic pictures | xvfb-run, not installed on this machine, and ImageMagick |
| `make crossings` | each block's shortest bench at nine crossings of process, supply, temperature and R and C that the locked corners leave out, into `doc/crossings.rst` | |

## Bias and bias-current setting

The bias holds a 16.6 kohm poly resistor at the gate voltage of a low-threshold NMOS diode near its zero-temperature-coefficient point (0.778 V) through an error amplifier. Its unit current of about 47 uA therefore follows the resistor to first order and hardly moves with temperature or supply. The start-up bench on the schematic of commit 109b462 gave 48.7 uA at tt, 45.3 uA at ss_cold, 41.5 uA at ss_hot and 54.6 uA at ff_hot. The start-up injects into the error amplifier's output while EN is high and no core current flows, and the planted dead-bias fault moves that device's drain to VBP.

The specification names a beta-multiplier bias. The converter no longer uses one, because its current went as 1 / (mu R^2), 60 % of its typical value at ss_cold and 163 % at ff_hot, which made the LNA's input impedance grow about as R squared and starved the output pair at ss_cold (R4.1 to R4.3 in `doc/design_review.rst`). The LNA's hand analysis is in `doc/lna_design.rst`.

ISET1 and ISET0 select the bias-current setting. They are CMOS inputs on VDDA, like EN. The bias decodes them into SEL_B and SEL_C, which switch the source resistors of the LNA's output pair, and holds both low while EN is low.

| ISET1 | ISET0 | setting | SEL_B | SEL_C | output pair |
|---|---|---|---|---|---|
| 0 | 1 | nominal, the default | 1 | 0 | MSB bypasses RL |
| 0 | 0 | low power | 0 | 0 | RL in series with RS, 28 % of the nominal current |
| 1 | 0 | high linearity | 1 | 1 | MSC adds RH in parallel with RS, 1.47 times the nominal current |
| 1 | 1 | high linearity, as 1 0 | 1 | 1 | as 1 0 |

The input stage, the mixer loads and the LO drive are the same in every setting. The LO drive is not cut in low power, because most of the LO buffer's current charges the switch gates, which a weaker driver does not reduce (`doc/lna_design.rst`, section Settings). The setting is static. The sequencer never changes it, and the self-test runs in the nominal setting.

The locked rows judge the nominal setting only. The other settings have their own rows in `signoff/lnc.toml`, each judged at tt and at the corner that bounds it, and a change of setting while enabled is judged by `setting_change` and `setting_change_cmp_edges`. None of these rows has run in a sign-off run yet, so no figure of the other settings is given here.

## Results

The corners are tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C, high R and C), ss_hot (1.62 V, 85 C, high R and C) and ff_hot (1.98 V, 85 C, low R and C). Conversion gain is 20 log10 of the 4 MHz differential IF amplitude over the 919 MHz amplitude at the balun's 50 ohm port node, over exactly 1 us. Where the input is not matched, the port node carries less than half the source EMF, so the conversion bench also prints the gain referred to EMF/2 (`cg_emf_db`), which is what a 50 ohm cascade would see.

### Schematic of commit 109b462

The circuit of this revision has so far been run on its schematic only, with every block from its schematic and estimated wire loads, in the nominal setting. The runs used `signoff sim signoff/lnc.toml BENCH --corner CORNER --schematic --samples 0` on commit 109b462. The bias start-up device changed in commit a48ad1a, which moves only the start-up time. A blank cell is a corner at which the bench was not run, and the wakeup, balun, logic and flow benches were not among these runs.

| figure | bench | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| conversion gain, 919 MHz RF, 915 MHz LO (dB) | conversion | >= 14 | 25.78 | 26.13 | 25.92 | 24.75 |
| worst S11, 0.8 to 1.0 GHz (dB) | sparam | <= -9 | -18.02 | -14.83 | -11.02 | -23.63 |
| LNA noise figure at 915 MHz (dB) | noise | <= 5 | 3.60 | 3.09 | 4.76 | 3.95 |
| LNA IIP3, 905 and 925 MHz (dBm) | iip3 | >= -12 | -10.54 | -10.98 | | |
| VDDA current, LO running (mA) | idd | <= 10 | 7.07 | 5.76 | 5.80 | 8.80 |
| IF common mode (V) | conversion | | 1.399 | 1.277 | 1.269 | 1.536 |
| follower sink drain voltage (V) | conversion | | 0.757 | 0.561 | 0.613 | 0.958 |
| powered-down VDDA current (uA) | powerdown | <= 1 at ff_hot | | | | 0.116 |
| differential step overshoot (%) | stability | <= 20 | 4.1 | 2.8 | 2.3 | 6.2 |
| common-mode step overshoot (%) | stability | <= 20 | 3.8 | 3.2 | 2.9 | 4.2 |
| bias start-up to 1 % (ns) | startup | <= 1000 | 157 | 309 | 293 | 98 |
| comparator threshold V_TH (mV) | comparator | 80 to 240 | 172.6 | 159.7 | 194.6 | 186.0 |
| self-test verdict | selftest | 1 | 1 | | | |
| parked IF peak, state A and state B (mV) | selftest | | 496 and 496 | | | |
| model minus transistors, conversion gain (dB) | model | <= 1 | 0.09 | | | |
| enable to model gain within 1 dB of final (ns) | model | <= 2000 | 1656 | | | |

The VDDA current limit of 10 mA is the specification's at tt and a project row (`active_current_corners`) at the other corners. Centring the LNA's input impedance (130 + j3 ohm differential at tt, against 169 - j25 ohm on the schematic before) improves S11 at every corner. The IIP3 at ss_cold rises from -12.67 to -10.98 dBm on the schematic, while at tt it falls from -7.05 to -10.54 dBm, because the replica's shorter degeneration narrows its linear range. The stretch IIP3 of -5 dBm is therefore met at neither of the two corners run. The load drop across the mixer loads at tt (VDDA less the IF common mode) is 1.80 - 1.399 = 0.40 V. At tt V_TH is 0.35 of the parked peak rather than near half of it. The selftest bench ran at tt only, so the self-test margins below have not been recomputed for this circuit.

### Last sign-off run, commit 0e8cf7c

The tables below come from the sign-off run inside `.ci/run` in a clean clone of commit 0e8cf7c with an empty HOME (run B), on the circuit before this revision, with the constant-gm bias and the input devices at L = 0.15 um. Run B's transistor figures equal those of the earlier run on commit 246f086 to the last printed digit. It ended SIGNOFF PASS for `lna` and `mixer`, and SIGNOFF FAIL for `lnc` on one error: the dead-bias model fault stopped the model bench at ss_cold, which has since been repaired (`doc/failures.rst`), and no row's figure depends on it. In that run every bench simulated the LNA and the mixer from their extracted layouts (Magic, capacitance only, with each transistor's fingers joined) and the other four blocks from their schematics with estimated wire loads.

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
| model conversion gain (dB) | model | | 26.03 | 26.41 | 26.97 | 24.92 |
| model minus transistors, conversion gain (dB) | model | <= 1 | 0.14 | 0.09 | 0.13 | 0.22 |
| enable to model gain within 1 dB of final (ns) | model | <= 2000 | 1018 | 1450 | 1326 | 646 |
| sequencer bench failures | logic | 0 | 0 | | | |
| unknown outputs after reset | logic | 0 | 0 | | | |
| route violations, setup and hold slack slow / fast (ns) | flow | 0, >= 0 | 0, 29.91 / 0.684 slow, 31.27 / 0.210 fast | | | |

In run B the IIP3 at ss_cold missed the specification's -12 dBm. It stays in `signoff/pending` until an extracted run meets it, and `doc/failures.rst` records the attempts and the fix. The stretch IIP3 of -5 dBm was met only at ff_hot. At one crossing outside the locked corners (ff, 85 C, 1.62 V, high R and C) S11 and the LNA noise figure missed their limits in the crossings run of `doc/crossings.rst`, and both are listed in `signoff/pending` with their cause. The datasheet is `doc/datasheet.rst`.

#### Schematic against extracted

The rows that the specification judges both on transistors and on the extracted core were also run on the schematic of the same commit, with `signoff sim signoff/lnc.toml BENCH --corner CORNER --schematic`. Each cell gives schematic / extracted.

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| conversion gain (dB) | 26.19 / 25.89 | 26.57 / 26.32 | 27.16 / 26.84 | 25.06 / 24.69 |
| worst S11 (dB) | -12.19 / -11.41 | -10.29 / -9.06 | -10.69 / -9.63 | -10.60 / -10.36 |
| LNA noise figure (dB) | 3.64 / 3.74 | 3.43 / 3.58 | 4.51 / 4.66 | 4.03 / 4.10 |
| LNA IIP3 (dBm) | -7.05 / -7.01 | -12.67 / -12.46 | -9.00 / -8.68 | -2.86 / -2.69 |

Extraction costs S11 most. The drawn input stage adds about 60 fF to each of its X nodes, and in trials on the extracted netlist each femtofarad between the two sides there cost about 0.04 dB of S11 at ss_cold, where the worst S11 was then only 0.06 dB inside the limit.

#### Self-test threshold

The comparator's threshold is set by a 1 to 20 mirror under its input pair, and in run B it sat near half the parked IF amplitude. The table takes V_TH from the `comparator` bench and the parked peaks from the `selftest` bench of run B. The margins use three sigma of threshold and parked offset together from the 16 mismatch samples at tt: V_TH had a sigma of 3.2 mV, and the parked offset 8.3 mV in state A and 4.9 mV in state B, so three sigma together is 27 mV. The worst parked offset over the samples was 19.2 mV. Every margin is to be at least 20 mV for a good part and 40 mV for a silent chain.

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

## Model

`model/lnc.sv` is a real-number SystemVerilog model of the converter that follows the chain's equation

    CG = A_balun * G_LNA * eta * (2/pi) * |Z_L(f_IF)| * A_IF

where A_balun is the balun's step-up from the port node to the LNA's pins, G_LNA the LNA's differential transconductance into the switches, eta the share of that current that the commutating switches deliver, 2/pi the commutation factor (1 with the switches parked), Z_L the mixer's load of R_L in parallel with C_L, and A_IF the followers' gain. The RF input is the complex envelope of the port voltage about the LO, so an IF of a few megahertz needs a step of only 0.25 ns. The front end's frequency response is one resonance fitted to the LNA block's gain across 0.8 to 1.0 GHz, and the LNA carries a third-order term, Y = X (1 - |X|^2 / V_IIP3^2), that `make records` fits. The bias starts after a dead time and a first-order lag once EN rises, and the LNA and the followers settle behind it with their own lags. The model also gives the supply current and IF common mode with EN low and high, and the comparator's output in the parked state. A dead bias, an open switch in either parked state, a comparator output that is low or unknown while the bias is dead, and a parked gain scaled in either state are parameters, which the logic bench uses. The defaults are the tt parameters of the `make records` run that `doc/records.rst` names.

The `model` bench (`python3 -m lncmeas.model`) simulates each block alone at the corner through signoff's header and cells, with the LNA and mixer extracted, and never uses the whole converter for a parameter:

| block run | deck | parameters |
|---|---|---|
| bias from power-down, and from an enabled start kicked into the running state by 20 uA into VBN for 200 ns | `benches/model/bias.sp` | whether it starts, dead time, lag, bias voltages for the other runs |
| LNA from the port through the balun, and from the tester's fixture, into the parked switches, AC | `lna_ac.sp` | A_balun, G_LNA across the band, parked transconductance at 1 MHz, resting current |
| parked mixer load and followers, AC from current sources | `load.sp` | R_L, C_L, A_IF, IF common mode |
| mixer with the LO buffer and the bench LO, driven by current sources for the LNA's drains | `mixer.sp` | eta |
| LNA and followers after a bias step | `lna_wake.sp` | LNA and follower lags, powered-down common mode |
| comparator ramp at the IF common mode | `comparator.sp` | V_TH |

It writes the parameters, runs `model/bench.sv` in Icarus with one model started enabled and one from power-down, and then runs the conversion bench's deck on the whole converter. `cg_error_db` is the magnitude of the model's conversion gain minus the transistors', and `gain_settle_ns` is the time after EN until the model's gain stays within 1 dB of the gain of the enabled-start model. If the bias never starts, the gain stays at zero, and `gain_settle_ns` is the record's 6000 ns after EN, a lower bound that the bench says is one. Such a converter has no working state to compare, so the bench then skips the whole converter and prints no `cg_error_db`, which leaves `model_agreement` unmeasured and failed. The CI bench leaves out the third-order term, which would move the gain at -40 dBm by under 0.01 dB.

`make records` runs the `model_records` bench at every corner. It adds a two-tone run of the LNA alone at -39 and -33 dBm for the third-order term and runs `model/records.sv`, which sweeps the RF from 0.8 to 1.0 GHz with the IF held at 4 MHz and raises two tones at 919 and 921 MHz in 3 dB steps. `doc/records.rst` holds the figures of the last run, failures too.

## Self-test sequencer

The sequencer (`rtl/sequencer.sv`) parks the mixer in state A after START, discards one SYNC period, checks eight windows of 250 ns on both SYNC edges, does the same in state B, and then sets DONE with PASS or FAIL. If SYNC never arrives, a watchdog ends the test 512 CLK periods (31.4 us) after START with DONE and FAIL. The longest good sequence in the bench took 177 periods, and a new START restarts the count.

`tb/sequencer_tb.sv` runs the RTL around the model in Icarus with the tester's 1 MHz tone, SYNC and a 16.3 MHz CLK, and prints one line per case with the expected and the seen verdict. It covers a good part at five CLK phases, an open switch in each state, a dead bias with CMP low and with CMP unknown, a parked gain halved in one state, a missing SYNC, and START and reset in mid-sequence. Throughout every case it checks that PARK and PARK_STATE step through state A and then state B and that no flag rises before DONE. A halved parked gain puts the model's parked peak at 185.6 mV against a V_TH of 172.9 mV, inside the self-test's 20 mV margin, so that case only checks that the test ends with exactly one flag (it ends with PASS in both states). The self-test therefore catches a loss of parked gain only beyond about 6.6 dB at tt. `tb/sequencer_reset_tb.sv` starts every register unknown and counts the outputs that are x or z in reset and after its release. `tb/run` runs both, as the `logic` bench.

`flow/run` (`make flow`, about three minutes) takes the sequencer through the stock OpenROAD-flow-scripts flow for sky130hd: Yosys with its built-in slang front end, floorplan, placement, clock tree and detailed routing. The flow repairs timing at the slow (`ss_100C_1v60`) and fast (`ff_n40C_1v95`) Liberty views with a hold margin of 0.1 ns. The kit's sky130_fd_sc_hd views are tt at 1.80 V (25 and 100 C), ss at -40 C from 1.28 to 1.76 V and at 100 C at 1.40 and 1.60 V, and ff at -40 C from 1.56 to 1.95 V and at 100 C at 1.65 and 1.95 V. The slow view lies just outside the supply and temperature ranges (1.60 V, 100 C). The fast view lies inside both ranges (1.95 V, -40 C), 30 mV under the top of the supply range, because the kit has no view above 1.95 V. The clock period is 40 ns, a third shorter than the tester's 61.35 ns (16.3 MHz), and the port delays are a fifth of it. OpenSTA then times the routed design once per corner with only that corner's Liberty loaded, the extracted parasitics and a 5 % early and late derate. The flow's `make lvs` fails as installed, and the sequencer's LVS is not run.

## Drawn blocks

Both cells are drawn by short Magic Tcl scripts in `layout/` with the kit's device generators, and in run B they passed Magic's and KLayout's DRC and netgen's LVS in `signoff run signoff/lna.toml` and `signoff/mixer.toml`. The committed LNA layout is still that of run B (input devices at L = 0.15 um) and has no setting switches, so on commit c4c8817 signoff refuses its extraction. Every port is labelled on metal in the top cell. Magic's extraction gives one instance per finger, which made a conversion run six times longer, so `make extracted` joins each transistor's fingers (`tools/merge_fingers.py`) and every bench simulates that netlist. It keeps every extracted capacitor except, in the LNA, Magic's count of metal 4 over metal 3 inside each MIM, which the MIM model already holds (`--remove-mim-overlap`, set by the Makefile variable `MIM_OVERLAP_lna`). The mixer keeps that count, because signoff refuses the corrected mixer netlist, which holds 139.1 fF of wiring, under half of the 522.5 fF that Magic finds. Sign-off holds the merged netlist to the schematic.

| cell | size (um) | wiring capacitance (fF) |
|---|---|---|
| lna | 85.7 x 152.6 | 639 |
| mixer | 132.5 x 70.1 | 522 |

The sizes and wiring figures are those of the layouts in run B, with Magic's MIM overlap counted.

The LNA's input NMOS and PMOS pairs are single interdigitated rows of two-finger units in ABBA order with a dummy at each end, inside a substrate ring and an n-well ring. The output pair and the replica pair are cross-coupled quads with dummy islands at the row ends, and the feedback, degeneration and RDEG resistors sit in arrays with a dummy on each side. The two halves are mirrored about the centre line, which leaves INP and INN at 143 and 142 fF and XP and XN at 62 and 61 fF of wiring. The mixer's four switches are two rows of six two-finger units, ABABAB over its mirror, so all four share one centroid, with VSS dummies at the row ends and a substrate ring around the quad. The loads sit side by side between dummies, and the three filter capacitors in one row with C3 between C1 and C2.

![LNA layout](doc/images/lna_layout.png)

![Mixer layout](doc/images/mixer_layout.png)

The pictures are made by `make images` (`tools/layout_png.py`, KLayout) from the built layouts.

## Layout of the project

| folder | contents |
|---|---|
| `xschem/` | leaf cells: bias, lna, mixer, lo_buffer, if_buffer, comparator |
| `layout/` | Magic scripts of the drawn cells, lna and mixer |
| `spice/` | hand-written netlists above them: `core` (lna and mixer), `lnc` (the whole converter), estimated wire loads outside the drawn cells |
| `rtl/` | the self-test sequencer |
| `model/` | the real-number model and its two Icarus testbenches (model bench, long records) |
| `tb/` | the sequencer's self-checking bench and reset test |
| `flow/` | the sequencer's OpenROAD flow script, configuration and constraints |
| `benches/` | ngspice testbenches, the model's block runs (`benches/model/`), and the bench models (balun, LO source, IF load, tester fixture) |
| `lncmeas/` | measurement code that the benches' post steps run (tones, settling, intercepts, overshoot, noise shares), and the model bench |
| `tools/` | finger merge of the extraction, netlist comparison, the crossings and records runs, and the pictures and curves |
| `signoff/` | the sign-off configurations, the locked limits and the list of open items |
| `doc/` | datasheet, LNA design note, design review, design failures, crossings, model records |
| `tests/` | tests of the measurement code, the finger merge and the netlist comparison, test inputs and planted faults |

## CPU time

The whole `.ci/run` of the results above (run B) took 29 min 35 s on eight cores, with the three configurations side by side and other simulations sharing the machine for part of it (lnc's spec check 1297 s, its four faults 456 s). The model bench then ran the conversion deck unchanged after its block runs, 350 s a corner and again under the dead-bias fault, so it now starts a shortened copy of that deck beside its block runs, which takes about 2 minutes a corner in all. With that change the `.ci/run` on commit 997eb20 passed in 28 min 30 s on an otherwise idle machine (lnc's spec check 1326 s, its faults 356 s). The bench now also skips the whole converter when the bias never starts, which shortens the dead-bias model fault (`doc/failures.rst`). Wall time of each bench's ngspice run at tt (powerdown at ff_hot) in the earlier run on commit 246f086 unless the row says otherwise, with eight runs sharing eight cores, so each is close to its CPU time:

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
| model, from `signoff sim signoff/lnc.toml model --corner tt` alone, block runs beside the shortened whole converter | 125 |
| flow, in run B, two threads | 161 |
| logic, in run B | 65 |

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
