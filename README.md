# tempest-receiver: 915 MHz low-noise converter on SKY130

This is the RF front end of a microcontroller's sub-GHz receiver: a differential wide-band LNA with combined active and indirect feedback, whose output current is commutated by a stacked double-balanced mixer into poly-resistor loads, followed by a source-follower IF buffer. It is matched to 50 ohm through its feedback, with no input inductor, and is DC-coupled from its pins. A constant-gm bias powers every block up and down, an LO buffer drives the switches or parks them, and a continuous-time comparator with a small sequencer checks the whole chain in production with a 1 MHz tone and no RF instruments.

```
 50 ohm port -- balun (bench) --+-- RFP --+-----+   +-------+         +-----------+
                                +-- RFN --| lna |===| mixer |== IF_I ==| if_buffer |== IFP/IFN -- 10k || 2p
                                          +-----+   +-------+         +-----------+       |
                                             ^         ^  ^                               v
 LOP/LON (bench) ---> lo_buffer -------------|---------+  |                          comparator --> CMP
                        ^   ^                |            |                               |
 EN ------------------> bias ----------------+------------+-------------------------------+
 PARK, PARK_STATE <---- sequencer (VCCD, sky130_fd_sc_hd) <---- CMP, SYNC, CLK, RST_N, START
```

## Results

Every figure below comes from the schematic (no block is drawn yet), in the sign-off run of `make test` on this commit, at the locked corners: tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C, high R and C), ss_hot (1.62 V, 85 C, high R and C) and ff_hot (1.98 V, 85 C, low R and C).

| figure | bench | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| conversion gain, 919 MHz RF, 915 MHz LO (dB) | conversion | >= 14 | 26.2 | 26.6 | 27.2 | 25.1 |
| conversion gain 2 to 3 us after enable (dB) | wakeup | >= 14 | 26.2 | 26.6 | 27.2 | 25.1 |
| worst S11, 0.8 to 1.0 GHz (dB) | sparam | <= -9 | -12.2 | -10.3 | -10.7 | -10.6 |
| LNA noise figure at 915 MHz (dB) | noise | <= 5 | 3.81 | 3.61 | 4.66 | 4.18 |
| LNA IIP3, 905 and 925 MHz (dBm) | iip3 | >= -12 | -7.0 | **-12.7** | -9.0 | -2.9 |
| wake-up to 1 % of final current and IF common mode (ns) | wakeup | <= 2000 | 1220 | 1621 | 1570 | 846 |
| active VDDA current (mA) | conversion | <= 10 at tt | 6.92 | | | |
| powered-down VDDA current (uA) | powerdown | <= 1 at ff_hot | | | | 0.020 |
| self-test verdict | selftest | 1 | 1 | 1 | 1 | 1 |
| self-test verdict, 16 mismatch samples | selftest | 1 in each | 1 | | | |
| differential step overshoot (%) | stability | <= 20 | 3.9 | 2.0 | 2.6 | 7.0 |
| common-mode step overshoot (%) | stability | <= 20 | 3.3 | 2.2 | 3.0 | 4.2 |
| bias start-up to 1 % (ns) | startup | <= 1000 | 41 | 62 | 56 | 31 |

The IIP3 at ss_cold misses its limit and is listed in `signoff/pending`, with the attempts in `doc/failures.rst`. The model, the sequencer's own bench and flow, the layouts, the planted faults and the datasheet are not built yet and are listed there too. The stretch IIP3 of -5 dBm is met only at ff_hot.

## Getting started

You need the SKY130 PDK under `$PDK_ROOT` (`sky130A`), xschem, ngspice 45 with XSPICE and Icarus co-simulation, Icarus Verilog, Python 3 with NumPy, and `signoff`, the project's sign-off command. `signoff` judges every figure against the specification's limits. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Build everything and run the conversion bench at the typical corner:

    make main

Run the measurement tests and the whole sign-off, as CI does:

    make test

## Layout of the project

| folder | contents |
|---|---|
| `xschem/` | leaf cells: bias, lna, mixer, lo_buffer, if_buffer, comparator |
| `spice/` | hand-written netlists above them: `core` (lna and mixer), `lnc` (the whole converter), estimated wire loads |
| `rtl/` | the self-test sequencer |
| `benches/` | ngspice testbenches, and the bench models (balun, LO source, IF load, tester fixture) |
| `lncmeas/` | measurement code that the benches' post steps run (tones, settling, intercepts, overshoot) |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `doc/` | design review, design failures |
| `tests/` | tests of the measurement code |

## CPU time

Wall time of each bench's ngspice run at tt (powerdown at ff_hot), measured in the sign-off run of `make test` with eight runs sharing eight cores, so each is close to its CPU time:

| bench | seconds |
|---|---|
| conversion | 182 |
| wakeup | 581 |
| iip3 | 130 |
| selftest | 37 |
| stability | 17 |
| sparam, noise, startup, powerdown | under 5 each |

The spec check of that run took 610 s on eight cores for its 49 runs. The build and the measurement tests add well under a minute.
