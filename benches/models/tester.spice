* Production tester fixture

* The EMF is 20 mV peak on each side in antiphase (40 mV differential), so a
* matched pair of pins sees 20 mV. The EMF on RFP peaks at 250 ns and every
* 1 us after, where the bench's SYNC must rise.
.subckt tester RFP RFN params: cboard=10n
vtonep tone_p 0 sin(0 20m 1meg)
vtonen tone_n 0 sin(0 -20m 1meg)
rsourcep tone_p board_p 50
rsourcen tone_n board_n 50
cboardp board_p RFP {cboard}
cboardn board_n RFN {cboard}
.ends tester
