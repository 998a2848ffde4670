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

The build writes the leaf netlists, the bench decks of the other settings, the sequencer for d_cosim, both layouts and their merged extractions, and then runs `signoff sim signoff/lnc.toml conversion --corner tt` with the LNA and the mixer extracted. In a fresh clone of commit 400a518, `time make main` took 3 min 3 s (2 min 41 s of CPU), nearly all of it in ngspice, while a sign-off run shared the machine. It ended with these lines:

    signoff sim signoff/lnc.toml conversion --corner tt
    conversion tt: idd_a=-0.0080847, ifp_i=1.3674, ifn_i=1.3667, ifp_o=0.72718, ifn_o=0.7266, vdda_v=1.8, idd_ma=8.0847, if_cm_v=1.3671, sink_vds_v=0.72689, load_drop_v=0.43292, cg_db=25.694, port_mv=2.6881, if_mv=51.781, cg_emf_db=24.288
    row conversion_gain, met on the schematic: 25.6943 dB (at least 14) at tt
    row active_current, met on the schematic: 8.084723 mA (at most 10) at tt
    row active_current_corners, met on the schematic: 8.084723 mA (at most 10) at tt
    Not a sign-off. Schematic of bias, lo_buffer, if_buffer, comparator; runs in build/signoff/lnc.sim.conversion/spec

The last line names the cells that came from their schematics, so the LNA and the mixer were extracted.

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
| `make crossings` | the benches at 46 points of process, supply, temperature and R and C outside the locked corners, with the aims for S11, noise figure and cold IIP3, into `doc/crossings.rst` (14 minutes on commit 247e597) | |
| `make density` | the current density of every DC branch of the drawn blocks at ff_hot, into `doc/current_density.rst` | KLayout's Python module |

## Bias and bias-current setting

The bias holds a 16.6 kohm poly resistor at the gate voltage of a low-threshold NMOS diode near its zero-temperature-coefficient point (0.778 V) through an error amplifier. Its unit current of about 47 uA therefore follows the resistor to first order and hardly moves with temperature or supply. The start-up bench of run C (see Results) gave 48.7 uA at tt, 45.3 uA at ss_cold, 41.5 uA at ss_hot and 54.6 uA at ff_hot. The start-up injects into the error amplifier's output while EN is high and no core current flows, and the planted dead-bias fault moves that device's drain to VBP.

The specification names a beta-multiplier bias. The converter no longer uses one, because its current went as 1 / (mu R^2), 60 % of its typical value at ss_cold and 163 % at ff_hot, which made the LNA's input impedance grow about as R squared and starved the output pair at ss_cold (R4.1 to R4.3 in `doc/design_review.rst`). The LNA's hand analysis is in `doc/lna_design.rst`.

ISET1 and ISET0 select the bias-current setting. They are CMOS inputs on VDDA, like EN. The bias decodes them into SEL_B and SEL_C, which switch the source resistors of the LNA's output pair, and holds both low while EN is low.

| ISET1 | ISET0 | setting | SEL_B | SEL_C | output pair |
|---|---|---|---|---|---|
| 0 | 1 | nominal, the default | 1 | 0 | MSB bypasses RL |
| 0 | 0 | low power | 0 | 0 | RL in series with RS, 45 % of the nominal current |
| 1 | 0 | high linearity | 1 | 1 | MSC adds RH in parallel with RS, 1.47 times the nominal current |
| 1 | 1 | high linearity, as 1 0 | 1 | 1 | as 1 0 |

The input stage, the mixer loads and the LO drive are the same in every setting. The LO drive is not cut in low power, because most of the LO buffer's current charges the switch gates, which a weaker driver does not reduce (`doc/lna_design.rst`, section Settings). The setting is static. The sequencer never changes it, and the self-test runs in the nominal setting.

The locked rows judge the nominal setting only. The other settings have their own rows in `signoff/lnc.toml`, each judged at tt and at the corner that bounds it, and a change of setting while enabled is judged by `setting_change` and `setting_change_cmp_edges`. The figures below come from run C (see Results).

| row | limit | figure | corner | status |
|---|---|---|---|---|
| `active_current_low_power` (mA) | <= 5.22 | 7.11 | tt | missed, listed in `signoff/pending` |
| `conversion_gain_low_power` (dB) | >= 14 | 18.24 / 17.58 | tt / ff_hot | met |
| `s11_low_power` (dB) | <= -9 | -15.63 / -13.32 | tt / ss_cold | met |
| `nf_low_power` (dB) | <= 5 | 4.77, and 6.33 at ss_hot (printed only) | tt | met at tt |
| `lna_stability_dm_low_power`, `_cm_` (%) | <= 20 | 3.4, 2.5 | ff_hot | met |
| `iip3_high_linearity` (dBm) | >= -5 | -9.18, and no figure at ss_cold (IM3 slope 3.52) | tt | missed, listed |
| `active_current_high_linearity` (mA) | <= 10 | 8.90 | tt | met |
| `conversion_gain_high_linearity` (dB) | >= 14 | 29.21 | ss_hot | met |
| `load_drop_high_linearity` (V) | <= 0.70 | 0.55 | ss_hot | met |
| `lna_stability_dm_high_linearity`, `_cm_` (%) | <= 20 | 8.8, 5.8 | ff_hot | met |
| `powerdown_current_high_linearity` (uA) | <= 1 | 0.19 | ff_hot | met |
| `setting_change` (ns) | <= 2000 | 51.6 / 53.2 / 52.8 / 50.6 | tt / ss_cold / ss_hot / ff_hot | met |
| `setting_change_cmp_edges` | 0 | 0 | every corner | met |

The low-power current row cannot be met while the input stage keeps its current, which draws 4.7 mA of the 8.08 mA nominal at tt. The high-linearity intercept is set by the replica and the loop gain, which no setting changes. `doc/failures.rst` records the attempts on both. The setting-change bench runs with the switches parked. With the LO running (`setting_change_lo`, `signoff sim signoff/lnc.toml setting_change_lo --corner tt` on commit 400a518, extracted core) the change settled in 51.56 ns at tt, against 51.60 ns parked in run C, and CMP did not move.

## Results

The corners are tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C, high R and C), ss_hot (1.62 V, 85 C, high R and C) and ff_hot (1.98 V, 85 C, low R and C). Conversion gain is 20 log10 of the 4 MHz differential IF amplitude over the 919 MHz amplitude at the balun's 50 ohm port node, over exactly 1 us. Where the input is not matched, the port node carries less than half the source EMF, so the conversion bench also prints the gain referred to EMF/2 (`cg_emf_db`), which is what a 50 ohm cascade would see.

### Run C, commit 400a518

The tables below come from `signoff run signoff/lnc.toml` on commit 400a518 (run C), 14 min 11 s on eight cores with nothing else running for most of it, and from `signoff run` of `signoff/lna.toml` and `signoff/mixer.toml` on the same tree. lnc ended SIGNOFF OPEN with spec 42 of 44 and faults 4 of 4, and both failed rows are listed in `signoff/pending`. lna and mixer ended SIGNOFF PASS. Every bench simulated the LNA and the mixer from their extracted layouts (Magic, capacitance only, fingers joined) and the other four blocks from their schematics with estimated wire loads.

| figure | bench | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| conversion gain, 919 MHz RF, 915 MHz LO (dB) | conversion | >= 14 | 25.69 | 25.89 | 25.59 | 24.79 |
| conversion gain referred to EMF/2 (dB) | conversion | | 24.29 | 24.09 | 22.65 | 23.87 |
| conversion gain 2 to 3 us after enable (dB) | wakeup | >= 14 | 25.69 | 25.89 | 25.59 | 24.79 |
| worst S11, 0.8 to 1.0 GHz (dB) | sparam | <= -9 | -15.30 | -13.10 | -9.76 | -18.45 |
| LNA noise figure at 915 MHz (dB) | noise | <= 5 | 3.65 | 3.14 | 4.86 | 4.01 |
| converter DSB noise figure, estimate from .noise (dB) | noise | | 4.77 | 4.20 | 6.14 | 5.28 |
| LNA IIP3, 905 and 925 MHz (dBm) | iip3 | >= -12 | -9.77 | -10.38 | -10.00 | -8.90 |
| wake-up to 1 % of final current and IF common mode (ns) | wakeup | <= 2000 | 671 | 891 | 925 | 513 |
| VDDA current, LO running (mA) | conversion | <= 10 | 8.08 | 6.62 | 6.59 | 9.90 |
| IF common mode (V) | conversion | | 1.367 | 1.249 | 1.239 | 1.502 |
| follower sink drain voltage (V) | conversion | | 0.727 | 0.535 | 0.585 | 0.926 |
| load drop, VDDA less the mixer's IF nodes (V) | conversion | | 0.43 | 0.37 | 0.38 | 0.48 |
| powered-down VDDA current (uA) | powerdown | <= 1 at ff_hot | | | | 0.114 |
| self-test verdict | selftest | 1 | 1 | 1 | 1 | 1 |
| self-test verdict, 16 mismatch samples | selftest | 1 in each | 1 in all 16 | | | |
| differential step overshoot (%) | stability | <= 20, and 15 in the project's margin row | 4.0 | 2.6 | 2.1 | 6.3 |
| common-mode step overshoot (%) | stability | <= 20, and 15 | 3.8 | 3.0 | 2.8 | 4.4 |
| bias start-up to 1 % (ns) | startup | <= 1000 | 157 | 309 | 293 | 98 |
| bias unit current (uA) | startup | | 48.7 | 45.3 | 41.5 | 54.6 |
| comparator threshold V_TH (mV) | comparator | 80 to 240 | 172.6 | 159.7 | 194.6 | 186.0 |
| model conversion gain (dB) | model | | 25.86 | 26.03 | 25.73 | 25.01 |
| model minus transistors, conversion gain (dB) | model | <= 1 | 0.17 | 0.14 | 0.14 | 0.23 |
| enable to model gain within 1 dB of final (ns) | model | <= 2000 | 511 | 708 | 700 | 368 |
| sequencer bench failures | logic | 0 | 0 | | | |
| unknown outputs after reset | logic | 0 | 0 | | | |
| route violations, setup and hold slack slow / fast (ns), 40 ns clock | flow | 0, >= 0 | 0, 29.91 / 0.684 slow, 31.27 / 0.210 fast | | | |

The VDDA current limit of 10 mA is the specification's at tt and a project row (`active_current_corners`) at the other corners, where ff_hot draws 9.90 mA. Every locked row is met at every corner with the drawn core extracted. The stretch IIP3 of -5 dBm is met at no corner, because the replica's linear range and the loop gain set the intercept (`doc/lna_design.rst`). The noise figure at ss_hot is 4.86 dB extracted against 4.57 dB on the schematic (`signoff sim ... noise --corner ss_hot --schematic` on commit 6a53f23), the largest cost of the layout among the rows. `make crossings` on commit 247e597 (`doc/crossings.rst`) ran the grid of 46 points. Its misses against the aims are listed in `signoff/pending`: S11 at 85 C, 1.62 V, high R (worst -9.55 dB at sf, aim -10), the noise figure at the same points (worst 4.86 dB, aim 4.8), 10.16 mA at ff, -40 C, 1.98 V, low R, and no IIP3 figure at the cold, low-R points, where the IM3 slope leaves the bench's range. The mixed-supply self-test and powered-down runs passed. The datasheet is `doc/datasheet.rst`.

#### Self-test threshold

The comparator's threshold is set by a poly resistor between the sources of its input pair, four lengths of the bias resistor, and by a 1 to 2 mirror under the pair (`doc/comparator_design.rst`). The self-test sees its dynamic threshold, the smallest 1 MHz parked peak that trips it, rather than the static V_TH of a slow ramp. The table takes the dynamic threshold from the `comparator` bench (`signoff sim signoff/lnc.toml comparator --corner C --samples 0`, LNA and mixer extracted, working tree on top of commit 45f96b1) and the parked peaks from the `selftest` bench of run C. The margins use three sigma of threshold and parked offset together from the 16 mismatch samples at tt. The dynamic threshold had a sigma of 8.5 mV, and the parked offset 7.6 mV in state A and 6.0 mV in state B in run C, so three sigma together is 34.3 mV. Every margin is to be at least 20 mV for a good part and 40 mV for a silent chain.

| corner | dynamic threshold (mV) | parked peak, smaller state (mV) | threshold over the peak | peak - threshold - 3 sigma (mV) | threshold - 3 sigma (mV) |
|---|---|---|---|---|---|
| tt | 197.0 | 463 | 0.43 | 231.7 | 162.7 |
| ss_cold | 205.0 | 447 | 0.46 | 207.7 | 170.7 |
| ss_hot | 197.0 | 410 | 0.48 | 178.7 | 162.7 |
| ff_hot | 189.3 | 426 | 0.44 | 202.4 | 155.0 |

The self-test catches a loss of parked gain once the parked peak falls below the dynamic threshold: 20 log10(peak / threshold) is 7.4, 6.8, 6.4 and 7.0 dB at tt, ss_cold, ss_hot and ff_hot. With the threshold three sigma high, a loss of 20 log10(410 / 231.3) = 5.0 dB at ss_hot can still pass, and with it three sigma low, a loss of 20 log10(463 / 162.7) = 9.1 dB at tt is the largest that can pass. Losses between 5.0 and 9.1 dB are therefore caught at some corners and samples only. The project's rows `comparator_threshold`, `comparator_threshold_mismatch`, `comparator_dynamic_threshold`, `comparator_dynamic_threshold_mismatch` and `selftest_offset` in `signoff/lnc.toml` hold these figures in CI, and `comparator_pulse_start`, `comparator_pulse_end`, `parked_lead` and the four `selftest_pulse_*` rows hold the pulse's position against the band that the sequencer's windows accept.

### Noise estimate

ngspice has no periodic noise analysis, so the converter's DSB noise figure (`nf_dsb_db`) is an estimate from two `.noise` runs in which every device's share is written out. The first takes the front end (balun and LNA) at 915 MHz through the balun, with the switches parked, and gives F - 1 of the front end. The second takes the IF output at 4 MHz with the switches parked and a 100 ohm differential source at 290 K on the pins, and gives the noise of everything outside the LNA and the source (mixer loads, followers, bias) over the source's. Commutation brings each RF sideband of the source down with (2/pi)^2, while the front end's own noise is taken as white over the LO harmonics and the IF side is not converted, so

    F_DSB = 1 + (pi^2 / 8) (F_front_end - 1 + N_IF / N_source)

The estimate leaves out the switches' noise while they change state and counts the front end's noise at every LO harmonic. It is not a measured or simulated figure of the converting circuit.

## Model

`model/lnc.sv` is a real-number SystemVerilog model of the converter that follows the chain's equation

    CG = A_balun * G_LNA * eta * (2/pi) * |Z_L(f_IF)| * A_IF

where A_balun is the balun's step-up from the port node to the LNA's pins, G_LNA the LNA's differential transconductance into the switches, eta the share of that current that the commutating switches deliver, 2/pi the commutation factor (1 with the switches parked), Z_L the mixer's load of R_L in parallel with C_L, and A_IF the followers' gain. The RF input is the complex envelope of the port voltage about the LO, so an IF of a few megahertz needs a step of only 0.25 ns. The front end's frequency response is one resonance fitted to the LNA block's gain across 0.8 to 1.0 GHz, and the LNA carries a third-order term, Y = X (1 - |X|^2 / V_IIP3^2), that `make records` fits. The bias starts after a dead time and a first-order lag once EN rises, and the LNA's gain and the followers settle behind it with their own lags. The parked path carries the tester's tone through a first-order high-pass (PARK_HP_HZ) scaled so that its gain at 1 MHz is G_PARK, so the parked IF leads the tone as the circuit's does. The comparator rises when the IF rises through V_TRIP, the smallest 1 MHz parked peak that trips it, and falls when the IF falls through V_TRIP - V_HYST, where V_HYST is the hysteresis of the comparator's ramp. Each output edge follows its crossing by CMP_RISE_NS or CMP_FALL_NS, and a pulse shorter than the difference of the two delays leaves no output pulse. The hysteresis matters for an open switch, which lifts the IF by the load drop in one state: the IF then dips below V_TRIP near each negative peak but stays above the falling threshold, so CMP stays high, as it does in the circuit. The model also gives the supply current and IF common mode with EN low and high. A dead bias, an open switch in either parked state, a comparator output that is low or unknown while the bias is dead, and a parked gain scaled in either state are parameters, which the logic bench uses. ISET names the bias-current setting and PARAM_ISET the setting whose block runs gave the parameters; the model stops with an error when they differ (11 counts as 10). The defaults are the tt parameters, nominal setting, of the `make records` run that `doc/records.rst` names. `model/corners.svh` holds the parameters of each corner as a macro (`LNC_TT`, `LNC_SS_COLD`, `LNC_SS_HOT`, `LNC_FF_HOT`) of named overrides, for example `lnc_model #(`LNC_SS_COLD, .STEP_NS(1.0)) model (...)`. `make model-corners` writes it from the `model_blocks` bench at each corner (about 2 minutes of one core a corner, two corners at a time).

The `model` bench (`python3 -m lncmeas.model`) simulates each block alone at the corner through signoff's header and cells, with the LNA and mixer extracted, and never uses the whole converter for a parameter:

| block run | deck | parameters |
|---|---|---|
| bias from power-down, and from an enabled start kicked into the running state by 20 uA into VBN for 200 ns | `benches/model/bias.sp` | whether it starts, dead time, lag, bias voltages and setting lines for the other runs |
| LNA from the port through the balun, and from the tester's fixture, into the parked switches, AC | `lna_ac.sp` | A_balun, G_LNA across the band, parked transconductance at 1 MHz and its phase lead (PARK_HP_HZ), resting current |
| parked mixer load and followers, AC from current sources | `load.sp` | R_L, C_L, A_IF, IF common mode |
| mixer with the LO buffer and the bench LO, driven by current sources for the LNA's drains | `mixer.sp` | eta |
| LNA with -40 dBm at 919 MHz through the balun, and followers, after a bias step | `lna_wake.sp` | LNA gain lag from its output envelope (23 RF periods a window), follower lag, powered-down common mode |
| comparator ramp up and down at the IF common mode | `comparator.sp` | V_TH, the static threshold, and V_HYST |
| comparator on a 1 MHz sine at the parked IF common mode whose peak grows 2 % a period from 0.2 to 1.5 times the model's parked peak | `comparator_sine.sp` | V_TRIP, CMP_RISE_NS from the crossing of V_TRIP and CMP_FALL_NS from the crossing of V_TRIP - V_HYST, timed at the model's parked peak (or at 1.25 V_TRIP where that peak does not trip it) |

The comparator decks take the comparator's instance from the port names on its `.subckt` line, so they follow a change of port order. Every deck takes the setting (`iset1`, `iset0`) through the bias run's setting lines.

The bench writes the parameters, runs `model/bench.sv` in Icarus with one model started enabled, one from power-down and one parked with the tester's tone and SYNC, and then runs the conversion bench's deck on the whole converter. `cg_error_db` is the magnitude of the model's conversion gain minus the transistors'. `gain_settle_ns` is read from the woken model's IF: its 4 MHz envelope (one IF period, averaged again over half a period) must stay within 1 dB of the IF amplitude of the enabled-start model. If the bias never starts, the gain stays at zero, and `gain_settle_ns` is the record's length after EN (about 5810 ns), a lower bound that the bench says is one. Such a converter has no working state to compare, so the bench then skips the whole converter and prints no `cg_error_db`, which leaves `model_agreement` unmeasured and failed. The parked model gives `park_lead_model_ns` (the IF's lead over the tone at 1 MHz) and `cmp_start_ns` and `cmp_end_ns` (CMP's pulse from the SYNC rising edge in state A). The CI bench leaves out the third-order term, which would move the gain at -40 dBm by under 0.01 dB. At tt the bench takes about 2.6 minutes and 4.0 CPU minutes, of which the whole converter is the larger part.

`make records` runs the `model_records` bench at every corner, two at a time. In each setting (01, 00, 10) it makes that setting's block runs, adds a two-tone run of the LNA alone at -39 and -33 dBm for the third-order term, and runs `model/records.sv`, which sweeps the RF from 0.8 to 1.0 GHz with the IF held at 4 MHz and raises two tones at 919 and 921 MHz in 3 dB steps. A setting whose block runs cannot be fitted (an IM3 slope outside 2.5 to 3.5, for example) fails with its name and is never drawn from nominal parameters. `doc/records.rst` holds the figures of the last run, failures too, and `build/records/im3_settings.png` draws IM3 against the tone level in each setting. `python3 -m lncmeas.model --wake-settle FOLDER` reads the same 1 dB gain settling from a `wakeup` run's `wake.dat`; `doc/records.rst` compares it once with the model.

## Self-test sequencer

The sequencer (`rtl/sequencer.sv`) parks the mixer in state A after START, counts the CLK periods of one SYNC period and discards it, checks four SYNC periods with a low and a high window each, does the same in state B, and then sets DONE with PASS or FAIL. Its windows sit at fixed fractions of the counted period, so CLK can run anywhere from 10 to 50 MHz, not locked to SYNC, and SYNC may be 100 ns early or late against the tone. `doc/selftest_timing.rst` gives the windows, their arithmetic against CMP's pulse band and the tester's limits. A watchdog ends any test 1024 CLK periods after START with DONE and FAIL. The longest good test in the bench took 509 periods at 50 MHz.

`make rtl` compiles the RTL for the self-test benches' d_cosim and synthesises it with Yosys to sky130_fd_sc_hd (`flow/gates.tcl`) into `build/rtl/sequencer_gates.v`. `tb/sequencer_tb.sv` runs the sequencer around the model in Icarus with the tester's 1 MHz tone and SYNC, and prints one line per case with the expected and the seen verdict. Its 47 cases take the model's parameters at each corner from `model/corners.svh`: good parts at CLK from 10 to 50 MHz and several phases, SYNC 100 ns early and late at each corner, SYNC glitches, a missing SYNC edge and no SYNC, odd SYNC periods, an open switch in each state, a dead bias with CMP low and with CMP unknown, a parked gain halved in one state, START for two CLK periods, a 30 ns START, START held, START in mid-sequence and RST_N in state A and during DONE with START held. Throughout every case it checks that PARK and PARK_STATE step through state A and then state B and that no flag rises before DONE. `tb/sequencer_reset_tb.sv` starts every register unknown and, for 1300 CLK periods after reset with SYNC and CMP toggling and two STARTs, counts every output and every flip-flop that is ever x or z. `tb/windows.py` reads the window fractions from the RTL and checks them against the pulse band over 10 to 50 MHz. `tb/run` runs all of them on the RTL and on the netlist with the kit's cell models, as the `logic` bench, and any case listed in `tb/known_misses.txt` is printed and not counted (the list is empty).

Yosys turns `===` into `==`, so no comparison in the RTL can keep an unknown CMP from matching at gate level. An undefined CMP level is instead settled to 0 or 1 by the first synchroniser flop, and the bench's `dead_bias_cmp_unknown` case replaces the model's x with a fixed-seed random bit at every CLK and expects FAIL at both levels.

`flow/run` (`make flow`, about three minutes) takes the sequencer through the stock OpenROAD-flow-scripts flow for sky130hd: Yosys with its built-in slang front end, floorplan, placement, clock tree and detailed routing. The flow repairs timing at the slow (`ss_100C_1v60`) and fast (`ff_n40C_1v95`) Liberty views with a hold margin of 0.1 ns. The kit's sky130_fd_sc_hd views are tt at 1.80 V (25 and 100 C), ss at -40 C from 1.28 to 1.76 V and at 100 C at 1.40 and 1.60 V, and ff at -40 C from 1.56 to 1.95 V and at 100 C at 1.65 and 1.95 V. The slow view lies just outside the supply and temperature ranges (1.60 V, 100 C). The fast view lies inside both ranges (1.95 V, -40 C), 30 mV under the top of the supply range, because the kit has no view above 1.95 V. The clock period is 20 ns, the 50 MHz top of the tester's CLK range, and the port delays are a fifth of it. OpenSTA then times the routed design once per corner with only that corner's Liberty loaded, the extracted parasitics and a 5 % early and late derate. The flow's `make lvs` fails as installed, and the sequencer's LVS is not run. Run C timed the flow at 40 ns. At 20 ns, `signoff sim signoff/lnc.toml flow` on the RTL of commit e596b0c gave 0 route violations, a setup slack of 6.190 ns slow and 15.188 ns fast, and a hold slack of 0.631 ns slow and 0.200 ns fast. The worst setup path is RST_N's recovery at the first START flop.

## Drawn blocks

Both cells are drawn by short Magic Tcl scripts in `layout/` with the kit's device generators, and signoff checks them with Magic's and KLayout's DRC and netgen's LVS in `signoff run signoff/lna.toml` and `signoff/mixer.toml`. Every port is labelled on metal in the top cell. Magic's extraction gives one instance per finger, which made a conversion run six times longer, so `make extracted` joins each transistor's fingers (`tools/merge_fingers.py`) and every bench simulates that netlist. It keeps every extracted capacitor except, in the LNA, Magic's count of metal 4 over metal 3 inside each MIM, which the MIM model already holds (`--remove-mim-overlap`, set by the Makefile variable `MIM_OVERLAP_lna`, 134 fF a MIM). The mixer keeps that count (128 fF in each of its three MIMs), because signoff refuses the corrected mixer netlist, which holds 139.1 fF of wiring, under half of the 522.5 fF that Magic finds. Sign-off holds the merged netlist to the schematic.

| cell | size (um) | wiring capacitance (fF) |
|---|---|---|
| lna | 102.1 x 180.3 | 903, MIM overlap removed |
| mixer | 132.5 x 70.1 | 522, MIM overlap counted |

The sizes are the bounding boxes of `build/layout/*.gds` and the wiring figures the sums that `tools/merge_fingers.py --wiring` prints for the merged netlists, both on commit 400a518.

The LNA's input NMOS and PMOS pairs are single interdigitated rows with a dummy at each end, inside a substrate ring and an n-well ring. Each finger's diffusion is contacted along its length, and each input gate at both ends. The output pair and the replica pair are cross-coupled quads with dummy islands at the row ends, the feedback, degeneration and setting resistors sit in arrays with a dummy on each side, and the setting switches sit on the bottom VSS track. Every change of layer that carries DC has a cut array, and `doc/current_density.rst` holds every DC branch above 0.3 mA to the technology LEF's densities at ff_hot (worst ratio 0.89, the mixer's INP via1). The two halves are mirrored about the centre line, which leaves INP and INN at 88 and 85 fF and XP and XN at 120 and 119 fF of wiring. The mixer's four switches are two rows of six two-finger units, ABABAB over its mirror, so all four share one centroid, with VSS dummies at the row ends and a substrate ring around the quad. The loads sit side by side between dummies, and the three filter capacitors in one row with C3 between C1 and C2.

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
| `model/` | the real-number model, its two Icarus testbenches (model bench, long records) and the corner parameters that `make model-corners` writes |
| `tb/` | the sequencer's self-checking bench and reset test, the window arithmetic, and the list of known misses |
| `flow/` | the sequencer's OpenROAD flow script, configuration and constraints |
| `benches/` | ngspice testbenches, the model's block runs (`benches/model/`), and the bench models (balun, LO source, IF load, tester fixture) |
| `lncmeas/` | measurement code that the benches' post steps run (tones, settling, intercepts, overshoot, noise shares), and the model bench |
| `tools/` | finger merge of the extraction, netlist comparison, the crossings and records runs, and the pictures and curves |
| `signoff/` | the sign-off configurations, the locked limits and the list of open items |
| `doc/` | datasheet, LNA and comparator design notes, self-test timing, design review, design failures, crossings, model records |
| `tests/` | tests of the measurement code, the finger merge and the netlist comparison, test inputs and planted faults |

## CPU time

Run C (`signoff run signoff/lnc.toml` on commit 400a518) took 14 min 11 s on eight cores, with 96 min of CPU: its spec check 740 s and its four faults 109 s. The whole `.ci/run` in a clean clone of commit 8c887eb with an empty HOME took 19 min 53 s on eight cores with 138 min of CPU, with the three configurations side by side (lnc's spec check 1033 s, `mixer.toml`'s conversion bench 348 s). It printed 111 tests passed, SIGNOFF PASS for `lna` and `mixer`, and SIGNOFF OPEN for `lnc` with the same figures as run C in every row. The table gives each bench's ngspice time in run C, from the run folder's first and last file, with up to eight runs sharing eight cores, so each is close to its CPU time.

| bench | runs | seconds in all | seconds at tt |
|---|---|---|---|
| wakeup (two transients) | 4 | 2010 | 520 |
| selftest, 4 corners and 16 mismatch samples | 20 | 871 | 43 |
| conversion | 4 | 651 | 171 |
| iip3 (two transients) | 4 | 383 | 95 |
| conversion_low_power | 2 | 313 | 158 |
| iip3_high_linearity | 2 | 175 | 87 |
| comparator, 4 corners and 16 samples | 20 | 147 | 7 |
| conversion_high_linearity, ss_hot | 1 | 130 | |
| stability | 4 | 78 | 19 |
| idd_high_linearity, idd_low_power | 2 | 78 | 41 and 37 |
| setting_change, switches parked | 4 | 33 | 8 |
| stability_low_power, stability_high_linearity, ff_hot | 2 | 41 | |
| startup, noise, sparam and the other setting copies | 20 | under 25 | |

The whole `.ci/run` in a clean clone of commit 5a9e1bc with an empty HOME took 47 min 14 s on eight cores with 320 CPU minutes, over the 30 minutes that the project aims at. It printed 149 tests passed, SIGNOFF PASS for `lna` and `mixer`, and SIGNOFF OPEN for `lnc` with spec 56 of 58 (the two rows listed in `signoff/pending`) and faults 5 of 5, the missing-reset fault included. Its lnc spec check took 2380 s and the faults 403 s. The host of that run is slower than run C's. Alone on an idle machine, the unchanged `stability` deck took 39.7 s at tt against run C's 19 s, and `selftest` 92 s against 43 s. The same CI run gave the unchanged `conversion` and `wakeup` decks 2330 s and 5845 s of ngspice time over four corners, against 651 s and 2010 s in run C. The wakeup deck at one corner took about 24 minutes under load, and the faults run after the spec check, so on this host no packing of the other benches brings the run under about 31 minutes. The item stays open in `signoff/pending` (`ci_wall_time`).

The self-test timing added benches and rows after run C. Measured with `signoff sim` at tt on commit aedc2f4, with up to three other runs beside them: `selftest` 83 s (it now saves SYNC and runs a post step), `comparator` 24 s (it now adds the 1 MHz sine) and `model` about 2.7 minutes. The two copies `selftest_sync_late` and `selftest_sync_early` run at four corners each, like `selftest`. The `logic` bench took 48 s for the RTL and the netlist side by side (`tb/run` on the same commit), and `parked` is an AC run of a few seconds.

The benches of the two other settings add 774 s of CPU, a sixth of the spec check's, because each setting runs at tt and at its bounding corner only, its current comes from a 300 ns `idd` run, and the setting change runs with the switches parked. The comparison run with the LO running (`setting_change_lo`) is not in CI.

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
