Design failures
===============

Each entry gives what failed, the cause, and the fix. Figures name the bench and corner that made them.

LNA blocked the self-test tone
------------------------------

The first LNA coupled its input stage to the output pair through 1 pF and biased the output gates through 21 kohm from a local diode. The ``selftest`` bench at tt saw only about 47 mV of parked IF swing against the 95 mV threshold and set FAIL, because that coupling is a 7.5 MHz high-pass and the tester's tone is at 1 MHz.

The fix couples the output pair and its replicas to the input stage at DC. The replicas' tail current flows in the feedback resistor, so the input stage's output sits a bias-defined drop above the input, and the output devices take a current that follows the bias with no coupling network and no settling tail.

Noise figure of the first LNA
-----------------------------

With a PMOS current source (L = 0.5 um, 12 mS) above a 2 mA NMOS input device, ``noise`` gave 6.3 dB at tt. The input devices contributed 1.8 and the current sources 0.6 to F - 1.

The input PMOS is now an amplifier too. Its gate is coupled to the pin through 2 pF and biased from a local diode through 45 kohm, so it adds its transconductance to the input device's and is no longer a separate noise source. It is a high-threshold device at L = 0.15 um, because a regular PMOS of that length leaks several microamps at ff_hot. Each side runs at 2.5 mA. The sign-off run of that design gave 3.81 dB at tt and 4.66 dB at ss_hot, but with the port resistor at 317 K, before the fix in "Port resistor hotter than stated in the noise bench" below. With the port at 290 K the same design gives 3.64 dB at tt on the schematic.

Self-test started before the input capacitors charged
-----------------------------------------------------

The tester's 10 nF load-board capacitors start empty and charge through 50 ohm and the LNA's input. With START 6 us after EN, state A was checked while the pins' common mode was still near 0.6 V, the input stage was far from its operating point, and ``selftest`` failed at tt. With START 30 us after EN it still failed at ss_cold, where the pins had reached only 0.66 V at START.

The cause was the cross-coupled replicas. While the pins are low, the input stage is off and its output X sits near VDDA, so each replica sank about 0.6 mA from the other pin and cancelled most of the charging current through the feedback resistor. The replicas are now a differential pair with a 3.4 kohm resistor between their sources and a tail of two bias units on each side. They can sink no more than their tail current, and a common-mode signal no longer reaches the input through them. START stays 30 us after EN.

LO buffer leakage
-----------------

The first LO buffer used ``pfet_01v8`` at L = 0.15 um and drew 1.58 uA at ff_hot with EN low. All its PMOS devices are now ``pfet_01v8_hvt``, which gives about 1 nA.

Comparator pulse during bias start-up
-------------------------------------

At ss_cold the comparator's output pulsed high while the bias was starting. Its first stage is now parked low and its second stage high whenever the output is held low.

Stability measure read a delay as overshoot
-------------------------------------------

The first stability measure compared the LNA's normalised response with the bare fixture's point by point. With the balun, whose own ringing is lightly damped, the LNA's few tens of picoseconds of delay read as 49 % common-mode overshoot at tt. The measure now compares the two waveforms' peaks over the same span, which a delay does not change.

Input intercept at ss_cold
--------------------------

In the sign-off run of commit 0e8cf7c ``iip3`` missed the specification's -12 dBm at ss_cold (-12.46 dBm with the extracted core). The constant-gm bias ran at about 60 % of its typical current there, and the output pair, whose current followed the bias, clipped first. Three attempts were made on that bias.

1. Tones at -27 and -21 dBm: the IM3 slope was 2.17 at ss_cold, outside the bench's 2.5 to 3.5, because the higher level was near compression. The levels are now -33 and -27 dBm, which gave -12.07 dBm at ss_cold with a slope of 2.93.
2. Output devices widened from 80 to 100 um for 25 % more current at the same gate voltage: -11.76 dBm at ss_cold, a pass by 0.24 dB.
3. The tail-limited replica pair above, which the self-test needs, lowered the output pair's current at ss_cold to about 0.45 mA: -12.67 dBm at ss_cold, -9.0 dBm at ss_hot.

The second attempt passed and the third undid it, so the row was a trade against the replica pair that the self-test needs, and not out of reach.

The fix is the zero-TC bias, whose unit current at ss_cold is 93 % of its tt value. It holds the output pair at 78 % of its tt current at ss_cold (636 against 818 uA), where the constant-gm bias gave 54 %. On the schematic of commit 109b462 ``iip3`` gives -10.98 dBm at ss_cold and -10.54 dBm at tt. The ``.ci/run`` on commit 0ec80d7 met the row at every corner with the extracted core, and the sign-off run of commit 400a518 gave -10.38 dBm at ss_cold.

Port resistor hotter than stated in the noise bench
---------------------------------------------------

The noise bench gave its port resistor ``temp=16.85`` so that its noise would be that of 290 K at every corner. With the device shares that ``.noise`` writes, the port's share referred to the source came out 9.3 % above 4kT R at 290 K, the same at -40 C, 27 C and 85 C. A one-resistor deck showed the cause: ngspice 45 gives a resistor with an instance temperature T the noise of T + 27 K, whatever the circuit temperature. The port was at 317 K, so ``nf_lna_db`` read high by up to 0.4 dB (3.81 dB against 3.64 dB at tt).

The port and the differential source resistors of the noise bench now carry ``temp=-10.15``, which gives 290 K, and the post step refuses a run in which the port's noise, referred to its EMF, is not that of 290 K within 1 %. The other benches keep ``temp=16.85`` because they run no noise analysis.

Comparator threshold far below half the parked IF
-------------------------------------------------

The first comparator took its threshold from a 1 to 5 mirror under a PMOS pair near weak inversion: 84 to 101 mV over the corners, against a parked IF of 298 to 418 mV, a fifth to a third of it. A silent chain could never trip it, but a good part's margin to the threshold was three times its margin to the noise floor.

The mirror is now 1 to 20, which puts the threshold at 160 to 194 mV. Because the pair stays near weak inversion the threshold grows with temperature like the old one, while the parked IF is lowest at ff_hot, so the ratio runs from 0.40 at ss_cold to 0.62 at ff_hot rather than sitting at one half everywhere.

Extracted LNA ran six times slower than its schematic
-----------------------------------------------------

Magic extracts every finger of a transistor as its own instance, so the drawn LNA came back as 322 transistors instead of 12. A conversion run at tt with that netlist had not finished after 21 CPU minutes, against under 4 minutes on the schematic, which would have put CI far past 30 minutes.

The build now joins the fingers of each transistor in Magic's extraction (``tools/merge_fingers.py``): one instance with the summed width, the finger count as ``nf`` and the summed junction areas, with every extracted capacitor kept and shorted dummies dropped. The same conversion run took 5.7 minutes. Sign-off holds the joined netlist to the schematic in LVS, and the mismatch of the joined device is that of its whole area, as on the schematic.

Extracted LNA missed S11 at ss_cold
-----------------------------------

The first drawn LNA gave -6.9 dB of S11 at ss_cold and -9.8 dB at tt in ``signoff run signoff/lna.toml``. Trials on the extracted netlist showed that capacitance on the inputs hardly matters (20 fF more moves S11 by 0.01 dB), while each femtofarad between XP and XN, or from an input to the other side's X node, costs about 0.04 dB at ss_cold. The first layout had about 150 fF on each X node from first metal over every finger, drain tracks beside source tracks, four drain straps a side crossing the other side and 65 um straps to the output pair.

The finger strips now carry no first metal, contacts are drawn only under their own track, the output quad sits directly under the NMOS pair, and each input strap runs beside the X node of its own side, which leaves about 61 fF on each X node. S11 is -9.05 dB at ss_cold. The drain side of the input stage carries about 2.3 mA per um of metal 2 and 2.5 mA per um of metal 3, above the usual estimates for this aluminium, because wider drain metal costs S11 that the circuit does not have.

Input match at a hot crossing with low supply
---------------------------------------------

The crossings run of ``doc/crossings.rst`` (commit 246f086) gave an S11 of -7.12 dB and an LNA noise figure of 5.05 dB with the extracted core at ff, 85 C, 1.62 V with high R and C, against the specification's -9 dB and 5 dB. The input stage's gain A fell to about 9.4 there while high R raised R_F, so the input resistance was near 230 ohm, far from the 100 ohm that the balun expects. A trial with longer input devices and a stronger active loop gave -14.4 dB there on the schematic but raised the ff_hot overshoot to 18.9 %.

The fix is the centred LNA of commit 109b462: the zero-TC bias, input devices at L = 0.18 um and R_DEG of 10 um. In hand runs A is at least 13.0 at every one of the 40 grid points (13.6 at this crossing), the input impedance at this crossing is 178 - j17 ohm on the schematic, and S11 into an ideal 100 ohm source is -10.2 dB at the worst grid point (``doc/lna_design.rst``). Its differential overshoot at ff_hot is 6.2 % on the schematic. ``make crossings`` on commit 247e597 gave -10.03 dB of S11 and 4.66 dB of noise figure at this crossing with the extracted core, inside the specification's limits and the aims, but three hot, high-R points at 1.62 V still miss the aims of -10 dB and 4.8 dB (``doc/crossings.rst``), and those stay listed in ``signoff/pending``.

Mixer layout slips
------------------

Three slips were found by ``signoff run signoff/mixer.toml`` while the mixer was drawn. The IFN_I strap stopped above the lower row's IFN_I bus and left it floating, which LVS reported as six switches against four; both IF straps now start at the same height. The IF wires between the filter capacitors were 0.7 um from the plates, which broke capm.11, capm.2b_a and met3.2, so the capacitor pitch grew from 43.8 to 45.8 um. A Tcl error stopped the script after Magic had kept the old GDS, and DRC and LVS passed on stale geometry; the Makefile now deletes the GDS before Magic runs, so a failed script leaves no file.

Sequencer waited for ever without SYNC
--------------------------------------

The logic bench's ``no_sync`` case, run on the sequencer as it was, never saw DONE within its bound of 1025 CLK periods, because nothing ended a sequence that waited for a SYNC edge. A tester with a broken SYNC line would have hung. A watchdog now ends the test 512 CLK periods after START with DONE and FAIL (R3.6 in ``doc/design_review.rst``).

Model counted the mixer's load current twice
--------------------------------------------

The first model bench at tt gave 8.65 mA of active supply current against 7.02 mA from the conversion bench. In the LNA's block run the parked mixer hung on the LNA's own supply source, so its load current was counted there and again in the mixer's run. The mixer now has a supply source of its own in that run, and the model's current at tt is 7.03 mA.

LNA block intercept out of the third-order slope
------------------------------------------------

The first two-tone run of the LNA alone used -33 and -27 dBm a tone, the iip3 bench's levels, and its IM3 rose by 3.63 dB per dB, which ``lncmeas.linearity.iip3`` refuses because higher orders already show at -27 dBm in the LNA's output current. The run now uses -39 and -33 dBm with a maximum step of 2 ps, so that the lower product, near -65 dBc, stays above the numerical floor. The slope is then 2.98 dB per dB and the block intercept -6.21 dBm at tt, near the whole converter's -7.01 dBm.

Model bench lost the running bias under the dead-bias fault
-----------------------------------------------------------

The model's enabled-start bias run first relied on a ``.nodeset`` near the running state. Under the dead-bias patch the first ``.ci/run`` of the model found the zero-current state at ss_cold (3e-12 A a unit), and the bench stopped with an error instead of printing the dead bias's lower bound, so the ``dead_bias_model`` entry failed as an error. The enabled copy is now kicked by 20 uA into VBN for its first 200 ns, which a bias with a working or a broken start-up both leave in the running state.

CI past 30 minutes with the model
---------------------------------

The first ``.ci/run`` with the model, the logic bench and the flow took 29 min 35 s, with other simulations sharing the machine. The model bench ran the conversion bench's deck unchanged after its block runs, 350 s a corner and again under the dead-bias fault. It now starts the whole converter first, beside the block runs, and runs it to 0.8 us, taking the IF over the last two 4 MHz periods and the port over the last 459 periods of 919 MHz. The next run, on commit 997eb20, passed in 28 min 30 s on an otherwise idle machine, and most of its 356 s of faults went to the dead-bias model fault's whole-converter runs, so the bench now skips the whole converter when the bias never starts from power-down, where there is no working state to compare.

Bias reference oscillated
-------------------------

The first compensation of the zero-TC reference's error amplifier (pair W/L 20/1 at 24 uA each, a tail of one unit and 0.5 pF on the amplifier output) oscillated at about 120 MHz at tt and ff_hot. In a transient run a kick of 5 uA for 2 ns into the resistor node left a 0.26 V swing 150 ns later, and an ``iip3`` run showed a 120 MHz tone 4 dB under the test tones. The pole of the G node (16.4 kohm with about 0.2 pF) sat near 50 MHz, under a loop crossover near 1 GHz.

The pair is now 10/0.5 on a tail of a quarter unit (12 uA), with 2 pF on the amplifier output. The same kick then settles to under 1 uV by 150 ns at tt, ss_cold and ff_hot. The bias start-up now takes 157 ns at tt and 309 ns at ss_cold on the schematic of commit 109b462, inside the specification's 1000 ns.

Centring by the replica alone clipped
-------------------------------------

Centring the input impedance through the replica alone, with R_DEG shortened to 3 um (0.8 kohm), put it at 116 ohm at tt. The lightly degenerated replica then clipped. A hand two-tone run at tt gave an IM3 of -33.6 dBc at -33 dBm a tone and a third-order slope of 1.79, about -16 dBm of IIP3, and the hand noise runs lost 0.25 dB at ss_hot. The LNA now raises its loop gain instead, with input devices at L = 0.18 um, and sets R_DEG to 10 um (2.58 kohm), which gives -10.54 dBm at tt on the schematic of commit 109b462.

Output fingers for high linearity loaded the loop
-------------------------------------------------

The first high-linearity setting switched in a third bank of output-pair fingers. It put 40 % more gate capacitance on X and cut A by 5 % in every setting, and in hand runs the input impedance at ss_hot rose to 201 ohm against 188 ohm. The setting now switches the output pair's source resistors instead (MSB bypasses RL, MSC adds RH), so the gates on X see the same capacitance in every setting.

Input stage woke slowly behind its PMOS gates
---------------------------------------------

After the input devices were lengthened and C1 grew to 3.2 pF, the model's gain settling missed its 2 us at ss_cold (2123 ns) and ss_hot (2244 ns) in ``signoff sim signoff/lnc.toml model --schematic`` on commit 109b462. The LNA block run showed the LNA's current 5 % short of its final value 2 us after the bias step at ss_hot. Both PMOS gates hang from BP through 37 kohm each and carry C1 to the pins, so one bias unit in M4 had to slew 7 pF, and the gates then followed the pins' 0.74 V rise through a 133 ns time constant.

The gate resistors are now 8 um long (about 8 kohm) and M4 carries two units, with M3 at four fingers of the input PMOS. The same block run settles to 1 % in 698 ns at ss_hot, against 2459 ns before, and the model's gain settles in 730 ns at ss_cold and 726 ns at ss_hot (commit b55e647, schematic). The PMOS gate's high-pass corner moves to about 5 MHz, so at the self-test's 1 MHz the PMOS adds less, and the parked peak at tt fell from 496 to 437 mV (``selftest``, schematic, commit b55e647), 2.5 times V_TH.

Noise figure at ss_hot after the LNA was redrawn
------------------------------------------------

The ``.ci/run`` on commit 0ec80d7 gave an LNA noise figure of 5.009 dB at ss_hot with the extracted core, against the specification's 5 dB, while the schematic gave 4.80 dB. Centring the input near 130 ohm had removed the voltage step-up that used to hide the later stages' noise, and the drawn layout's capacitance on the X nodes and pins added about 0.2 dB.

M4 now carries 2.4 bias units instead of 2.2 (W = 4.8 um), which raises the input stage's current by 9 % to 2.34 mA a side at tt (operating point of the extracted core, commit 6a53f23). F - 1 at ss_hot fell from 2.02 to 1.86 on the schematic (4.80 to 4.57 dB), and ``signoff sim signoff/lnc.toml noise --corner ss_hot`` on the extracted core of commit 6a53f23 gave 4.87 dB (4.86 dB in the sign-off run of commit 400a518). The price is supply current. The conversion bench at ff_hot on the same tree drew 9.88 mA with the LO running, under the 10 mA of ``active_current_corners``. A step to 2.6 units was not tried, because it would cross that row at ff_hot.

Low-power setting
-----------------

The low-power setting opens MSB, so R_L adds to the output pair's degeneration. The setting has its own rows for current (at most 5.22 mA, 70 % of the nominal 7.46 mA at tt when the row was written), conversion gain (at least 14 dB) and noise figure (at most 5 dB). Three values of R_L were tried with the extracted core. The noise figure is at tt, the gain at the corner that bounds it, and the current at tt.

==========  =================  ==========  ===========  ===========  ====================
R_L length  output pair share  VDDA (mA)   gain (dB)    NF (dB)      run
==========  =================  ==========  ===========  ===========  ====================
3 um        28 %               6.35        13.51        6.20         ``.ci/run``, 0ec80d7
2 um        32 %               6.90        14.88        5.55         ``signoff sim``, 6a53f23
0.7 um      45 %               7.11        17.58        4.77         ``signoff run``, 400a518
==========  =================  ==========  ===========  ===========  ====================

The noise figure is set by the mixer's load resistors behind the output pair's transconductance, whose noise share grows as the inverse square of g_m5. At 28 % of the nominal current each load's share was 0.62 of the port's, against 0.04 in the nominal setting. On the schematic, L = 1.5 um gave 5.01 dB and L = 1.2 um 4.80 dB. R_L = 0.7 um was kept.

The current row is out of reach while the input stage keeps its current, as the setting requires. With R_L = 200 um, so that the output pair carries almost nothing, the VDDA current at tt was still 6.25 mA on the schematic, above the row's 5.22 mA. The input stage alone draws 4.7 mA, and the LO buffer, the IF followers, the bias and the comparator draw the rest. The row stays in ``signoff/pending`` with its best figure.

High-linearity intercept
------------------------

The high-linearity setting closes MSC, which puts RH in parallel with the output pair's degeneration. Only the output pair's current scales in this setting, and its intercept did not follow it. The ``iip3_high_linearity`` bench at tt on the schematic of commit 247e597 gave these results:

=================  =======================  ==============
RH length          output pair current      IIP3 (dBm)
=================  =======================  ==============
1 um (kept)        1.47 x nominal           -10.00
0.5 um             about 1.8 x              -9.98
0.2 um             about 2.2 x              -9.97
=================  =======================  ==============

The intercept is set before the output pair, by the replica's linear range (I_6 R_DEG / 2, about 100 mV at X) and the loop gain. Both are the same in every setting, so the -5 dBm of the row is out of reach in this setting. The row stays in ``signoff/pending`` with its best figure.

Wake-up data with a repeated time
---------------------------------

A sign-off run of commit 247e597 stopped the ``wakeup`` bench at ss_hot with the error "wake.dat:201774: time does not increase". Around a breakpoint of the LO source ngspice took steps of under 1e-16 s, and ``wrdata`` printed the time with the ten digits that signoff's ngspice set-up asks for, so two rows at 2.4 us read the same. The measurement code refuses such a file, as it must refuse garbled data. Every deck that writes data files now sets ``numdgt=16`` before ``wrdata``, which prints each time to full double precision. At full precision the wake-up run's last time point read 3.0999999999999995e-06 s, one rounding error short of the end of the gain window at 3.1 us, which the ten digits had hidden, so that run now stops at 3.11 us.

Comparator too slow for the 1 MHz tone
--------------------------------------

The comparator before this revision ran its input pair at about 3 uA through a 1 to 20 mirror. On a 1 MHz sine at tt its output rose about 185 ns after the IF crossed its 173 mV static threshold, so CMP's pulse ran from -27 to +204 ns about the SYNC rise, too late to start for a sequencer that must tolerate 100 ns of SYNC skew. The new comparator gives each input device its own tail and joins the two sources with a poly resistor, adds a second gain stage and a switched hysteresis of about 1 uA, and draws 18.5 uA at tt. Its edges now follow the IF's crossings by 15 to 18 ns (rise) and about 9 ns (fall, from the lower threshold), taken from the model's block fits at the four corners.

Comparator sized with too much mismatch
---------------------------------------

The first sizing of the new comparator (tails 0.9 / 0.5 um, a 1 to 1 mirror of 1 / 1 um devices and a pair of 8 / 0.5 um) gave a sigma of about 23 mV on the threshold over the 16 samples at tt (143.7 to 244.5 mV). The tail currents mismatched by up to 13 %, and the source resistor turns a tail mismatch directly into offset. One sample tripped below the sine's 150 mV start, and another crossed the static row's 240 mV. Tails of 7 / 2 um, mirror devices of 2 / 4 um and a pair of 16 / 1 um brought the sigma to 8.5 mV.

Comparator at one common mode
-----------------------------

The comparator bench first drove its sine at 0.725 V at every corner. At ss_cold the tails' V_SD fell to 0.18 V against a V_DSAT of 0.28 V, and CMP tripped in the sine's first period. The parked IF sits at 0.532 V at ss_cold, so that was not an operating point of the self-test. The bench now drives each corner at its own parked IF common mode from the ``parked`` bench, and a corner outside its table fails.

Pulses credited to the wrong SYNC edge
--------------------------------------

The self-test's post step first gave each CMP pulse to the SYNC edge nearest its rise. With SYNC 100 ns late, a pulse that starts about 170 ns before the tone's peak lay nearer the falling edge before it. A unit test caught it, and the pulses are now measured from the nominal edges, the SYNC record shifted back by ``sync_shift``.

Sequencer windows and START
---------------------------

Three faults were found while the windows were moved to fractions of the counted period. START's synchroniser came out of reset low, which counted as START seen low, so a START held through reset started a test (case ``reset_in_done_start_held``). Its stages now reset high. The high window first reached only N / 8 + 1 samples before the edge and missed the ss_hot model's pulse with SYNC 100 ns early at 10 MHz, so each high window now spans a quarter period either side of its edge. At gate level the reset test first looked 1 ns after reset, when every cell model's unit delay still showed x, so it now waits 5 ns.

Two tool limits shaped the code. Icarus 13 stops with an assertion (``eval_tree.cc:570``) when string parameters of different lengths are compared in a constant expression, so the bench uses integer codes. Yosys's ``read_verilog`` cannot parse size casts such as ``14'(x)``, so ``flow/gates.tcl`` reads the RTL with ``read_slang``.

Model's gain lag from the supply current
----------------------------------------

The model's LNA lag was fitted to the LNA's supply current, which settles later than its gain. It gave a TAU_LNA of 435 ns at tt and a ``gain_settle_ns`` about twice the whole converter's. The lag is now fitted to the envelope of a 919 MHz tone through the LNA after the bias step (175 ns at tt), and the model's figure is read from its own IF envelope. It agrees with the whole converter within 15 ns at tt and 12 ns at ss_cold (``doc/records.rst``). A one-period envelope rippled by about 1 % at twice the IF while the amplitude moved, which a second average over half a period removes.

Model comparator without hysteresis
-----------------------------------

The model's comparator first rose and fell at one threshold, V_TRIP. In the logic bench an open switch then gave 384 mV of IF offset with a 227 mV swing, which dipped under V_TRIP near each negative peak, so the low windows saw CMP low and the ``open_switch_a`` and ``open_switch_b`` cases ended in PASS. The circuit does not do this. With the open-switch patch, ``signoff sim ... selftest`` at each corner on commit e596b0c held CMP high through the whole faulty state and gave FAIL, because the comparator falls only at its lower threshold (hysteresis 46 to 62 mV). The model now falls at V_TRIP - V_HYST, with V_HYST from its ramp block run, and times the fall delay from that crossing, and both cases end in FAIL.

With unequal delays a short excursion above V_TRIP could also schedule the fall before the rise and leave the model's CMP stuck high. Such pulses are now swallowed, as the comparator swallows them.

Self-test in the low-power setting
----------------------------------

In the low-power setting the parked peak falls under the comparator's dynamic threshold at tt, ss_hot and ff_hot (180.5 against 189.5 mV at tt in ``make records`` on the working tree on top of commit 45f96b1), so a self-test in that setting would fail a good part. The self-test runs in the nominal setting only, as the datasheet states, and the model's records time the comparator's delays at 1.25 times the threshold in that setting.
