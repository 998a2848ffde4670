Design review
=============

The plan of the converter was reviewed before design work by reading and hand calculation. Each finding below gives the failing case, its severity, the fix that the design carries, and the bench or run that covers it. A cover that names a part not built yet is open, and that part stands in ``signoff/pending``. The tables of the fourth and fifth reviews also name the run, commit and figure that closed each row, or say why the row is still open.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - The output pair sits outside both loops. With 12.5 mS of loop transconductance, 700 ohm loads and 6.7 mS in each output device the noise figure is over 6.5 dB before the input stage is counted.
     - serious
     - The input stage is complementary: the NMOS and a coupled PMOS share 2.5 mA a side and give about 45 mS, so its own noise is referred through a large transconductance, and its voltage gain ahead of the output pair is near 10. The output pair's 170 ohm source degeneration keeps its effective transconductance near 3.5 mS.
     - ``noise`` at every corner
   * - DR2
     - The constant-gm bias gives I R_L that grows with temperature, so the load drop is largest at ss_hot and can push the IF common mode below the follower's floor.
     - serious
     - The load drop at tt is VDDA less the IF common mode, 1.80 - 1.408 = 0.39 V on the schematic of commit b245d3c and 1.80 - 1.399 = 0.40 V on the schematic of commit 109b462. The conversion bench prints the IF common mode (``if_cm_v``) and the follower sink's drain voltage (``sink_vds_v``) at every corner.
     - ``conversion`` at every corner
   * - DR3
     - A follower with its body at VSS loses 1.8 to 2.6 dB into the IF load.
     - serious
     - The followers are low-threshold NMOS with the body tied to the source, drawn later in an isolated p-well over deep n-well.
     - ``conversion`` and ``wakeup`` at every corner
   * - DR4
     - A start-up that injects while the core current is near zero fires in power-down and fights the power-down switch.
     - serious
     - The start-up is gated by EN and its supply path is opened by EN.
     - ``powerdown`` at ff_hot, ``startup`` at every corner
   * - DR5
     - With a start-up on the wrong node the bias may land on the working solution by chance, so a dead-bias fault is missed.
     - serious
     - The self-test bench goes through power-down (EN low for 1 us) before START. The planted dead-bias fault (``tests/faults/dead_bias.patch``) puts the start-up's drain on VBP, and its entry fails ``selftest``, whose run prints the converter's supply current while checking (``idd_check_ma``). The entry on the model comes with the model.
     - ``selftest`` and fault entry ``dead_bias``; the model's entry is pending
   * - DR6
     - A dead bias leaves CMP floating, the bridge reads x, and an inequality test passes on x.
     - serious
     - CMP is held low when EN is low or the bias is missing, and the sequencer needs sixteen positive matches. An undefined CMP level is settled to 0 or 1 by the sequencer's first synchroniser flop (R4.10).
     - ``comparator`` bench (``cmp_low_dead_v``); the logic bench is pending
   * - DR7
     - A 110 mV parked amplitude against a 100 mV threshold, sampled late, with parked offsets left out, can fail a good part.
     - serious
     - The plan's parked amplitude of 190 mV and V_TH of 95 mV are no longer the design point. R3.1 replaced them with a threshold near half the parked amplitude, and the README's margin table checks it against this row's margins. SYNC and CMP pass through synchronisers of equal depth and every check is a window of four CLK periods.
     - ``selftest`` at every corner and in 16 mismatch samples, ``comparator`` prints V_TH
   * - DR8
     - The load nodes sit behind the IF filter and a step through the DC-blocked balun settles to zero, so the stability bench is blind.
     - serious
     - Current steps are injected at the pins with the balun and with the tester fixture, and the response is read at the output pair's gate net, which is not filtered.
     - ``stability`` at every corner
   * - DR9
     - CI time once the core is extracted, with a self-test run that also toggles the LO.
     - minor
     - The self-test holds the LO low. Measured bench times are in the README.
     - CI wall time in the README
   * - DR10
     - ngspice gives the port resistor the corner's temperature, so a hot corner flatters the noise figure.
     - serious
     - The noise bench's port and source resistors carry ``temp=-10.15``, because ngspice 45 gives an instance temperature T the noise of T + 27 K (``doc/failures.rst``). Its post step refuses a run whose port noise is not that of 290 K within 1 %. The other benches keep ``temp=16.85``, which affects no noise there.
     - ``noise`` at every corner, and a measurement test with a warm port

Second review
-------------

A second reading of the plan found the cases below. Each was run on the first-cut schematic where a run could show it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R2.1
     - The load drop is not worst at ss_hot. A constant-gm bias makes I R_L grow as 1/(beta R), so slow, hot transistors with low resistors at 1.62 V could push the IF common mode down by 0.25 V more than the locked ss_hot corner shows.
     - serious
     - The output pair's current is set by the ratio of the feedback resistor to the output degeneration, which are the same poly type, and by the input device's current density, so I R_L does not follow 1/(beta R) alone. The conversion deck of the ss_hot corner, rerun by hand outside CI with the kit's low resistor and capacitor models, gave an IF common mode of 1.169 V against 1.199 V with high resistors, a follower sink at 0.48 V and 25.1 dB of conversion gain.
     - conversion bench at ss, 85 C, 1.62 V with low resistors, run outside CI
   * - R2.2
     - The stability bench can print 0 % for a ringing LNA on the balun, because the balun's DC blocks make the early response a fraction of the final one.
     - serious
     - Each step is also applied to the same fixture with a resistor equal to the LNA's own input resistance at 915 MHz, measured in the same deck for differential and common mode. The overshoot is the LNA's peak over the fixture's peak, both normalised to the span 1 to 4 ns after the step.
     - ``stability`` at every corner
   * - R2.3
     - A tester that powers up with empty 100 nF load-board capacitors starves the LNA when START comes 3 us after EN, so a good part fails.
     - serious
     - The tester fixture uses 10 nF, the bench starts with those capacitors empty, and START follows EN by 30 us. The replicas are a tail-limited pair, so they cannot drain the charging current while the input is low (see ``doc/failures.rst``).
     - ``selftest`` at every corner and in 16 mismatch samples
   * - R2.4
     - Wake-up judged against the end of its own 3 us run can pass a slow tail.
     - serious
     - The wakeup deck runs an enabled start first, at the same corner and with the same netlist, and takes the final supply current and IF common mode from its last 1 us.
     - ``wakeup`` at every corner

Third review
------------

The first circuit was read again as netlists, operating points and waveforms, and the remaining plan (corners and core, then the model, logic and datasheet) was read against the sign-off command's rules. The R rows come from the first reading and the P rows from the second. Each fix below was shown by the run that the last column names.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R3.1
     - The parked IF amplitude is 298 to 418 mV over the corners and V_TH 84 to 101 mV, so the threshold sits at a fifth to a third of the amplitude rather than near half of it.
     - serious
     - The comparator's mirror is 1 to 20 instead of 1 to 5, which puts V_TH at 160 to 194 mV against a parked amplitude of 302 to 422 mV, a ratio of 0.40 to 0.62. The pair stays near weak inversion, so V_TH rises with temperature while the parked IF is lowest at ff_hot, and the ratio is above half there and below it at ss_cold. Three project rows judge it: ``comparator_threshold`` (80 to 240 mV at every corner), ``comparator_threshold_mismatch`` (mean plus and minus three sigma inside 80 to 240 mV over 16 samples) and ``selftest_offset`` (parked offset under 40 mV in every sample). The bounds come from the self-test margins with A_min near 300 mV and 40 mV for three sigma of threshold and offset together.
     - ``comparator`` and ``selftest`` at every corner and in 16 mismatch samples
   * - R3.2
     - The converter's DSB noise estimate is not printed.
     - serious
     - The noise bench runs ``.noise`` twice with every device's share: the front end at 915 MHz through the balun, and the IF output at 4 MHz with the switches parked and a 100 ohm differential source on the pins. ``nf_dsb_db`` is 1 + (pi^2/8)(F_LNA - 1 + N_IF/N_source), an estimate that takes the front end's noise as white over the LO harmonics and leaves out the switches' noise while they change state. It reads 5.06 / 4.84 / 5.87 / 5.61 dB at tt / ss_cold / ss_hot / ff_hot. The same shares showed that the port resistor had been at 317 K (``doc/failures.rst``).
     - ``noise`` at every corner
   * - R3.3
     - The wakeup deck takes about 580 s a corner, and the extracted core lengthens every transient, so CI may pass 30 minutes.
     - serious
     - The maximum time step is 20 ps in the conversion and wakeup decks and 4 ps in the iip3 deck, which moved no figure by more than 0.004 dB or 0.05 % in the recorded comparison at tt (README). Magic's extraction of the LNA has one instance a finger, 322 in all, which made a conversion run six times longer than on the schematic, so the benches simulate the same extraction with each transistor's fingers joined (``tools/merge_fingers.py``), which sign-off holds to the schematic in LVS. The three configurations run side by side and faults run after every other check. The whole ``.ci/run`` on commit 246f086, before the model, the logic bench and the flow existed, took 17 min 53 s on eight cores.
     - CI wall time and the CPU table in the README
   * - R3.4
     - A dead-bias fault on ``main`` reruns the longest bench at every corner.
     - minor
     - The dead-bias fault has one entry, on ``selftest``, and gets a second on ``wake_gain_model`` when the model exists.
     - fault entry ``dead_bias``
   * - R3.5
     - The conversion gain uses the port node's voltage, which a mismatched input lowers below half the EMF.
     - minor
     - The README states the definition beside the results, and the conversion bench prints ``cg_emf_db``, the IF amplitude over half the source EMF, which is 23.46 dB at tt against 25.89 dB by the port node.
     - ``conversion``
   * - P1
     - The open-switch fault patches the mixer's schematic, but every bench simulates the mixer's extraction, so the patch changes nothing and the fault is not caught.
     - serious
     - The patch opens the drain of switch M1 in ``layout/mixer.tcl`` and in the schematic, and its entry's build remakes the netlists, the layout and the extraction.
     - fault entry ``open_switch``
   * - P3
     - The CPU estimate left out the model's whole-circuit run and ``mixer.toml``'s conversion runs and came to about 145 CPU minutes on the schematic, twice that extracted. A crossing kept as a corner of the converter's configuration would run every row there.
     - serious
     - As R3.3. The crossings run outside CI through ``make crossings``, and none was kept as a corner.
     - CI wall time in the README, ``doc/crossings.rst``
   * - P4
     - Dropping all of ``core_wires`` once the core is drawn would also drop the pins' pad, ESD and route capacitance and the route between the two cells, which lie in neither layout and would flatter S11 and NF.
     - serious
     - ``spice/wires.spice`` keeps ``pin_loads`` (100 fF a pin) and ``core_route`` (20 fF a side between the LNA and the switches) in every bench, beside the extracted cells.
     - ``sparam`` and ``noise`` on the extracted core
   * - P5
     - ``signoff run`` runs only benches that a row names, so the comparator bench never ran in CI and nothing printed V_TH or its spread.
     - serious
     - As R3.1, and the selftest bench prints the parked offset of each state in each sample (``if_offset_a_mv``, ``if_offset_b_mv``).
     - ``comparator`` rows, ``selftest_offset``
   * - R3.6
     - With SYNC absent the sequencer never sets DONE, so a tester waits for ever.
     - serious
     - A watchdog counts 512 CLK periods (31.4 us) from START and then ends the test with DONE and FAIL and releases the mixer. The longest good sequence in the logic bench took 177 periods, so the time-out still gives a verdict with SYNC at half speed. A new START restarts the count. Without the watchdog the bench's ``no_sync`` case saw no DONE within its bound.
     - ``logic`` bench, cases ``no_sync``, ``no_sync_restart`` and ``watchdog_margin``
   * - R3.7
     - Every leaf schematic is a grid of devices joined only by net labels, which a reader cannot follow as a circuit.
     - minor
     - The lna and mixer schematics are drawn with wires, signal flow from the inputs on the left to the outputs on the right, and the two halves mirrored about a vertical centre line, so the N half runs from right to left. Every net keeps its name. ``tools/same_netlist.py`` compares xschem's netlist of each cell with the netlist written before the redraw (``tests/cases/lna.before.spice`` and ``mixer.before.spice``) and finds the same subcircuit line and element lines, and the open-switch patch was regenerated so that the patched netlists are also the same.
     - ``test_redrawn_schematics_keep_their_netlists`` in ``tests/run``
   * - P2
     - With a dead bias, the model's settling measure gets a zero final value, or a start-up lower bound that a first-order lag turns into about 1.45 us, so ``wake_gain_model`` passes. A figure that is not finite makes the bench exit non-zero, which is an error and not a caught fault.
     - serious
     - The model bench takes its final gain from the model with enabled-start parameters, whose bias block run is kicked into the running state by 20 uA into VBN for its first 200 ns. A ``.nodeset`` alone did not reach that state at ss_cold with the dead-bias patch (``doc/failures.rst``). The bias block run from power-down decides whether the bias starts (above half the enabled-start current at the end). A bias that never starts keeps the model's gain at zero for the whole record, and ``gain_settle_ns`` is then the record's length after EN (6000 ns), printed with a note that it is a lower bound. Every printed figure is finite and the bench exits 0. With the dead-bias patch at tt the bench printed ``gain_settle_ns = 5999.3`` and ``gain_settled = 0``.
     - fault entry ``dead_bias_model``
   * - P6
     - The model as first planned had one frequency and no nonlinearity, so it could not make the long records (gain across the band, IM3 against level) that CI leaves to it.
     - minor
     - The model's front end is one resonance fitted to the LNA block's AC gain from 0.8 to 1.0 GHz, within 0.04 dB at every corner, and its LNA carries a third-order term taken from a two-tone run of the LNA alone into the parked switches. ``make records`` runs both at every corner and writes ``doc/records.rst``.
     - ``make records``, ``doc/records.rst``

Fourth review
-------------

The built converter of commit f013c84 was read as netlists, operating points, layouts and waveforms, and run outside CI on a 135-point grid of process (tt, ss, ff, sf, fs), temperature (-40, 27 and 85 C), supply (1.62, 1.80 and 1.98 V) and R and C (low, nominal, high), on cold IIP3 points and at the current extremes. R4.7 to R4.10 concern the comparator's timing, the sequencer and the model. R4.11 concerns the documents and is not listed here.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 14 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - closed by
   * - R4.1
     - S11 above -9 dB at 21 of 135 grid points, all at nominal or high R and most at 1.62 V (worst -7.12 dB at ff, 85 C, 1.62 V, high R), and 0.06 dB of margin at ss_cold. The input impedance was 176 - j31 ohm at tt and grew about as R squared, because g_m followed 1/R and R_F follows R, and the input stage's gain A fell from 12.3 to 8.8.
     - serious
     - The zero-TC bias makes the replica's g_m follow 1/R, so both terms of the input conductance go as A / R and the impedance depends on R to first order. Input devices at L = 0.18 um raise A to 16.3 at tt, and R_DEG of 10 um (2.58 kohm) centres the differential input impedance at 130 + j3 ohm at tt. In hand runs A is at least 13.0 at every grid point (``doc/lna_design.rst``).
     - ``sparam`` at every corner, ``make crossings``
     - Run C, the sign-off run of ``signoff/lnc.toml`` on commit 400a518 with the LNA and the mixer extracted (README, Results), gave a worst S11 of -15.30 / -13.10 / -9.76 / -18.45 dB at tt / ss_cold / ss_hot / ff_hot. ``make crossings`` on commit 247e597 met the -9 dB limit at all 40 points where ``sparam`` ran, and missed the aim of -10 dB at tt, ss and sf at 85 C, 1.62 V, high R and C (-9.97, -9.76 and -9.55 dB), which are listed in ``signoff/pending``. The crossings run does not print A, so the bound of 13.0 rests on the design note's hand runs of commit 109b462.
   * - R4.2
     - IIP3 under -12 dBm at ss, sf and fs at -40 C, 1.62 V, high R (-12.46, -12.54 and -12.13 dBm), because the output pair's current followed the bias down to 0.45 mA. The recorded attempts show a trade and not a row out of reach (``doc/failures.rst``).
     - serious
     - The zero-TC bias holds the output pair at 78 % of its tt current at ss_cold (636 against 818 uA), 2 points under the aim of 80 %. The intercept at ss_cold is now set more by the replica's linear range and the loop gain than by the output pair.
     - ``iip3`` at every corner, cold grid points in ``make crossings``
     - Partly. Run C gave an IIP3 of -9.77 / -10.38 / -10.00 / -8.90 dBm at tt / ss_cold / ss_hot / ff_hot against -12 dBm. In ``make crossings`` on commit 247e597 the high-R points at -40 C and 1.62 V gave -10.38 to -10.90 dBm, which also meet the aim of -11 dBm. The row is open at the low-R points of every process and at fs with high R, one of the three points that failed, because the bench gives no figure there. The IM3 slope of 3.52 to 3.80 leaves the bench's range of 2.5 to 3.5, and these points are listed in ``signoff/pending``.
   * - R4.3
     - The VDDA current with the LO running spread from 4.0 mA (ss_cold) to 11.5 mA (ff_hot).
     - minor
     - The zero-TC bias's unit current runs from 85 % (ss_hot) to 112 % (ff_hot) of its tt value, where the beta multiplier ran from 60 % to 163 %. The project row ``active_current_corners`` holds the current to 10 mA at every locked corner.
     - ``conversion`` at every corner
     - Run C, 8.08 / 6.62 / 6.59 / 9.90 mA at tt / ss_cold / ss_hot / ff_hot, with the input stage at 2.4 bias units (B2). ``make crossings`` on commit 247e597 gave 10.16 mA at ff, -40 C, 1.98 V, low R and C, outside the locked corners, and that point is listed in ``signoff/pending``.
   * - R4.4
     - The drawn LNA breaks the technology LEF's current densities. Each NMOS drain tap is one via2 cut carrying 2.0 mA at tt and 2.9 mA at ff_hot against 0.48 mA, the PMOS taps have two cuts and each output-quad tap one (0.58 mA at ff_hot), and three of four metal-2 drain tracks carry more than 2.8 mA/um at ff_hot.
     - serious
     - Cut arrays at every change of layer that carries DC and wider tracks in the redrawn LNA, with a current-density record of every DC branch.
     - the current-density record ``doc/current_density.rst``, regenerated with each layout
     - ``make density`` on commit 6a53f23 (``doc/current_density.rst``) holds every DC branch above 0.3 mA of the LNA and the mixer at ff_hot in the high-linearity setting to the technology LEF's densities. The worst ratio is 0.89 (the mixer's INP bus, via1), and no branch is above 1. The LNA layout has changed since only in the length of R_L (commit 247e597), which MSB bypasses in that setting.
   * - R4.5
     - The input devices' diffusion is contacted at one spot per finger and each gate finger at one end, which leaves about 15 ohm in each drain, 12 ohm of source degeneration and 9 to 13 ohm of gate resistance that the capacitance-only extraction cannot see. With that estimate added by hand, S11 at ss_cold was -8.12 dB.
     - serious
     - Contacts along each finger and gates contacted at both ends in the redrawn LNA, an estimate of each input device's resistances in a note, and one record of S11 and NF with Magic's resistance extraction.
     - ``sparam`` and ``noise`` on the redrawn LNA, the resistance-extraction record
     - Partly. The LNA drawn since commit 629a6a0 contacts each finger's diffusion along its length and each input gate at both ends (``layout/lna.tcl``), and run C simulated it with capacitance-only extraction. The hand estimate in ``doc/lna_design.rst`` (section Contacts and series resistance) gives 3.1 ohm of gate resistance a side for the NMOS and 1.4 ohm for the PMOS, and about 0.1 dB of noise figure at ss_hot, which would put run C's 4.86 dB near 4.96 dB. The row is open for the record of S11 and NF with Magic's resistance extraction, which has not been made and is listed in ``signoff/pending``.
   * - R4.6
     - Magic counts metal 4 over metal 3 inside each MIM (about 4 % of the MIM, 181 fF of the LNA's 639 fF of wiring), and the pin, LO and IF loads in ``spice/wires.spice`` were relabelled as routes to the cell when the blocks were drawn, so the route inside the cell was counted twice.
     - minor
     - The finger merge takes the overlap off each MIM's plate capacitor when asked (``--remove-mim-overlap``), which the LNA's build does. Each wire load states what it stands for outside the drawn cells. The mixer keeps the overlap, because signoff refuses its corrected netlist, which holds 139.1 fF of wiring, under half of the 522.5 fF that Magic finds.
     - the MIM cases of ``tests/test_merge.py``, the README's wiring figures
     - Partly. The LNA's merged extraction drops the overlap (134 fF a MIM on commit 400a518), as it has since commit c4c8817, and the wire loads state what they stand for since commit f25384f. The README's wiring figures are those of commit 400a518, 903 fF in the LNA with the overlap removed and 522 fF in the mixer with it counted. The row is open for the mixer, because signoff refuses its corrected netlist, and ``signoff/pending`` lists that as a tool item (``mixer_mim_overlap``).
   * - R4.7
     - The comparator is slow for its 1 MHz tone. Its output rose 125 to 285 ns after the IF crossed V_TH, and at ss_cold a 220 mV peak never tripped the 160 mV threshold. The margin table and the self-test's detection limit used the static threshold.
     - serious
     - A new comparator (``doc/comparator_design.rst``) with one tail per input device joined by a poly resistor, a 1 to 2 mirror, a second gain stage and a switched hysteresis, at 14 to 20 uA. The ``comparator`` bench drives it with a growing 1 MHz sine at each corner's parked IF common mode and prints the dynamic threshold and the pulse's start and end from the sine's peak at the corner's smallest parked peak. The ``parked`` bench gives the front end's lead at 1 MHz. The margin table and the detection limit in the README use the dynamic threshold, and the model carries it.
     - ``comparator`` and ``parked`` at every corner, 16 mismatch samples at tt, rows ``comparator_dynamic_threshold``, ``comparator_dynamic_threshold_mismatch``, ``comparator_pulse_start``, ``comparator_pulse_end`` and ``parked_lead``
     - ``signoff sim`` of ``comparator`` and ``parked`` at each corner on commit e596b0c, LNA and mixer extracted. Dynamic threshold 197.0 / 205.0 / 197.0 / 189.3 mV at tt / ss_cold / ss_hot / ff_hot, 0.43 to 0.48 of the smallest parked peak, and 168.4 to 219.6 mV at three sigma over the 16 samples at tt. Pulse from the IF's peak -165.7 / -160.4 / -153.0 / -160.2 ns to +211.6 / +202.7 / +200.2 / +211.1 ns, and lead 23.3 / 22.9 / 21.8 / 23.7 ns, so the pulse runs from -189 to -175 ns to +178 to +188 ns about the SYNC edge. The smallest DR7 margins are 178.7 mV (good part, ss_hot) and 155.0 mV (silent chain, ff_hot).
   * - R4.8
     - A good part failed with SYNC 100 ns late (11 of 12 CLK phases at tt in the model), with CLK at 10 MHz (8 of 12), or with a 30 ns START (missed in 6 of 12), and none of these limits was stated.
     - serious
     - The sequencer counts the CLK periods of one SYNC period and places its windows at fixed fractions of the count (``doc/selftest_timing.rst``). START is taken when it is high for 2 CLK periods and has been seen low before, SYNC levels need three equal samples, and RST_N may come at any time. The datasheet states the tester's limits.
     - the logic bench's cases at 10, 16.3, 25 and 50 MHz, SYNC 100 ns early and late at each corner's model parameters, SYNC glitches, a missing SYNC edge, START for 2 CLK periods, a 30 ns START, START held and RST_N during DONE with START held; ``selftest_sync_late`` and ``selftest_sync_early`` at every corner
     - ``tb/run`` on commit aedc2f4 gave 0 failures in 47 cases at RTL and at gate level, with no listed misses. ``signoff sim`` of ``selftest_sync_late`` and ``selftest_sync_early`` at each corner on commit e596b0c gave verdict 1 at all four corners each, and ``selftest`` gave verdict 1 at every corner and in all 16 mismatch samples at tt.
   * - R4.9
     - ``gain_settle_ns`` was the LNA's supply-current lag by formula (T_BIAS + 2.22 TAU_LNA), not a gain settling. In a block run at ss_cold the gain was within 1 dB 675 ns after the bias step, while the model said 1358 ns.
     - serious
     - The LNA's gain lag is fitted to the envelope of a -40 dBm tone through the LNA after the bias step (``lna_wake.sp``), and ``gain_settle_ns`` is read from the 4 MHz envelope of the model's simulated IF against the IF of the enabled-start model.
     - ``model`` at every corner (``wake_gain_model``), the record in ``doc/records.rst``
     - ``signoff sim signoff/lnc.toml model --corner tt`` on commit aedc2f4 gave ``gain_settle_ns`` 515.9 ns and ``cg_error_db`` 0.170 dB. On the working tree that became commit e596b0c, whose gain path is the same, ss_cold / ss_hot / ff_hot gave 690 / 710 / 384 ns and 0.145 / 0.141 / 0.225 dB. The gain-envelope fit gives a TAU_LNA of 175 ns at tt, where the supply-current fit gave 435 ns. The whole converter's ``wakeup`` bench settled its gain within 1 dB in 501 ns at tt and 678 ns at ss_cold, against the model's 516 and 690 ns (``doc/records.rst``).
   * - R4.10
     - Removing the reset of the state register left the RTL reset test and the logic bench passing, because RTL's ``if (x)`` takes the else branch, while the synthesised netlist showed three unknown outputs. Yosys turns ``===`` into ``==``, so the x-guard on CMP existed only in RTL simulation.
     - serious
     - ``make rtl`` synthesises the sequencer with Yosys, and ``tb/run`` runs the logic bench and the reset test on the RTL and on that netlist with the kit's cell models. The reset test checks every flip-flop and output for x through 1300 CLK periods, past the watchdog, with SYNC and CMP toggling. The ``===`` claim is removed: the first synchroniser flop settles an undefined CMP to 0 or 1, and the bench replaces an x CMP by a fixed-seed random bit and expects FAIL.
     - rows ``logic_gate_level`` and ``logic_reset_state``, the fault ``logic_missing_reset``
     - ``tb/run`` on commit aedc2f4 gave ``gate_failures = 0``, ``reset_unknown_outputs = 0`` and ``reset_unknown_state = 0``. With ``tests/faults/missing_reset.patch`` applied to a copy of commit e596b0c, ``make rtl`` and ``tb/run`` gave 3 unknown outputs, 3 unknown flip-flops and 78 failures at gate level. The ``.ci/run`` of this revision runs the fault through signoff.
   * - R4.12
     - PARK and PARK_STATE enter VDDA blocks at VCCD levels, while the datasheet lets the two supplies range independently.
     - minor
     - The self-test and the powered-down current are run with one supply at 1.62 V and the other at 1.98 V, both ways, before the datasheet lets the two supplies differ.
     - ``selftest`` and ``powerdown`` at the mixed-supply crossings of ``make crossings``
     - ``make crossings`` on commit 247e597 ran both benches at tt and 27 C with VDDA at 1.98 V and VCCD at 1.62 V, and with the reverse. The self-test passed at both points (verdict 1), and the powered-down VDDA current was 0.0015 uA and 0.00075 uA against 1 uA (``doc/crossings.rst``).

Fifth review
------------

The plan beyond the specification (the bias-current setting, the centred operating point, the drawn-block rules and the self-test timing) was read once against the specification, the locked rows and its own budgets, by hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 14 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - closed by
   * - B1
     - In the high-linearity setting, 3 dB more IIP3 needs about 1.41 times the output pair's current. That would raise the load drop at ss_hot from about 0.55 V to 0.77 V and leave an IF common mode of 0.85 V at 1.62 V, under the follower's 0.92 V floor, and a flatter bias makes it worse.
     - serious
     - Only the output pair's current changes. MSC closes RH in parallel with the output pair's source resistor, which gives 1.47 times the nominal current, and the load resistance is not switched. The project row ``load_drop_high_linearity`` holds the load drop to 0.70 V at ss_hot, and ``conversion_gain_high_linearity`` judges the gain there.
     - ``conversion_high_linearity`` at ss_hot (load drop, IF common mode, sink drain voltage)
     - Run C gave a load drop of 0.55 V at ss_hot in the high-linearity setting against 0.70 V, with an IF common mode of 1.069 V, a sink drain voltage of 0.425 V and a conversion gain of 29.21 dB. In the nominal setting the IF common mode was 1.367 / 1.249 / 1.239 / 1.502 V and the sink drain voltage 0.727 / 0.535 / 0.585 / 0.926 V at tt / ss_cold / ss_hot / ff_hot.
   * - B2
     - Centring the input on 100 ohm removes the 1.8 dB voltage step-up that hid the later stages' noise, which would raise NF at ss_hot from 4.66 dB to about 4.9 to 5.0 dB. A low-power cut taken from the input stage would put it near 5.0 to 5.2 dB.
     - serious
     - The centre was set by a noise budget for matched pins at ss_hot (``doc/lna_design.rst``), at 130 ohm at tt. A was raised with longer input devices rather than R_F lowered. The input stage runs at 2.4 bias units instead of 2.2 (M4 W = 4.8 um), because the extracted core gave 5.009 dB at ss_hot in the ``.ci/run`` on commit 0ec80d7. Low power keeps the input stage's current and cuts only the output pair, to 45 % of its nominal current with R_L at L = 0.7 um, and ``nf_low_power`` is judged at tt and printed at ss_hot.
     - ``noise`` at every corner, ``noise_low_power`` at tt and ss_hot, the design note's budget
     - Run C gave an NF of 3.65 / 3.14 / 4.86 / 4.01 dB at tt / ss_cold / ss_hot / ff_hot against 5 dB. With 2.4 units ``signoff sim`` on commit 6a53f23 gave 4.57 dB on the schematic and 4.87 dB extracted at ss_hot (``doc/failures.rst``). In low power run C gave 4.77 dB at tt and 6.33 dB at ss_hot, where the figure is printed only. The budget's 4.8 dB at ss_hot is not held with the drawn core, and ``make crossings`` on commit 247e597 gave 4.86 and 4.81 dB at ss and sf at 85 C, 1.62 V, high R and C, which are listed in ``signoff/pending``.
   * - B3
     - "A pulse wide enough" cannot give 100 ns of SYNC tolerance. With 250 ns windows the pulse must start within about 50 ns of the SYNC edge and end 200 to 400 ns after it, the front end leads SYNC by about 70 ns at 1 MHz, a fast comparator (50 ns) misses the high window with SYNC late, and a slow one (300 ns) hits the low window with SYNC early.
     - serious
     - The pulse's start and end are measured from the tone's peak with the front end's lead at every corner and over mismatch, and the windows are placed from a band that holds them with margin: a start from -270 to -120 ns and an end from +80 to +240 ns about the nominal SYNC edge. ``tb/windows.py`` checks the RTL's window fractions against that band with 100 ns of skew over 10 to 50 MHz.
     - ``comparator``, ``parked``, the ``selftest_pulse_*`` rows and ``selftest_sync_late`` and ``selftest_sync_early`` at every corner, the row ``logic_window_band``
     - On commit e596b0c the lead measured 21.8 to 23.7 ns, not 70 ns, and the pulse ran from -189 to -175 ns to +178 to +188 ns about the SYNC edge at the four corners, and from -196.8 to -177.9 ns to +180.0 to +196.6 ns over the 16 samples at tt, at least 43 ns inside the band. ``tb/windows.py`` on commit aedc2f4 gave 0 failures, with smallest margins of 2.0 ns at the band's earliest start and 9.9 ns at its latest end.
   * - B4
     - CLK from 10 to 50 MHz broke the fixed counts. The 512-period watchdog was 10.24 us at 50 MHz against a 10.86 us good sequence, 4-period windows were 80 ns at 50 MHz and 400 ns at 10 MHz, and the flow timed 40 ns.
     - serious
     - Windows at fractions of the counted SYNC period, a watchdog of 1024 CLK periods, and the flow timed at 20 ns with the 5 % derate.
     - the logic bench at 10, 10.01, 16.3, 25 and 50 MHz, the flow rows
     - ``tb/run`` on commit aedc2f4 passed every CLK case, and the longest good test at 50 MHz took 509 CLK periods against the watchdog's 1024. ``signoff sim signoff/lnc.toml flow`` on commit e596b0c's RTL gave 0 route violations, setup slack 6.190 ns slow and 15.188 ns fast, and hold slack 0.631 ns slow and 0.200 ns fast at 20 ns.
   * - B5
     - Every binding row at every corner in two more settings adds about 115 CPU minutes (conversion, wakeup and iip3 at four corners each), and setting-change transients with the LO running about 80 more.
     - serious
     - Each setting is judged at tt and at the corner that bounds it, in short benches that ``tools/setting_decks.py`` copies from the nominal decks. The active current comes from a 300 ns ``idd`` run over 100 LO periods, and the setting change runs with the switches parked. ``setting_change_lo`` runs the same change with the LO running for the comparison, and no row uses it. The setting benches are not in ``make crossings``, so the settings' other corners are not run.
     - CI wall time in the README
     - Run C took 14 min 11 s on eight cores (96 CPU minutes), of which the settings' benches took 774 s of CPU. The whole ``.ci/run`` in a clean clone of commit 8c887eb with an empty HOME took 19 min 53 s on eight cores (138 CPU minutes), inside the 30 minutes, with the same figures as run C in every row. The ``.ci/run`` of commit 5a9e1bc, with the self-test timing's benches added, took 47 min 14 s (320 CPU minutes) on a host that ran the unchanged decks about twice as slowly, and that miss is listed in ``signoff/pending`` (``ci_wall_time``). ``signoff sim signoff/lnc.toml setting_change_lo --corner tt`` on the tree of commit 400a518, with the LNA and the mixer extracted, settled the change with the LO running in 51.56 ns, against 51.6 ns parked in run C.
   * - B6
     - Several minor cases. The iip3 bench's fixed levels leave the slope range in the other settings (compression in low power at ss_cold, a floor near -67 dBc in high linearity at ff_hot). The gate-level bench needs the synthesised netlist in the build, and the reset fault must rebuild it. A promise that a setting change never trips the comparator cannot hold with a signal, and an ISET change during the self-test moves the pins' common mode on a 10 us scale. A current spread of 1.6 to 1 conflicts with A of at least 10 at hot corners. Low power cannot promise the wake-up and main rows. Centring cuts the parked amplitude by about 2 dB, so ff_hot's DR7 margin falls to about 15 mV unless V_TH follows in the same step.
     - minor
     - ``setting_change_cmp_edges`` asks for no comparator edge with no input, and the setting is static and never changed by the sequencer. The spread aim is replaced by ``active_current_corners`` and the output pair's cold current (R4.2). The locked rows judge the nominal setting only. The high-linearity iip3 copy takes its own tone levels from ``tools/setting_decks.py``, -34 and -28 dBm, which sit as far below that setting's compression point as the nominal -33 and -27 dBm sit below the nominal one, and low power has no iip3 bench. Synthesis runs in ``make rtl``, and the missing-reset fault rebuilds the netlist (R4.10). V_TH was kept with the centred LNA, because every DR7 margin held, and the redesigned comparator's dynamic threshold sits at 0.43 to 0.48 of the parked peak (R4.7).
     - as listed
     - Partly. In run C the high-linearity iip3 copy gave -9.18 dBm at tt and no figure at ss_cold, where the IM3 slope of 3.52 leaves the bench's range. A change of setting settled in 51.6 / 53.2 / 52.8 / 50.6 ns at tt / ss_cold / ss_hot / ff_hot with 0 comparator edges. At the same corners the parked peak in state A was 463 / 450 / 413 / 426 mV against a V_TH of 172.6 / 159.7 / 194.6 / 186.0 mV. With 25 mV for three sigma from the 16 samples at tt, peak - V_TH - 3 sigma is 265 / 262 / 191 / 215 mV and V_TH - 3 sigma is 148 / 135 / 170 / 161 mV, against the README's 20 mV for a good part and 40 mV for a silent chain. On commit e596b0c the dynamic threshold gives margins of at least 178.7 mV for a good part and 155.0 mV for a silent chain with 34.3 mV for three sigma (R4.7), and the logic bench and reset test run at gate level with 0 failures on commit aedc2f4 (R4.10).
