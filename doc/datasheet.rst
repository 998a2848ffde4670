915 MHz low-noise converter
===========================

The converter is the RF front end of a sub-GHz receiver on SKY130. A differential wide-band LNA with combined active and indirect feedback matches 50 ohm without an input inductor, and its output current is commutated by a stacked double-balanced mixer into poly-resistor loads. A source-follower IF buffer drives the IF pins. A zero-temperature-coefficient reference biases every block and powers it up and down, two static inputs set the LNA's output current for low power or high linearity, an LO buffer drives the mixer switches or parks them, and a continuous-time comparator with a small sequencer lets a production tester check the whole chain with a 1 MHz tone and no RF instruments. It gives about 26 dB of conversion gain from 919 MHz to a 4 MHz IF at 7 mA, and converts within 2 us of enable.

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
     - Sequencer clock from the tester, 16.3 MHz.
   * - RST_N
     - input
     - VCCD
     - Asynchronous reset of the sequencer, active low.
   * - START
     - input
     - VCCD
     - A rising edge starts the self-test, or restarts it.
   * - SYNC
     - input
     - VCCD
     - 1 MHz square wave from the tester that rises at each positive peak of the test tone on RFP.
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

- E: LNA and mixer from their extracted layouts (Magic, capacitance only), the other blocks from their schematics with estimated wire loads
- E-lna, E-mixer: that block alone extracted, every other block from its schematic
- S: schematic only
- M: the real-number model with parameters from block runs at the same corner

Every figure in these tables comes from run B, the sign-off run inside ``.ci/run`` in a clean clone of commit 0e8cf7c, with an empty HOME. Run B simulated the circuit before the zero-TC bias and the centred LNA (constant-gm bias, input devices at L = 0.15 um), and the README gives the schematic figures of commit 109b462. Its transistor figures equal those of the earlier run on commit 246f086 to the last printed digit. That run's fault check failed on an error of the dead-bias model entry, which has since been repaired (``doc/failures.rst``), and no figure of a row depends on it. A dash marks a corner at which the row is not judged. The rows of the model, the sequencer's bench and its flow are given in their own table below.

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
     - 25.89 E
     - —
     - —
     - —
     - B
   * - ``main``, conversion gain 2 to 3 us after enable (dB)
     - wakeup
     - >= 14
     - 25.89 E
     - 26.32 E
     - 26.84 E
     - 24.69 E
     - B
   * - ``conversion_gain``, conversion gain (dB)
     - conversion
     - >= 14
     - 25.89 E
     - 26.32 E
     - 26.84 E
     - 24.69 E
     - B
   * - ``mixer_conversion_gain``, conversion gain, mixer drawn alone (dB)
     - conversion
     - >= 14
     - 26.16 E-mixer
     - 26.53 E-mixer
     - 27.12 E-mixer
     - 25.04 E-mixer
     - B
   * - ``s11``, worst S11 from 0.8 to 1.0 GHz (dB)
     - sparam
     - <= -9
     - -11.41 E
     - -9.06 E
     - -9.63 E
     - -10.36 E
     - B
   * - ``lna_s11``, worst S11, LNA drawn alone (dB)
     - sparam
     - <= -9
     - -11.41 E-lna
     - -9.05 E-lna
     - -9.63 E-lna
     - -10.36 E-lna
     - B
   * - ``nf_lna``, LNA noise figure at 915 MHz (dB)
     - noise
     - <= 5
     - 3.74 E
     - 3.58 E
     - 4.66 E
     - 4.10 E
     - B
   * - ``iip3_lna``, LNA IIP3, tones at 905 and 925 MHz (dBm)
     - iip3
     - >= -12
     - -7.01 E
     - -12.46 E, unmet
     - -8.68 E
     - -2.69 E
     - B
   * - ``iip3_lna_stretch``, LNA IIP3, stretch (dBm)
     - iip3
     - >= -5
     - -7.01 E
     - -12.46 E
     - -8.68 E
     - -2.69 E
     - B
   * - ``wake_up``, enable to VDDA current and IF common mode within 1 % (ns)
     - wakeup
     - <= 2000
     - 1282 E
     - 1696 E
     - 1644 E
     - 894 E
     - B
   * - ``active_current``, active VDDA current, LO running (mA)
     - conversion
     - <= 10
     - 7.02 E
     - —
     - —
     - —
     - B
   * - ``powerdown_current``, powered-down VDDA current, LO held low (uA)
     - powerdown
     - <= 1
     - —
     - —
     - —
     - 0.020 E
     - B
   * - ``selftest``, self-test verdict
     - selftest
     - 1
     - 1 E
     - 1 E
     - 1 E
     - 1 E
     - B
   * - ``selftest_mismatch``, self-test verdict, 16 mismatch samples
     - selftest
     - 1 in each
     - 1 in all 16 E
     - —
     - —
     - —
     - B
   * - ``lna_stability_dm``, LNA differential step overshoot (%)
     - stability
     - <= 20
     - 3.9 E
     - 2.1 E
     - 2.6 E
     - 7.3 E
     - B
   * - ``lna_stability_cm``, LNA common-mode step overshoot (%)
     - stability
     - <= 20
     - 3.5 E
     - 2.4 E
     - 3.1 E
     - 4.7 E
     - B
   * - ``bias_startup``, enable to bias current within 1 % (ns)
     - startup
     - <= 1000
     - 41 S
     - 62 S
     - 56 S
     - 31 S
     - B

In run B the IIP3 at ss_cold missed the specification's -12 dBm by 0.46 dB. The stretch IIP3 of -5 dBm gates nothing and was met only at ff_hot.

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
   * - ``wake_gain_model``, enable to conversion gain within 1 dB of final (ns)
     - model
     - <= 2000
     - 1018 M
     - 1450 M
     - 1326 M
     - 646 M
     - B
   * - ``model_agreement``, model minus transistors, conversion gain (dB)
     - model
     - <= 1
     - 0.14 M
     - 0.09 M
     - 0.13 M
     - 0.22 M
     - B
   * - ``logic_bench``, sequencer bench failures
     - logic
     - 0
     - 0
     - —
     - —
     - —
     - B
   * - ``logic_reset``, unknown outputs in the reset test
     - logic
     - 0
     - 0
     - —
     - —
     - —
     - B
   * - ``flow_violations``, routing violations
     - flow
     - 0
     - 0
     - —
     - —
     - —
     - B
   * - ``flow_setup_slow``, setup slack, slow library (ns)
     - flow
     - >= 0
     - 29.91
     - —
     - —
     - —
     - B
   * - ``flow_hold_slow``, hold slack, slow library (ns)
     - flow
     - >= 0
     - 0.684
     - —
     - —
     - —
     - B
   * - ``flow_setup_fast``, setup slack, fast library (ns)
     - flow
     - >= 0
     - 31.27
     - —
     - —
     - —
     - B
   * - ``flow_hold_fast``, hold slack, fast library (ns)
     - flow
     - >= 0
     - 0.210
     - —
     - —
     - —
     - B

The model's conversion gain is 26.03, 26.41, 26.97 and 24.92 dB at tt, ss_cold, ss_hot and ff_hot, against 25.89, 26.32, 26.84 and 24.69 dB from the whole converter at the same corners (run B). Its gain across the band and its two-tone intercept at every corner are in ``doc/records.rst``.

The following figures are not judged by a row but help you budget a receiver. They come from the same run at tt.

==============================================================  ===========  ====
figure                                                          value        view
==============================================================  ===========  ====
conversion gain referred to half the source EMF (dB)            23.46        E
converter DSB noise figure, estimate from .noise (dB)           5.06         E
comparator threshold V_TH (mV)                                  173          S
parked IF peak, state A and state B (mV)                        369 and 368  E
==============================================================  ===========  ====

ngspice has no periodic noise analysis, so the DSB noise figure is an estimate. It folds the front end's noise from both sidebands with (2/pi)^2 and adds the IF side's own noise at 4 MHz. It leaves out the switches' noise while they change state, and it is not a simulated figure of the converting circuit.

Normal operation
----------------

Drive LOP and LON from the LO, couple the RF source to RFP and RFN through the balun and its DC blocks, hold PARK low, set ISET1 and ISET0, and raise EN. The IF appears differentially at IFP and IFN at the difference of the RF and LO frequencies.

Bias and bias-current setting
-----------------------------

The bias holds a 16.6 kohm poly resistor at the gate voltage of a low-threshold NMOS diode near its zero-temperature-coefficient point (0.778 V) through an error amplifier. Its unit current of about 47 uA follows the resistor's spread to first order and hardly moves with temperature or supply. On the schematic of commit 109b462 the start-up bench gave 48.7 uA at tt, 45.3 uA at ss_cold, 41.5 uA at ss_hot and 54.6 uA at ff_hot.

ISET1 and ISET0 select the current of the LNA's output pair. The bias decodes them into two internal lines that switch the pair's source resistors, and holds both lines low while EN is low. The input stage, the mixer loads and the LO drive are the same in every setting.

=====  =====  ==============  ============================================
ISET1  ISET0  setting         output pair current
=====  =====  ==============  ============================================
0      1      nominal         nominal, the default
0      0      low power       28 % of nominal
1      0      high linearity  1.47 times nominal
1      1      high linearity  as 1 0
=====  =====  ==============  ============================================

The setting is static. Set it before EN rises and hold it while the converter is enabled. The sequencer never changes it, and the self-test runs in the nominal setting. Every figure in this datasheet is that of the nominal setting, because the rows of the other settings have not run in a sign-off run yet.

Power-down and wake-up
----------------------

Pull EN low and hold LOP and LON at 0 V to power the converter down. The bias then pulls every bias line to its off rail, no current flows in the LNA and mixer stack, and CMP is held low. The VDDA current in this state is 0.020 uA at ff_hot (run B), against a limit of 1 uA at the fast corner and 85 C. The sequencer's VCCD leakage is not included.

When EN rises with the LO running, the bias starts within 62 ns at every corner (run B), and VDDA current and the IF common mode settle within 1 % of their final values in 1282 ns at tt and 1696 ns at worst (ss_cold), against a limit of 2 us. The conversion gain over the 1 us that starts 2 us after enable equals the final gain at every corner. On the schematic of commit 109b462 the zero-TC bias starts within 309 ns at every corner. The curve ``wakeup.png`` below shows the transient at tt.

Self-test
---------

The self-test checks the LNA, mixer, IF buffer, bias and comparator in production with a low-frequency tone. The sequencer parks the mixer switches in each state in turn, so the LNA's output current reaches the IF without commutation, and the comparator reports the sign of the IF against its threshold. At tt the parked IF peak is 369 mV and the comparator threshold 173 mV (run B).

The tester provides:

- on each RF pin, a 1 MHz tone from 50 ohm through a 10 nF load-board capacitor, with an EMF of 20 mV peak on each side in antiphase, so that 20 mV peak differential reaches matched pins
- SYNC, a 1 MHz square wave on VCCD that rises at each positive peak of the tone's EMF on RFP
- CLK at 16.3 MHz from its own oscillator, not locked to SYNC
- 0 V on LOP and LON, because no LO is needed

Run the test as follows:

1. Power VDDA and VCCD, hold RST_N low, and then release it.
2. Set the nominal setting (ISET1 low, ISET0 high), raise EN and wait at least 30 us before START, so that the 10 nF capacitors, which start empty, charge through the pins to the LNA's input common mode.
3. Raise START. The sequencer asserts PARK and parks the switches in state A.
4. The sequencer discards one SYNC period after each state change and then checks four SYNC periods in each state, state A first and state B next. In the 250 ns after the SYNC edge at which CMP should be high it must be seen high at some CLK edge, and in the 250 ns after the other edge it must be low at every CLK edge. In state A CMP should be high after SYNC rises, and in state B after SYNC falls.
5. About 10 us after START, the sequencer releases PARK and sets DONE. Read PASS and FAIL once DONE is high. A good part gives PASS high and FAIL low.

PASS needs all sixteen windows to match, and an unknown CMP counts as a mismatch. A dead bias holds CMP low, and an open mixer switch holds CMP high through one state's low windows, so both set FAIL. A loss of parked gain is caught only beyond about 6.6 dB at tt, where the parked peak would fall to V_TH (logic bench around the model). If SYNC is missing, a watchdog ends the test 512 CLK periods after START (31.4 us at 16.3 MHz) with DONE and FAIL high and releases PARK. A new rising edge on START clears the flags and restarts the test. Never change ISET1 or ISET0 during the test, because a change moves the pins' common mode on a scale of 10 us.

The curve ``selftest.png`` below shows a passing run at tt.

Application circuit
-------------------

The benches feed the converter through a lumped lattice balun from 50 ohm unbalanced to 100 ohm balanced, centred on 915 MHz (``benches/models/balun.spice``). Each arm element has a reactance of 70.71 ohm at 915 MHz and a series resistance of 3.536 ohm, which stands for a Q of 20. Its insertion loss into an ideal 100 ohm load is 0.60 dB at 915 MHz (``balun`` bench at tt), and every gain and noise figure in this datasheet includes it.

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

The 100 pF board capacitors block DC, so the pins sit at the LNA's own common mode. The S11 figures assume 100 fF from each RF pin to VSS for the pad, ESD and route (``spice/wires.spice``). In run B the worst S11 at ss_cold was only 0.06 dB inside the limit, so a pad and ESD structure with more capacitance needs a new S11 run.

Load IFP and IFN with 10 kohm in parallel with 2 pF, and drive each LO input from 50 ohm.

Curves
------

The curves are drawn by ``make plots`` (``tools/plots.py``). The transistor-level curves come from its own ``signoff sim`` runs at tt with the LNA and mixer extracted, which it keeps in ``build/plots/``, and the model curves from the ``make records`` run that ``doc/records.rst`` names, with tt parameters. Each picture's title names its corner and view.

.. image:: images/s11.png

S11 at the balun's 50 ohm port from 0.7 to 1.1 GHz, with the limit and the band.

.. image:: images/nf.png

LNA noise figure from 0.8 to 1.0 GHz with the port at 290 K.

.. image:: images/wakeup.png

VDDA current, IF common mode and conversion gain after EN rises at 100 ns, with the 2 us limit marked.

.. image:: images/selftest.png

IF difference, comparator output and sequencer outputs from START to the end of a passing self-test.

.. image:: images/cg_band.png

Conversion gain from the model across the band, with the IF held at 4 MHz.

.. image:: images/im3.png

Output fundamental and third-order product from the model against the level of two tones, with the extrapolated intercept.

.. image:: images/lna_layout.png

Layout of the LNA (85.7 x 152.6 um).

.. image:: images/mixer_layout.png

Layout of the mixer (132.5 x 70.1 um).

.. image:: images/lna_schematic.png

Schematic of the LNA.

.. image:: images/mixer_schematic.png

Schematic of the mixer.

Open rows
---------

These rows are not met yet and are listed in ``signoff/pending``. Each figure is the best one measured so far.

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - row
     - best figure
     - state
   * - ``iip3_lna`` (limit -12 dBm)
     - -12.46 dBm at ss_cold, E, run B
     - The constant-gm bias of run B ran at 60 % of its typical current there and the output pair clipped. On the schematic of commit 109b462 the zero-TC bias gives -10.98 dBm at ss_cold, and the row stays listed until an extracted run meets it (``doc/failures.rst``).
   * - S11 at ff, 85 C, 1.62 V, high R and C (limit -9 dB)
     - -7.12 dB, E, crossings run
     - A crossing outside the four corners, from ``make crossings`` (``doc/crossings.rst``). The input resistance there was near 230 ohm. The centred LNA of commit 109b462 keeps the input stage's gain at least 13.0 at every grid point in hand runs, and the crossing has not been rerun on it.
   * - LNA noise figure at the same crossing (limit 5 dB)
     - 5.05 dB, E, crossings run
     - Same cause as the S11 at this crossing.
