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
     - The self-test bench goes through power-down (EN low for 1 us) before START. The planted dead-bias fault entries are not built yet.
     - ``selftest``; the fault entries are pending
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
     - Every port resistor carries ``temp=16.85`` (290 K).
     - ``noise`` at every corner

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
