Design failures
===============

Each entry gives what failed, the cause, and the fix. Figures name the bench and corner that made them.

LNA blocked the self-test tone
------------------------------

The first LNA coupled its input stage to the output pair through 1 pF and biased the output gates through 21 kohm from a local diode. The ``selftest`` bench at tt saw only about 47 mV of parked IF swing against the 95 mV threshold and set FAIL, because that coupling is a 7.5 MHz high-pass and the tester's tone is at 1 MHz.

The fix couples the output pair and its replica to the input stage at DC. The feedback resistor carries the replica's DC current and is 8 times the output degeneration, so the drop across it equals the output pair's degeneration drop, and the output devices run near the input device's current density. The output current then follows the bias current with no coupling network and no settling tail.

Noise figure of the first LNA
-----------------------------

With a PMOS current source (L = 0.5 um, 12 mS) above a 2 mA NMOS input device, ``noise`` gave 6.3 dB at tt. The input devices contributed 1.8 and the current sources 0.6 to F - 1.

The input PMOS is now an amplifier too. Its gate is coupled to the pin through 2 pF and biased from a local diode through 45 kohm, so it adds its transconductance to the input device's and is no longer a separate noise source. It is a high-threshold device at L = 0.15 um, because a regular PMOS of that length leaks several microamps at ff_hot. Each side runs at 2.5 mA. A run-folder check of the LNA and mixer with the bench balun and an ideal bias gave 4.1 dB at tt.

Self-test started before the input capacitors charged
-----------------------------------------------------

The tester's 10 nF load-board capacitors start empty and charge through 50 ohm and the LNA's input. With START 6 us after EN, state A was checked while the pins' common mode was still near 0.6 V. The input stage was then far from its operating point, the IF common mode sat at 0.15 V, and CMP stayed low, so ``selftest`` failed at tt. START now follows EN by 15 us, and the pins are within 10 mV of their final common mode by then.

LO buffer leakage
-----------------

The first LO buffer used ``pfet_01v8`` at L = 0.15 um and drew 1.58 uA at ff_hot with EN low. All its PMOS devices are now ``pfet_01v8_hvt``, which gives about 1 nA.

Comparator pulse during bias start-up
-------------------------------------

At ss_cold the comparator's output pulsed high while the bias was starting. Its first stage is now parked low and its second stage high whenever the output is held low.

Stability measure read a delay as overshoot
-------------------------------------------

The first stability measure compared the LNA's normalised response with the bare fixture's point by point. With the balun, whose own ringing is lightly damped, the LNA's few tens of picoseconds of delay read as 49 % common-mode overshoot at tt. The measure now compares the two waveforms' peaks over the same span, which a delay does not change.
