Design review
=============

The plan of the converter was reviewed before design work by reading and hand calculation. Each finding below gives the failing case, its severity, the fix that the design carries, and the bench or run that covers it. A cover that names a part not built yet is open, and that part stands in ``signoff/pending``.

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
     - The load drop is 0.46 V at typical. The conversion bench prints the IF common mode (``if_cm_v``) and the follower sink's drain voltage (``sink_vds_v``) at every corner.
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
     - CMP is held low when EN is low or the bias is missing, and the sequencer compares with ``===`` and needs sixteen positive matches.
     - ``comparator`` bench (``cmp_low_dead_v``); the logic bench is pending
   * - DR7
     - A 110 mV parked amplitude against a 100 mV threshold, sampled late, with parked offsets left out, can fail a good part.
     - serious
     - The parked amplitude is designed near 190 mV and V_TH near 95 mV. SYNC and CMP pass through synchronisers of equal depth and every check is a window of four CLK periods.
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
     - The maximum time step is 20 ps in the conversion and wakeup decks and 4 ps in the iip3 deck, which moved no figure by more than 0.004 dB or 0.05 % in the recorded comparison at tt (README). Magic's extraction of the LNA has one instance a finger, 322 in all, which made a conversion run six times longer than on the schematic, so the benches simulate the same extraction with each transistor's fingers joined (``tools/merge_fingers.py``), which sign-off holds to the schematic in LVS. The three configurations run side by side and faults run after every other check. The whole ``.ci/run`` took 17 min 53 s on eight cores.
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
