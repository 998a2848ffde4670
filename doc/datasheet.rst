915 MHz low-noise converter
===========================

The converter is the RF front end of a sub-GHz receiver on SKY130. A differential wide-band LNA with combined active and indirect feedback matches 50 ohm without an input inductor, and its output current is commutated by a stacked double-balanced mixer into poly-resistor loads. A source-follower IF buffer drives the IF pins. A zero-temperature-coefficient reference biases every block and powers it up and down, two static inputs set the LNA's output current for low power or high linearity, an LO buffer drives the mixer switches or parks them, and a continuous-time comparator with a small sequencer lets a production tester check the whole chain with a 1 MHz tone and no RF instruments. In run C, the sign-off run of commit 400a518 described under Electrical characteristics, it gives about 26 dB of conversion gain from 919 MHz to a 4 MHz IF at 8.08 mA at tt, and its supply current and IF common mode settle within 925 ns of enable at every corner.

::

    50 ohm port -- balun (board) --+-- RFP --+-----+   +-------+         +-----------+
                                   +-- RFN --| lna |===| mixer |== IF_I ==| if_buffer |== IFP/IFN -- 10k || 2p
                                             +-----+   +-------+         +-----------+       |
                                                ^         ^  ^                               v
    LOP/LON (board) ---> lo_buffer -------------|---------+  |                          comparator --> CMP
                           ^   ^                |            |                               |
    EN, ISET1, ISET0 ----> bias ----------------+------------+-------------------------------+
    PARK, PARK_STATE <---- sequencer (VCCD, sky130_fd_sc_hd) <---- CMP, SYNC, CLK, RST_N, START

The analog blocks form the subcircuit ``lnc`` in ``spice/lnc.spice``. The sequencer (``rtl/sequencer.sv``) runs on VCCD and targets sky130_fd_sc_hd. The benches simulate its RTL in Icarus through d_cosim, with kit buffers at transistor level on its analog side.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 66

   * - pin
     - direction
     - domain
     - description
   * - VDDA
     - supply
     - VDDA
     - Analog supply, 1.62 to 1.98 V.
   * - VSS
     - ground
     - 
     - Ground of the analog blocks and the sequencer.
   * - RFP, RFN
     - input
     - VDDA
     - Differential RF input. The pins are DC-coupled to the LNA, which sets their common mode, so you must couple the source through capacitors.
   * - LOP, LON
     - input
     - VDDA
     - Complementary LO, a square wave from 0 to VDDA. Hold both at 0 V for power-down and for the self-test.
   * - EN
     - input
     - VDDA
     - Enable, active high. Low powers every block down and holds CMP low.
   * - ISET1, ISET0
     - input
     - VDDA
     - Bias-current setting, CMOS levels on VDDA like EN. Both drive only CMOS gates and have no internal pull, so you must drive them, also in power-down.
   * - PARK
     - input
     - VCCD
     - From the sequencer. High parks the mixer switches in the state that PARK_STATE selects.
   * - PARK_STATE
     - input
     - VCCD
     - From the sequencer. Low parks the switches in state A (LOP_G high), high in state B (LON_G high).
   * - IFP, IFN
     - output
     - VDDA
     - Differential IF output from the source followers, for a load of 10 kohm in parallel with 2 pF.
   * - CMP
     - output
     - VDDA
     - Comparator output, high while V(IFP) - V(IFN) is above the built-in threshold. Held low while EN is low or the bias is missing.
   * - VCCD
     - supply
     - VCCD
     - Supply of the sequencer, 1.62 to 1.98 V.
   * - CLK
     - input
     - VCCD
     - Sequencer clock from the tester, 10 to 50 MHz, not locked to SYNC.
   * - RST_N
     - input
     - VCCD
     - Asynchronous reset of the sequencer, active low.
   * - START
     - input
     - VCCD
     - High for at least 2 CLK periods starts the self-test, or restarts it. START must be seen low before the next test.
   * - SYNC
     - input
     - VCCD
     - 1 MHz square wave from the tester that rises within 100 ns of each positive peak of the test tone on RFP.
   * - CMP
     - input
     - VCCD
     - Sequencer input, from the converter's CMP through a sky130_fd_sc_hd__buf_2.
   * - PARK, PARK_STATE
     - output
     - VCCD
     - Sequencer outputs, through sky130_fd_sc_hd__buf_2 cells to the converter's pins of the same names.
   * - DONE, PASS, FAIL
     - output
     - VCCD
     - Self-test result flags, cleared by START and set when the test ends.

PARK and PARK_STATE enter the VDDA blocks at VCCD levels. Every bench holds VCCD equal to VDDA.

The LO buffer decodes the control pins as follows.

=====  =====  ==========  =====  =====  =====================================
EN     PARK   PARK_STATE  LOP_G  LON_G  mode
=====  =====  ==========  =====  =====  =====================================
0      x      x           0      0      power-down, no current in the stack
1      0      x           LOP    LON    conversion
1      1      0           1      0      parked state A
1      1      1           0      1      parked state B
=====  =====  ==========  =====  =====  =====================================

Operating conditions
--------------------

=============================  ==================================================================
condition                      value
=============================  ==================================================================
VDDA                           1.62 to 1.98 V, 1.80 V typical
VCCD                           1.62 to 1.98 V, equal to VDDA in every bench
temperature                    -40 to 85 C
RF source                      50 ohm through the lattice balun of the application circuit
LO drive                       complementary square waves from 0 to VDDA at 915 MHz, 100 ps edges, 50 ohm per input
IF load                        10 kohm in parallel with 2 pF, between IFP and IFN
=============================  ==================================================================

The figures below are judged at four corners.

========  =======  ========  ===============  ===========
corner    process  VDDA (V)  temperature (C)  R and C
========  =======  ========  ===============  ===========
tt        tt       1.80      27               nominal
ss_cold   ss       1.62      -40              high
ss_hot    ss       1.62      85               high
ff_hot    ff       1.98      85               low
========  =======  ========  ===============  ===========

Electrical characteristics
--------------------------

Conversion gain is 20 log10 of the 4 MHz differential IF amplitude over the 919 MHz amplitude at the balun's 50 ohm port node, with the LO at 915 MHz, over 1 us. Noise figures are referred to a source at 290 K at every corner. Every figure carries the balun's loss.

Each cell gives the figure and the view that made it:

- E: LNA and mixer from their extracted layouts (Magic, capacitance only, fingers joined), the other blocks from their schematics with estimated wire loads
- E-lna, E-mixer: that block alone extracted, every other block from its schematic
- S: schematic only
- M: the real-number model with parameters from block runs at the same corner

Every figure in these tables marked C comes from run C, ``signoff run signoff/lnc.toml`` on commit 400a518, which took 14 min 11 s on eight cores. Run C simulated the LNA and the mixer extracted in every bench that contains them, and the other blocks from their schematics. The run ended SIGNOFF OPEN with spec 42 of 44 and faults 4 of 4. Both failed rows belong to the low-power and high-linearity settings and are listed under Open rows. The rows of the LNA alone (``lna_s11``) and of the mixer alone (``mixer_conversion_gain``) come from ``signoff run signoff/lna.toml`` and ``signoff/mixer.toml`` on the same tree, and both ended SIGNOFF PASS. Between commit 400a518 and commit 45f96b1 only documents changed. A dash marks a corner at which the row is not judged. The rows of the model, the sequencer's bench and its flow are given in their own table below. The self-test's comparator, sequencer and model changed after run C. Figures marked D come from ``signoff sim signoff/lnc.toml BENCH --corner C`` of the ``comparator``, ``parked``, ``selftest``, ``selftest_sync_late``, ``selftest_sync_early`` and ``flow`` benches on commit e596b0c, with the LNA and the mixer extracted, and from the ``logic`` bench and the ``model`` bench at tt on commit aedc2f4. The ``model`` figures at ss_cold, ss_hot and ff_hot marked D come from the working tree that became commit e596b0c, whose model differs from aedc2f4's only in the comparator's fall threshold.

.. list-table::
   :header-rows: 1
   :widths: 32 12 10 10 10 10 10 6

   * - row
     - bench
     - limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - run
   * - ``main_tt``, conversion gain 2 to 3 us after enable (dB)
     - wakeup
     - >= 14
     - 25.69 E
     - —
     - —
     - —
     - C
   * - ``main``, conversion gain 2 to 3 us after enable (dB)
     - wakeup
     - >= 14
     - 25.69 E
     - 25.89 E
     - 25.59 E
     - 24.79 E
     - C
   * - ``conversion_gain``, conversion gain (dB)
     - conversion
     - >= 14
     - 25.69 E
     - 25.89 E
     - 25.59 E
     - 24.79 E
     - C
   * - ``mixer_conversion_gain``, conversion gain, mixer drawn alone (dB)
     - conversion
     - >= 14
     - 25.78 E-mixer
     - 26.10 E-mixer
     - 25.95 E-mixer
     - 24.81 E-mixer
     - C
   * - ``s11``, worst S11 from 0.8 to 1.0 GHz (dB)
     - sparam
     - <= -9
     - -15.30 E
     - -13.10 E
     - -9.76 E
     - -18.45 E
     - C
   * - ``lna_s11``, worst S11, LNA drawn alone (dB)
     - sparam
     - <= -9
     - -15.29 E-lna
     - -13.10 E-lna
     - -9.75 E-lna
     - -18.44 E-lna
     - C
   * - ``nf_lna``, LNA noise figure at 915 MHz (dB)
     - noise
     - <= 5
     - 3.65 E
     - 3.14 E
     - 4.86 E
     - 4.01 E
     - C
   * - ``iip3_lna``, LNA IIP3, tones at 905 and 925 MHz (dBm)
     - iip3
     - >= -12
     - -9.77 E
     - -10.38 E
     - -10.00 E
     - -8.90 E
     - C
   * - ``iip3_lna_stretch``, LNA IIP3, stretch (dBm)
     - iip3
     - >= -5
     - -9.77 E
     - -10.38 E
     - -10.00 E
     - -8.90 E
     - C
   * - ``wake_up``, enable to VDDA current and IF common mode within 1 % (ns)
     - wakeup
     - <= 2000
     - 671 E
     - 891 E
     - 925 E
     - 513 E
     - C
   * - ``active_current``, active VDDA current, LO running (mA)
     - conversion
     - <= 10
     - 8.08 E
     - —
     - —
     - —
     - C
   * - ``active_current_corners``, active VDDA current at every corner (mA)
     - conversion
     - <= 10
     - 8.08 E
     - 6.62 E
     - 6.59 E
     - 9.90 E
     - C
   * - ``powerdown_current``, powered-down VDDA current, LO held low (uA)
     - powerdown
     - <= 1
     - —
     - —
     - —
     - 0.114 E
     - C
   * - ``selftest``, self-test verdict
     - selftest
     - 1
     - 1 E
     - 1 E
     - 1 E
     - 1 E
     - D
   * - ``selftest_mismatch``, self-test verdict, 16 mismatch samples
     - selftest
     - 1 in each
     - 1 in all 16 E
     - —
     - —
     - —
     - C
   * - ``selftest_mismatch``, self-test verdict, 16 mismatch samples
     - selftest
     - 1 in each
     - 1 in all 16 E
     - —
     - —
     - —
     - D
   * - ``selftest_sync_late``, self-test verdict, SYNC 100 ns late
     - selftest_sync_late
     - 1
     - 1 E
     - 1 E
     - 1 E
     - 1 E
     - D
   * - ``selftest_sync_early``, self-test verdict, SYNC 100 ns early
     - selftest_sync_early
     - 1
     - 1 E
     - 1 E
     - 1 E
     - 1 E
     - D
   * - ``selftest_pulse_start_a``, CMP's pulse start from the SYNC rise, state A (ns)
     - selftest
     - -270 to -120
     - -186.3 E
     - -181.4 E
     - -173.1 E
     - -182.9 E
     - D
   * - ``selftest_pulse_end_a``, CMP's pulse end from the SYNC rise, state A (ns)
     - selftest
     - 80 to 240
     - 187.9 E
     - 182.5 E
     - 178.0 E
     - 187.7 E
     - D
   * - ``selftest_offset``, larger parked IF offset, worst of 16 mismatch samples (mV)
     - selftest
     - <= 40
     - 12.4 E
     - —
     - —
     - —
     - C
   * - ``comparator_threshold``, static comparator threshold V_TH (mV)
     - comparator
     - 80 to 240
     - 196.3 S
     - 156.0 S
     - 194.7 S
     - 193.0 S
     - D
   * - ``comparator_threshold_mismatch``, V_TH mean minus and plus three sigma, 16 samples (mV)
     - comparator
     - 80 to 240
     - 168.9 to 219.8 S
     - —
     - —
     - —
     - D
   * - ``comparator_dynamic_threshold``, smallest 1 MHz peak that trips CMP (mV)
     - comparator
     - 80 to 240
     - 197.0 S
     - 205.0 S
     - 197.0 S
     - 189.3 S
     - D
   * - ``comparator_dynamic_threshold_mismatch``, mean minus and plus three sigma, 16 samples (mV)
     - comparator
     - 80 to 240
     - 168.4 to 219.6 S
     - —
     - —
     - —
     - D
   * - ``comparator_pulse_start``, CMP's pulse start from the IF's peak (ns)
     - comparator
     - -200 to -110
     - -165.7 S
     - -160.4 S
     - -153.0 S
     - -160.2 S
     - D
   * - ``comparator_pulse_end``, CMP's pulse end from the IF's peak (ns)
     - comparator
     - 150 to 270
     - 211.6 S
     - 202.7 S
     - 200.2 S
     - 211.1 S
     - D
   * - ``parked_lead``, parked IF's lead over the tone at 1 MHz (ns)
     - parked
     - 0 to 70
     - 23.3 E
     - 22.9 E
     - 21.8 E
     - 23.7 E
     - D
   * - ``lna_stability_dm``, LNA differential step overshoot (%)
     - stability
     - <= 20
     - 4.0 E
     - 2.6 E
     - 2.1 E
     - 6.3 E
     - C
   * - ``lna_stability_cm``, LNA common-mode step overshoot (%)
     - stability
     - <= 20
     - 3.8 E
     - 3.0 E
     - 2.8 E
     - 4.4 E
     - C
   * - ``bias_startup``, enable to bias current within 1 % (ns)
     - startup
     - <= 1000
     - 157 S
     - 309 S
     - 293 S
     - 98 S
     - C

``active_current_corners``, ``selftest_offset``, the comparator's, parked and self-test timing rows are rows of the project, and the 10 mA of the specification applies at tt only. The project also holds both overshoots to 15 % at every corner (``lna_stability_dm_margin`` and ``lna_stability_cm_margin``, met in run C with the figures above).

In run C the LNA's IIP3 meets the specification's -12 dBm at every corner, with the least margin at ss_cold (-10.38 dBm). The stretch IIP3 of -5 dBm gates nothing and is met at no corner. The LNA noise figure at ss_hot (4.86 dB) is only 0.14 dB inside the specification's 5 dB.

The model rows compare the real-number model (M), whose parameters come from block runs at the same corner, with the transistors. The logic rows come from the sequencer's self-checking bench around the model and its reset test in Icarus, and the flow rows from the stock OpenROAD flow for sky130_fd_sc_hd with OpenSTA at the slow and fast libraries and a 5 % derate. The logic and flow benches ignore the analog corners, so their rows are judged once, under tt.

.. list-table::
   :header-rows: 1
   :widths: 32 12 10 10 10 10 10 6

   * - row
     - bench
     - limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - run
   * - ``wake_gain_model``, enable to model IF within 1 dB of final (ns)
     - model
     - <= 2000
     - 516 M
     - 690 M
     - 710 M
     - 384 M
     - D
   * - ``model_agreement``, model minus transistors, conversion gain (dB)
     - model
     - <= 1
     - 0.17 M
     - 0.15 M
     - 0.14 M
     - 0.23 M
     - D
   * - ``logic_bench``, sequencer bench failures
     - logic
     - 0
     - 0
     - —
     - —
     - —
     - D
   * - ``logic_reset``, unknown outputs in the reset test
     - logic
     - 0
     - 0
     - —
     - —
     - —
     - D
   * - ``logic_reset_state``, flip-flops ever unknown in the reset test
     - logic
     - 0
     - 0
     - —
     - —
     - —
     - D
   * - ``logic_gate_level``, failures of the bench and reset test on the synthesised netlist
     - logic
     - 0
     - 0
     - —
     - —
     - —
     - D
   * - ``logic_window_band``, pulse-band conditions that the window fractions miss
     - logic
     - 0
     - 0
     - —
     - —
     - —
     - D
   * - ``flow_violations``, routing violations
     - flow
     - 0
     - 0
     - —
     - —
     - —
     - D
   * - ``flow_setup_slow``, setup slack, slow library at 20 ns (ns)
     - flow
     - >= 0
     - 6.190
     - —
     - —
     - —
     - D
   * - ``flow_hold_slow``, hold slack, slow library at 20 ns (ns)
     - flow
     - >= 0
     - 0.631
     - —
     - —
     - —
     - D
   * - ``flow_setup_fast``, setup slack, fast library at 20 ns (ns)
     - flow
     - >= 0
     - 15.188
     - —
     - —
     - —
     - D
   * - ``flow_hold_fast``, hold slack, fast library at 20 ns (ns)
     - flow
     - >= 0
     - 0.200
     - —
     - —
     - —
     - D

In run C the model's conversion gain is 25.86, 26.03, 25.73 and 25.01 dB at tt, ss_cold, ss_hot and ff_hot, against 25.69, 25.89, 25.59 and 24.79 dB from the whole converter at the same corners. In the model bench at tt on commit aedc2f4 the model gave 25.86 dB against 25.69 dB. Its gain across the band and its two-tone intercept at every corner and in every setting are in ``doc/records.rst``, generated by ``make records`` on the working tree on top of commit 45f96b1.

The following figures are not judged by a row but help you budget a receiver. They come from run C at tt.

==============================================================  ===========  ====
figure                                                          value        view
==============================================================  ===========  ====
conversion gain referred to half the source EMF (dB)            24.29        E
converter DSB noise figure, estimate from .noise (dB)           4.77         E
parked IF peak, state A and state B (mV)                        463 and 463  E
==============================================================  ===========  ====

ngspice has no periodic noise analysis, so the DSB noise figure is an estimate. It folds the front end's noise from both sidebands with (2/pi)^2 and adds the IF side's own noise at 4 MHz. It leaves out the switches' noise while they change state, and it is not a simulated figure of the converting circuit.

Normal operation
----------------

Drive LOP and LON from the LO, couple the RF source to RFP and RFN through the balun and its DC blocks, hold PARK low, set ISET1 and ISET0, and raise EN. The IF appears differentially at IFP and IFN at the difference of the RF and LO frequencies.

Bias and bias-current setting
-----------------------------

The bias holds a 16.6 kohm poly resistor at the gate voltage of a low-threshold NMOS diode near its zero-temperature-coefficient point (0.778 V) through an error amplifier. Its unit current follows the resistor's spread to first order and hardly moves with temperature or supply. In run C the start-up bench gave 48.7 uA at tt, 45.3 uA at ss_cold, 41.5 uA at ss_hot and 54.6 uA at ff_hot.

ISET1 and ISET0 select the current of the LNA's output pair. The bias decodes them into two internal lines that switch the pair's source resistors, and holds both lines low while EN is low. The input stage, the mixer loads and the LO drive are the same in every setting.

=====  =====  ==============  ============================================
ISET1  ISET0  setting         output pair current
=====  =====  ==============  ============================================
0      1      nominal         nominal, the default
0      0      low power       45 % of nominal
1      0      high linearity  1.47 times nominal
1      1      high linearity  as 1 0
=====  =====  ==============  ============================================

The shares are those of the output pair alone. The low-power share is that of run C, and the high-linearity factor comes from the ``iip3_high_linearity`` bench at tt on the schematic of commit 247e597 (``doc/failures.rst``). The supply current falls much less than the output pair's, because the input stage keeps its current in every setting.

The setting is static. Set it before EN rises and hold it while the converter is enabled. The sequencer never changes it, and the self-test runs in the nominal setting. The locked rows in the tables above judge the nominal setting. The other settings have their own rows, each judged at tt and at the corner that bounds it, and run C gave these figures (view E).

.. list-table::
   :header-rows: 1
   :widths: 40 10 26 16 8

   * - row
     - limit
     - figure
     - corner
     - status
   * - ``active_current_low_power`` (mA)
     - <= 5.22
     - 7.11
     - tt
     - missed
   * - ``conversion_gain_low_power`` (dB)
     - >= 14
     - 18.24 and 17.58
     - tt and ff_hot
     - met
   * - ``s11_low_power`` (dB)
     - <= -9
     - -15.63 and -13.32
     - tt and ss_cold
     - met
   * - ``nf_low_power`` (dB)
     - <= 5
     - 4.77
     - tt
     - met
   * - ``nf_low_power_hot``, stretch (dB)
     - <= 5
     - 6.33
     - ss_hot
     - missed (stretch)
   * - ``lna_stability_dm_low_power`` and ``_cm_`` (%)
     - <= 20
     - 3.4 and 2.5
     - ff_hot
     - met
   * - ``iip3_high_linearity`` (dBm)
     - >= -5
     - -9.18
     - tt
     - missed
   * - ``iip3_high_linearity_cold``, stretch (dBm)
     - >= -5
     - no figure, IM3 slope 3.52
     - ss_cold
     - not measured (stretch)
   * - ``active_current_high_linearity`` (mA)
     - <= 10
     - 8.90
     - tt
     - met
   * - ``conversion_gain_high_linearity`` (dB)
     - >= 14
     - 29.21
     - ss_hot
     - met
   * - ``load_drop_high_linearity``, VDDA less the mixer's IF nodes (V)
     - <= 0.7
     - 0.55
     - ss_hot
     - met
   * - ``lna_stability_dm_high_linearity`` and ``_cm_`` (%)
     - <= 20
     - 8.8 and 5.8
     - ff_hot
     - met
   * - ``powerdown_current_high_linearity`` (uA)
     - <= 1
     - 0.188
     - ff_hot
     - met
   * - ``setting_change``, change of setting while enabled to 1 % of final (ns)
     - <= 2000
     - 51.6, 53.2, 52.8 and 50.6
     - tt, ss_cold, ss_hot and ff_hot
     - met
   * - ``setting_change_cmp_edges``, CMP edges after a change
     - 0
     - 0
     - every corner
     - met

The two missed rows that gate sign-off are described under Open rows. In the low-power setting the noise figure meets 5 dB at tt but not at ss_hot, where the stretch row gives 6.33 dB. The setting-change bench runs with the mixer switches parked.

Power-down and wake-up
----------------------

Pull EN low and hold LOP and LON at 0 V to power the converter down. The bias then pulls every bias line to its off rail, no current flows in the LNA and mixer stack, and CMP is held low. In run C the VDDA current in this state is 0.114 uA at ff_hot, and 0.188 uA with the high-linearity setting selected, against the specification's 1 uA at the fast corner and 85 C. The sequencer's VCCD leakage is not included.

When EN rises with the LO running, the bias current settles within 1 % in 157, 309, 293 and 98 ns at tt, ss_cold, ss_hot and ff_hot (run C). VDDA current and the IF common mode settle within 1 % of their final values in 671, 891, 925 and 513 ns at the same corners (run C), against a limit of 2 us. In run C the conversion gain over the 1 us that starts 2 us after enable equals the final gain to 0.001 dB at every corner. The curve ``wakeup.png`` below shows the transient at tt on an older circuit (see Curves).

Self-test
---------

The self-test checks the LNA, mixer, IF buffer, bias and comparator in production with a low-frequency tone. The sequencer parks the mixer switches in each state in turn, so the LNA's output current reaches the IF without commutation, and the comparator reports the sign of the IF against its threshold. In state A CMP is a pulse about each positive peak of the tone, and in state B about each negative peak. The sequencer checks the pulse against SYNC with windows placed at fixed fractions of the SYNC period, which it counts in CLK periods.

The tester provides:

- on each RF pin, a 1 MHz tone from 50 ohm through a 10 nF load-board capacitor, with an EMF of 20 mV peak on each side in antiphase, so that 20 mV peak differential reaches matched pins
- SYNC, a 1 MHz square wave on VCCD that rises within 100 ns of each positive peak of the tone's EMF on RFP
- CLK from 10 to 50 MHz from its own oscillator, not locked to SYNC
- 0 V on LOP and LON, because no LO is needed

Run the test as follows:

1. Power VDDA and VCCD, hold RST_N low, and then release it.
2. Set the nominal setting (ISET1 low, ISET0 high), raise EN and wait at least 30 us before START, so that the 10 nF capacitors, which start empty, charge through the pins to the LNA's input common mode.
3. Raise START for at least 2 CLK periods. The sequencer asserts PARK and parks the switches in state A.
4. The sequencer counts the CLK periods N of the first whole SYNC period and discards that period. It then checks four SYNC periods in state A and four in state B. In each period a low window in the gap between two pulses must see CMP low at every CLK edge, and a high window about the SYNC edge at which CMP pulses must see it high at one CLK edge at least. In state A CMP pulses about the SYNC rise, and in state B about the SYNC fall.
5. DONE rises at most 10.75 SYNC periods plus 8 CLK periods after START (10.2 to 10.9 us in the logic bench), and the sequencer releases PARK. Read PASS and FAIL once DONE is high. A good part gives PASS high and FAIL low.

The tester's limits are given below. Each is shown by the cases of the logic bench that ``doc/selftest_timing.rst`` names, at RTL and on the synthesised netlist. The SYNC skew is also shown by the whole converter's self-test with SYNC 100 ns late and early at every corner (rows ``selftest_sync_late`` and ``selftest_sync_early``).

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - condition
     - limit or behaviour
   * - CLK
     - 10 to 50 MHz, not locked to SYNC
   * - SYNC against the tone
     - up to 100 ns early or late against the positive peak of the tone's EMF on RFP
   * - SYNC period
     - 6 to 64 CLK periods, and each later period within 2 CLK periods of the first, or else DONE and FAIL
   * - SYNC glitch
     - a pulse or a drop shorter than 2 CLK periods (40 ns at 50 MHz) is ignored, and a longer one ends the test with FAIL
   * - missing SYNC edge
     - DONE and FAIL about 4 CLK periods after the edge was due
   * - no SYNC
     - DONE and FAIL 1024 CLK periods after START (20.5 us at 50 MHz, 102 us at 10 MHz), and PARK released
   * - START width
     - at least 2 CLK periods high (a 30 ns START at 50 MHz is taken)
   * - START held high
     - one test only. A new test needs START low for at least 2 CLK periods, then high.
   * - START during a test
     - restarts the test in state A
   * - RST_N
     - asynchronous, at any time, even with START held. Every output is low while RST_N is low, and after its release a START still held starts no test until it has been seen low.
   * - EN to START
     - at least 30 us, for the 10 nF load-board capacitors to charge
   * - bias-current setting
     - nominal (ISET1 low, ISET0 high), unchanged during the test, because a change moves the pins' common mode on a scale of 10 us

PASS needs all sixteen windows to match. A dead bias holds CMP low through every high window, and an open mixer switch raises the IF by its load drop in one state, which holds CMP high through that state's low windows, so both set FAIL. An undefined CMP level is settled to 0 or 1 at each sample by the sequencer's first synchroniser flop. A random CMP passes with a probability under 1 in 256, because every sample of the eight low windows must be low.

The comparator's dynamic threshold, the smallest 1 MHz parked peak that trips it, is 197.0, 205.0, 197.0 and 189.3 mV at tt, ss_cold, ss_hot and ff_hot, 0.43 to 0.48 of the smallest parked peak of run C (463, 447, 410 and 426 mV). CMP's pulse runs from -189 to -175 ns before the SYNC edge to +178 to +188 ns after it at the four corners. Both come from the ``comparator`` and ``parked`` benches of ``doc/comparator_design.rst``, which also gives the margins over the 16 mismatch samples. The comparator draws 14 to 20 uA.

What the self-test does not check:

- The LO path. The LO inputs are held low and the switches are parked, so neither the LO buffer's drive nor the switches' commutation is exercised.
- The PMOS half of the input stage, except in part. Its gate is coupled from the pin through C1 and an 8 kohm resistor, a high-pass with its corner near 5 MHz (``doc/lna_design.rst``), so at 1 MHz it passes about a fifth of the pin voltage, and a weak PMOS device changes the parked peak far less than a weak NMOS device. The parked IF leads the tone by 21.8 to 23.7 ns at the four corners (``parked`` bench).
- A small loss of parked gain. A loss is caught once the parked peak falls below the dynamic threshold. At the nominal figures that takes 7.4, 6.8, 6.4 and 7.0 dB at tt, ss_cold, ss_hot and ff_hot. With three sigma of threshold and parked offset together (34 mV), a loss under 5.0 dB can pass at every corner, and a loss over 9.1 dB fails at every corner.
- Noise figure, linearity and the RF match, which need RF instruments.

The curve ``selftest.png`` below shows a passing run at tt (see Curves).

Application circuit
-------------------

The benches feed the converter through a lumped lattice balun from 50 ohm unbalanced to 100 ohm balanced, centred on 915 MHz (``benches/models/balun.spice``). Each arm element has a reactance of 70.71 ohm at 915 MHz and a series resistance of 3.536 ohm, which stands for a Q of 20. Its insertion loss into an ideal 100 ohm load is 0.60 dB at 915 MHz, as given by the ``balun`` bench at tt when this datasheet was added on commit 68c911c. Run C did not run the ``balun`` bench, because no row uses it, and the balun model has not changed since commit 7573e3f. Every gain and noise figure in this datasheet includes the balun's loss.

::

    50 ohm port --+-- 12.30 nH --+-- 100 pF -- RFP
                  |              |
                  |           2.460 pF
                  |              |
                  |             GND
                  |
                  +-- 2.460 pF --+-- 100 pF -- RFN
                                 |
                              12.30 nH
                                 |
                                GND

The 100 pF board capacitors block DC, so the pins sit at the LNA's own common mode. The S11 figures assume 100 fF from each RF pin to VSS for the pad, ESD and route (``spice/wires.spice``). In run C the worst S11 is -9.76 dB at ss_hot, 0.76 dB inside the specification's -9 dB, and the crossings run on commit 247e597 gave -9.55 dB at sf, 85 C, 1.62 V with high R and C. A pad and ESD structure with more capacitance therefore needs a new S11 run.

Load IFP and IFN with 10 kohm in parallel with 2 pF, and drive each LO input from 50 ohm.

Curves
------

The curves are drawn by ``make plots`` (``tools/plots.py``). The transistor-level curves come from its own ``signoff sim`` runs at tt with the LNA and mixer extracted, which it keeps in ``build/plots/``, and the model curves from the ``make records`` run that ``doc/records.rst`` names, with tt parameters. Each picture's title names its corner and view.

The self-test curve was redrawn by ``tools/plots.py selftest`` from the ``selftest`` and ``comparator`` runs at tt on commit aedc2f4, with the LNA and mixer extracted. The other curves were last drawn on commit 68c911c and the schematic pictures on commit 43c8eb3, before the zero-TC bias and the centred LNA (commit 109b462). They were not redrawn, because the rest of ``make plots`` takes the wakeup bench and ``make schematics`` needs xvfb-run, which is not installed here. Their shapes are a guide only, and the figures in the tables above take precedence. The LNA layout picture was drawn from the layout of commit 400a518 by ``make images``, and the mixer's layout has not changed since its picture was drawn.

.. image:: images/s11.png

S11 at the balun's 50 ohm port from 0.7 to 1.1 GHz, with the limit and the band.

.. image:: images/nf.png

LNA noise figure from 0.8 to 1.0 GHz with the port at 290 K.

.. image:: images/wakeup.png

VDDA current, IF common mode and conversion gain after EN rises at 100 ns, with the 2 us limit marked.

.. image:: images/selftest.png

IF difference with the comparator's dynamic threshold, comparator output, SYNC and the sequencer's outputs from START to the end of a passing self-test.

.. image:: images/cg_band.png

Conversion gain from the model across the band, with the IF held at 4 MHz.

.. image:: images/im3.png

Output fundamental and third-order product from the model against the level of two tones, with the extrapolated intercept.

.. image:: images/lna_layout.png

Layout of the LNA on commit 400a518 (102.1 x 180.3 um).

.. image:: images/mixer_layout.png

Layout of the mixer (132.5 x 70.1 um, the same on commit 400a518).

.. image:: images/lna_schematic.png

Schematic of the LNA as drawn on commit 43c8eb3.

.. image:: images/mixer_schematic.png

Schematic of the mixer as drawn on commit 43c8eb3.

Open rows
---------

These items are listed in ``signoff/pending``. The first two are the rows that failed in run C and keep lnc at SIGNOFF OPEN. The others are misses against the aims of the crossings run on commit 247e597 (``make crossings``, ``doc/crossings.rst``), which ran the extracted core at 46 points outside the four corners. Its nominal circuit is that of commit 400a518, and only the low-power resistor differs.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - row or point
     - best figure
     - state
   * - ``active_current_low_power`` (limit 5.22 mA)
     - 7.11 mA at tt, E, run C
     - The row's 5.22 mA is 70 % of the nominal current at tt as it stood when the row was written, and the nominal is 8.08 mA in run C. The input stage keeps its current in every setting, as the setting requires, and even with the output pair almost off the supply current stays above the limit (``doc/failures.rst``, section Low-power setting, which records three R_L lengths).
   * - ``iip3_high_linearity`` (limit -5 dBm)
     - -9.18 dBm at tt, E, run C
     - No figure at ss_cold, because the IM3 slope there was 3.52 dB/dB, outside the 2.5 to 3.5 that the measurement accepts. Only the output pair scales in this setting, and the intercept is set by the replica's linear range and the loop gain. On the schematic of commit 247e597, RH at 1, 0.5 and 0.2 um gave -10.00, -9.98 and -9.97 dBm (``doc/failures.rst``, section High-linearity intercept).
   * - S11 at 85 C, 1.62 V, high R and C (aim -10 dB)
     - -9.97, -9.76 and -9.55 dB at tt, ss and sf, crossings run
     - The specification's -9 dB is met. The input stage's gain A is lowest at the hot points, and high R raises R_F and R_DEG, so the input resistance sits at the top of its spread.
   * - LNA noise figure at the same points (aim 4.8 dB)
     - 4.86 and 4.81 dB at ss and sf, crossings run
     - The specification's 5 dB is met. These are the points where the input stage's g_m is lowest.
   * - VDDA current at ff, -40 C, 1.98 V, low R and C (limit 10 mA at the locked corners)
     - 10.16 mA, crossings run
     - The input stage's 2.4 bias units, raised for the noise figure at ss_hot, run above their ff_hot current in the cold.
   * - LNA IIP3 at -40 C, 1.62 V (aim -11 dBm)
     - no figure at tt, ss, ff, sf and fs with low R and C, nor at fs with high R and C, crossings run
     - The IM3 slope is 3.52 to 3.80 dB/dB between the bench's fixed -33 and -27 dBm tones, outside the 2.5 to 3.5 that the measurement accepts, because the higher level reaches past the LNA's weakly nonlinear range where the input stage runs hottest. The aim is therefore unjudged at those points. The cold points with high R and C give -10.38 to -10.90 dBm.

``signoff/pending`` also lists three items that no row judges, each with its reason: the low-power setting does not cut the LO drive (``lo_drive_cut``), the mixer's extraction still counts the metal overlap inside its MIMs (``mixer_mim_overlap``), and the output pair's current at ss_cold sits just under its aim of 80 % of the tt current (``output_pair_current_ss_cold``).
