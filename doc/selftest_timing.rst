Self-test timing
================

Sequencer
---------

The sequencer counts CLK periods over one SYNC period and places its windows at fixed fractions of that count, so the windows keep their place in the SYNC period for any CLK from 10 to 50 MHz. CLK need not be locked to SYNC.

START, SYNC and CMP each pass through a two-flop synchroniser. SYNC and CMP then pass through two more flops, so that each CMP sample is judged against the SYNC sample taken at the same CLK edge. A SYNC level counts only after three equal samples in a row, which filters glitches. The sample at which SYNC is first seen high after a rise is numbered 0, and the windows are given in samples after it.

A test runs as follows:

1. START is taken on the first CLK edge at which the synchronised START is high, provided that START has been seen low since reset or since the last test. The sequencer raises PARK with PARK_STATE low (state A).
2. The sequencer waits for a SYNC rise and counts the CLK periods N to the next one. This first whole period is discarded. A count below 6 or above 64 ends the test at once with DONE and FAIL.
3. In state A it checks four SYNC periods with eight windows, a low window in the middle of each period and a high window about each of the next four SYNC rises.
4. PARK_STATE rises as state A's last window closes, and state B checks eight windows, starting with the low window about the next SYNC rise. That window opens about 0.7 of a SYNC period after PARK_STATE rises.
5. After state B's last window, PARK falls, DONE rises, and PASS or FAIL is set.

A high window matches when CMP is high at one of its samples at least, and a low window matches when CMP is low at every sample. PASS needs all sixteen windows to match. A dead bias holds CMP low through every high window, and an open mixer switch holds CMP high through one state's low windows, so both give FAIL.

After the count, each SYNC rise must come within 2 CLK periods of N after the previous one. An early or missing rise ends the test with DONE and FAIL. A watchdog ends any test 1024 CLK periods after START with DONE and FAIL, and releases PARK.

A good test ends at most 10.75 SYNC periods plus 8 CLK periods after START. In the logic bench it took 102 to 109 CLK periods at 10 MHz, 163 to 176 at 16.3 MHz and 492 to 509 at 50 MHz, so the watchdog is twice as long as the longest good test at 50 MHz.

Windows
-------

Each bound is (k N + r) / 64 rounded down, with a constant k and r for each, computed from N in the logic.

.. list-table::
   :header-rows: 1

   * - state
     - window
     - samples from the SYNC rise
     - N = 10
     - N = 16
     - N = 50
   * - A
     - low, mid-period
     - (24 N + 62) / 64 to (31 N + 10) / 64
     - 4 to 5
     - 6 to 7
     - 19 to 24
   * - A
     - high, about the rise
     - N / 4 + 2 before the rise to N / 4 after it
     - -4 to 2
     - -6 to 4
     - -14 to 12
   * - B
     - low, about the rise
     - (3 N + 2) / 64 before the rise to (6 N + 28) / 64 - 1 after it
     - 0 to 0
     - 0 to 0
     - -2 to 4
   * - B
     - high, mid-period
     - N / 4 to 3 N / 4
     - 2 to 7
     - 4 to 12
     - 12 to 37

A window's samples before the rise are counted from the previous rise, at N less the number given, so they move by one sample when the previous period held one CLK period more or less than N.

Arithmetic
----------

The synchroniser sees a SYNC edge at the first CLK edge after it, so sample 0 is taken 0 to 1 CLK period (Tclk) after the true edge. Sample j is therefore taken between j Tclk and (j + 1) Tclk after the SYNC edge. The count N is the whole number just below or just above 1 us / Tclk. When an edge falls on a CLK edge, the synchroniser can resolve it one CLK period early or late, so the arithmetic allows N, and the length of every later period, to differ from 1 us / Tclk by up to one CLK period each. The samples that a window counts back from the previous rise can then lie up to two CLK periods earlier or later against the next rise.

The timing contract puts CMP's pulse between a start of -270 to -120 ns and an end of +80 to +240 ns about the nominal SYNC edge, at every corner. With SYNC up to 100 ns early or late, the pulse seen by the sequencer starts after -370 ns and ends before +340 ns about the SYNC edge that it sees, and its shortest form (200 ns) is centred anywhere from -120 ns (SYNC late) to +80 ns (SYNC early). State B's pulse lies half a SYNC period later, about the SYNC fall. The windows must therefore meet these conditions at every CLK from 10 to 50 MHz:

* every sample of state A's low window lies after +340 ns and before +630 ns, the earliest start of the next pulse, and every sample of state B's low window lies after -160 ns and before +130 ns,
* a 200 ns pulse centred anywhere from -120 to +80 ns about its own edge holds a sample of its high window.

``tb/windows.py`` reads the constants of the bounds from ``rtl/sequencer.sv`` and evaluates these conditions with every count and every CLK phase, keeping 3 ns clear of each pulse edge for the flops' aperture. ``tb/run`` runs it with the benches, and a missed condition fails the row ``logic_window_band``. The table gives, from each state's own SYNC edge, the band of pulses that pass at every CLK phase: the start and end that the low windows allow, and the centres at which a 200 ns pulse is seen by the high window. It was made by ``tb/windows.py`` on the working tree on top of commit 45f96b1.

.. list-table::
   :header-rows: 1

   * - CLK
     - state
     - start after (ns)
     - end before (ns)
     - 200 ns pulse seen, centre (ns)
   * - 10 MHz
     - A
     - -397
     - +397
     - -197 to +296
   * - 10 MHz
     - B
     - -397
     - +497
     - -296 to +197
   * - 16.3 MHz
     - A
     - -445
     - +365
     - -342 to +342
   * - 16.3 MHz
     - B
     - -374
     - +497
     - -290 to +333
   * - 50 MHz
     - A
     - -497
     - +377
     - -317 to +337
   * - 50 MHz
     - B
     - -397
     - +417
     - -337 to +317

Over 10 to 50 MHz in steps of 0.25 MHz, the smallest margins to the contract's band with 100 ns of skew are 2.0 ns at the earliest start, 9.9 ns at the latest end, and 76.9 ns and 116.9 ns at the two ends of the pulse centre's range, each after the 3 ns aperture. The start and end are limited by the low windows at the low end of the CLK range, where one sample is 100 ns wide. The high windows are wider than the contract needs, so a comparator that is late against the band still passes as long as its pulse stays clear of the low windows.

Tester's limits
---------------

.. list-table::
   :header-rows: 1

   * - condition
     - limit or behaviour
     - cases in ``tb/sequencer_tb.sv``
   * - CLK
     - 10 to 50 MHz, not locked to SYNC
     - ``good_10m_*``, ``good_10m01_*``, ``good_16m3_*``, ``good_25m_*``, ``good_50m_*``
   * - SYNC against the tone
     - up to 100 ns early or late
     - ``sync_early_*`` and ``sync_late_*`` with the model at tt, ss_cold, ss_hot and ff_hot
   * - SYNC glitch
     - a pulse or a drop shorter than 2 CLK periods (40 ns at 50 MHz) is ignored
     - ``sync_glitch_high_50m``, ``sync_glitch_low_50m``, ``sync_glitch_high_10m``, ``sync_glitch_open_switch_b``
   * - SYNC period
     - 6 to 64 CLK periods, each later period within 2 CLK periods of the first, or else DONE and FAIL
     - ``sync_period_5_cycles``, ``sync_period_100_cycles``
   * - missing SYNC edge
     - DONE and FAIL about 4 CLK periods after the edge was due
     - ``sync_edge_missing``
   * - no SYNC
     - DONE and FAIL 1024 CLK periods after START
     - ``no_sync_50m``, ``no_sync_restart_50m``
   * - START width
     - at least 2 CLK periods high (a 30 ns START at 50 MHz is taken)
     - ``start_two_cycles_16m3``, ``start_30ns_50m*``
   * - START held high
     - one test only; a new test needs START low for at least 2 CLK periods, then high
     - ``start_held``
   * - START during a test
     - restarts the test in state A
     - ``restart_in_b``, ``no_sync_restart_50m``
   * - RST_N
     - asynchronous, at any time, even with START held; every output is low while RST_N is low, and after its release a START still held starts no test until it has been seen low
     - ``reset_in_a``, ``reset_in_done_start_held``

Unknown CMP
-----------

An undefined CMP level never reaches the sequencer's state as an unknown, because the first synchroniser flop settles it to 0 or 1 at every sample. The cell models carry x through instead, so neither the RTL nor the netlist can reach a verdict from an x input. In the ``dead_bias_cmp_unknown`` case, the bench therefore turns the model's x on CMP into a fixed-seed random bit at every CLK period, and expects FAIL at RTL and at gate level. A random CMP passes only if every sample of the eight low windows is low. The low windows hold at least 8 samples in all at any count from 10 to 50, and 12 at 16.3 MHz, so this happens with a probability of 1 in 256 at most, and 1 in 4096 at 16.3 MHz. Each high window must also see a high sample, which lowers it further.

Verification
------------

``make rtl`` compiles the RTL for d_cosim and synthesises it with Yosys to sky130_fd_sc_hd (``flow/gates.tcl``, typical Liberty) into ``build/rtl/sequencer_gates.v``. ``tb/run`` runs the logic bench and the reset test on both, the netlist with the kit's cell models at one unit delay per cell. The reset test holds RST_N low for 1 us and then runs 1300 CLK periods at 16.3 MHz, past the watchdog, with SYNC and CMP toggling and two STARTs, and counts every output and every flip-flop that is ever unknown. ``tb/known_misses.txt`` lists any case that fails and stays in, and the bench prints each one.

``signoff sim signoff/lnc.toml logic`` on the working tree on top of commit 45f96b1 gave ``window_band_failures = 0``, ``failures = 0``, ``reset_unknown_outputs = 0``, ``reset_unknown_state = 0`` and ``gate_failures = 0``, with 47 cases at each level and an empty list of known misses. The bench took 40 s on the RTL and 53 s on the netlist, side by side.
