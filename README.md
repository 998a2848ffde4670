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

RESULTS_TABLE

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

CPU_TABLE
