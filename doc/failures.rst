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

The input PMOS is now an amplifier too. Its gate is coupled to the pin through 2 pF and biased from a local diode through 45 kohm, so it adds its transconductance to the input device's and is no longer a separate noise source. It is a high-threshold device at L = 0.15 um, because a regular PMOS of that length leaks several microamps at ff_hot. Each side runs at 2.5 mA. In the sign-off run ``noise`` gives 3.81 dB at tt and 4.66 dB at ss_hot.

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

``iip3`` misses the specification's -12 dBm at ss_cold. The constant-gm bias runs at about 60 % of its typical current there, and the output pair, whose current follows the bias, clips first. Three attempts are recorded here.

1. Tones at -27 and -21 dBm: the IM3 slope was 2.17 at ss_cold, outside the bench's 2.5 to 3.5, because the higher level was near compression. The levels are now -33 and -27 dBm, which gave -12.07 dBm at ss_cold with a slope of 2.93.
2. Output devices widened from 80 to 100 um for 25 % more current at the same gate voltage: -11.76 dBm at ss_cold, a pass by 0.24 dB.
3. The tail-limited replica pair above, which the self-test needs, lowered the output pair's current at ss_cold to about 0.45 mA: -12.67 dBm at ss_cold, -9.0 dBm at ss_hot.

The row stays open. A higher output-pair current at the slow, cold corner, or less voltage gain ahead of the output pair, are the next steps.

Port resistor hotter than stated in the noise bench
---------------------------------------------------

The noise bench gave its port resistor ``temp=16.85`` so that its noise would be that of 290 K at every corner. With the device shares that ``.noise`` writes, the port's share referred to the source came out 9.3 % above 4kT R at 290 K, the same at -40 C, 27 C and 85 C. A one-resistor deck showed the cause: ngspice 45 gives a resistor with an instance temperature T the noise of T + 27 K, whatever the circuit temperature. The port was at 317 K, so ``nf_lna_db`` read high by up to 0.4 dB (3.81 dB against 3.64 dB at tt).

The port and the differential source resistors of the noise bench now carry ``temp=-10.15``, which gives 290 K, and the post step refuses a run in which the port's noise, referred to its EMF, is not that of 290 K within 1 %. The other benches keep ``temp=16.85`` because they run no noise analysis.

Comparator threshold far below half the parked IF
-------------------------------------------------

The first comparator took its threshold from a 1 to 5 mirror under a PMOS pair near weak inversion: 84 to 101 mV over the corners, against a parked IF of 298 to 418 mV, a fifth to a third of it. A silent chain could never trip it, but a good part's margin to the threshold was three times its margin to the noise floor.

The mirror is now 1 to 20, which puts the threshold at 160 to 194 mV. Because the pair stays near weak inversion the threshold grows with temperature like the old one, while the parked IF is lowest at ff_hot, so the ratio runs from 0.40 at ss_cold to 0.63 at ff_hot rather than sitting at one half everywhere.
