Self-test comparator design
===========================

The comparator watches the parked IF during the self-test. CMP is high while IFP - IFN exceeds its built-in threshold V_TH, so in state A it gives one pulse around each positive peak of the 1 MHz IF. The sequencer checks that pulse against the tester's SYNC, so the comparator must place its pulse, not only its threshold, within a few tens of nanoseconds at every corner.

Circuit
-------

=====  =========  ===========================================================
port   direction  use
=====  =========  ===========================================================
VDDA   supply     1.62 to 1.98 V
VSS    supply     ground
IFP    input      IF output, positive side
IFN    input      IF output, negative side
CMP    output     high while IFP - IFN exceeds V_TH, on VDDA
EN     input      enable, CMP is held low while EN is low
VBP    input      bias PMOS gate, CMP is held low while it carries no current
VBN    input      not used
=====  =========  ===========================================================


The input pair MP2 and MP3 (low-threshold PMOS, each in its own well) has one tail each, MP1 and MP1B, and the two sources are joined by the poly resistor RD. The difference of the inputs drives a current I_R = (V_S2 - V_S3) / RD from one source to the other, so MP3 carries I_0 + I_R and MP2 carries I_0 - I_R. The NMOS mirror MN1 into MN2A and MN2B has a ratio of 1 to 2, so FIRST rises once MP3 carries twice MP2's current::

    I_R = I_0 / 3,    V_TH = I_0 RD / 3 + dV_SG(2:1)

where dV_SG(2:1) is the difference of the pair's gate-source voltages at a current ratio of 2. The tail current I_0 is a fixed fraction of the bias unit current I_U = V_REF / R_1, and RD is four lengths of the bias resistor R_1 at its width, so the first term is a ratio times V_REF::

    I_0 RD / 3 = (I_0 / I_U) (RD / R_1) V_REF / 3

The tails are 7 / 2 um against the bias unit's 8 / 0.5 um, long so that the two match, and at tt each carries about 6.4 uA (0.13 of I_U). The first term is then about 145 mV and dV_SG(2:1) about 50 mV. The first term moves little with process, supply and temperature. The second grows with temperature.

FIRST drives the common-source stage MN3 with the load MP4, and SECOND drives the output NOR (MP8, MP9, MN8, MN9), which also takes the hold signal. While SECOND is low, MPH2 switches the current of MPH1 (about 1 uA) into FIRST. That current lowers the falling threshold by about 50 mV and turns the edge on FIRST into a regenerative one, so CMP makes exactly one edge each way even on a slow input. The hold circuit is unchanged: HOLD is high when EN is low or when VBP carries no current (MP5 against the long pull-down MN5), and then MN8 holds CMP low, MN10 holds FIRST low and MP10 holds SECOND high.

The comparator draws 18.5 uA at tt and 20.1 uA at ff_hot, against 6.5 uA at tt for the circuit it replaces. Most of it is the two tails, whose current sets both V_TH (with RD) and the speed of FIRST.

===============  =============  ===================  ================================================================
device           type           W / L (um), fingers  reason
===============  =============  ===================  ================================================================
MP1, MP1B        pfet_01v8      7 / 2                tails from VBP, long so that the two tails match
RD               res_high_po    1.41 / 283.2         four lengths of the bias resistor at its width, so RD tracks R_1
MP2, MP3         pfet_01v8_lvt  16 / 1, 4            low V_SG for headroom at the 0.53 V input of ss_cold, own wells
MN1, MN2A, MN2B  nfet_01v8      2 / 4                equal devices, so the ratio of 1 to 2 comes from the count
MN3              nfet_01v8      1 / 0.5              second stage, trips near 0.5 V on FIRST
MP4              pfet_01v8      1 / 0.5              second-stage load, 1/8 of a unit, for fast edges on SECOND
MPH1             pfet_01v8      0.42 / 1             hysteresis current, about 1 uA
MPH2             pfet_01v8      0.42 / 0.15          switch of the hysteresis current
MP5, MN5         pfet, nfet     4 / 0.5, 0.42 / 15   bias present detector, unchanged
hold gates, NOR  pfet, nfet     unchanged            hold-low and leakage checks unchanged
===============  =============  ===================  ================================================================

The tails need about 0.3 V of V_SD, so the input common mode must stay below VDDA - 0.3 V - V_SG. At ss_cold (1.62 V, -40 C) that allows about 0.6 V, which the parked IF common mode of 0.53 V meets, but a 0.7 V common mode does not, and the static threshold of the ramp check, which runs at 0.7 V, falls to 156 mV there.

Dynamic threshold and pulse position
------------------------------------

The `comparator` bench first runs the ramp checks at 0.7 V common mode and then drives a 1 MHz sine whose peak grows by 2 % a period from 150 mV to about 490 mV, at the parked IF common mode of each corner (0.725, 0.532, 0.583 and 0.925 V at tt, ss_cold, ss_hot and ff_hot, from the `parked` bench). `v_trip_1mhz_mv` is the smallest peak that takes CMP through half VDDA. `pulse_start_ns` and `pulse_end_ns` are CMP's crossings of half VDDA from the sine's positive peak in the period whose peak is nearest the corner's smallest parked peak (463, 447, 410 and 426 mV). The bench refuses a corner outside this table.

The `parked` bench gives the front end's phase at 1 MHz from the tester's fixture to IFP - IFN, parked in state A. `lead_ns` is positive when the IF leads the tone. CMP's pulse from the SYNC edge is the pulse from the IF's peak less the lead.

The figures below come from `signoff sim signoff/lnc.toml comparator --corner C --samples 0` and `signoff sim signoff/lnc.toml parked --corner C --samples 0`, with the LNA and mixer extracted, on the working tree on top of commit 45f96b1.

=====================================  ======  =======  ======  ======
figure                                 tt      ss_cold  ss_hot  ff_hot
=====================================  ======  =======  ======  ======
static V_TH at 0.7 V (mV)              196.3   156.0    194.7   193.0
static hysteresis at 0.7 V (mV)        59.6    46.4     51.6    61.7
dynamic threshold at 1 MHz (mV)        197.0   205.0    197.0   189.3
dynamic threshold / smallest peak      0.426   0.459    0.480   0.444
pulse start from the IF's peak (ns)    -165.7  -160.4   -153.0  -160.2
pulse end from the IF's peak (ns)      211.6   202.7    200.2   211.1
front end's lead at 1 MHz (ns)         23.3    22.8     21.8    23.7
parked peak, AC, 20 mV tone (mV)       453.6   442.2    407.9   419.6
pulse start from SYNC (ns)             -189.0  -183.2   -174.8  -183.9
pulse end from SYNC (ns)               188.3   179.9    178.4   187.4
comparator current (uA)                18.5    17.0     14.3    20.1
=====================================  ======  =======  ======  ======

The pulse from SYNC is the bench's pulse less the lead. It lies inside the self-test's band of -270 to -120 ns for the start and +80 to +240 ns for the end at every corner, at least 51 ns from each bound (the end at tt is 51.7 ns from +240 ns). The start moves by 13 ns and the end by 11 ns across the corners. Over the 16 mismatch samples at tt (`signoff sim signoff/lnc.toml comparator --corner tt`) the start spreads from -173.0 to -160.2 ns and the end from 205.3 to 220.4 ns from the IF's peak, with a sigma of 3.1 ns each.

The whole self-test at tt (`signoff sim signoff/lnc.toml selftest --corner tt --samples 0`) passed and measured CMP's pulse at -186.3 to +187.9 ns from the SYNC edge in state A and -186.2 to +187.9 ns in state B, within 3 ns of the table.

The idd bench at ff_hot with the LO running (`signoff sim signoff/lnc.toml idd --corner ff_hot --samples 0`) reads 9.906 mA against the 10 mA of `active_current_corners`. With the LO running the IF common mode is near 1.5 V, where the input pair still conducts and holds CMP low.

Margins
-------

The self-test margins are A_min - V_trip,max - 3 sigma >= 20 mV for a good part and V_trip,min - 3 sigma >= 40 mV for a silent chain, where 3 sigma covers the threshold over the 16 fixed-seed mismatch samples at tt together with the parked offset (sigma 7.6 mV in state A and 6.0 mV in state B)::

    sigma of v_trip_1mhz over 16 samples at tt       8.5 mV   (174.9 to 209.0 mV)
    3 sigma with the parked offset, state A          3 sqrt(8.5^2 + 7.6^2) = 34.3 mV
    3 sigma with the parked offset, state B          3 sqrt(8.5^2 + 6.0^2) = 31.3 mV
    A_min - v_trip,max - 3 sigma                     410 - 205.0 - 34.3 = 170.7 mV   (at least 20)
    v_trip,min - 3 sigma                             189.3 - 34.3 = 155.0 mV         (at least 40)

A_min is the smallest parked peak of any corner (ss_hot), v_trip,max the highest dynamic threshold (ss_cold) and v_trip,min the lowest (ff_hot). The static threshold had a sigma of 8.5 mV over the same samples, so its mismatch row (80 to 240 mV, mean plus and minus three sigma) reads 168.9 to 219.8 mV.

The rows `comparator_dynamic_threshold` and `comparator_dynamic_threshold_mismatch` hold the dynamic threshold to 80 to 350 mV, from A_min = 410 mV and 3 sigma kept under 40 mV. The rows `comparator_pulse_start` and `comparator_pulse_end` hold the pulse to -200 to -110 ns and +150 to +270 ns from the IF's peak, which is the self-test band with the front end's lead of 20 to 70 ns taken off.
