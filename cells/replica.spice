* preamplifier replica
.subckt replica IN X VCAS VSS

* input device
XQ1a Y IN VSS VSS npn13G2 Nx=1 $ four emitters at the channel's 31 uA an emitter
XQ1b Y IN VSS VSS npn13G2 Nx=1
XQ1c Y IN VSS VSS npn13G2 Nx=1
XQ1d Y IN VSS VSS npn13G2 Nx=1

* cascode
XQ2 X VCAS Y VSS npn13G2 Nx=1

* Lift X with a diode in place of R_a. The test step moves the collector current by about
* 22 uA, which a resistor would turn into a 0.4 V swing of X.
XDa X X T VSS npn13G2 Nx=8 $ 32 emitters hold X near 1.65 V at slow_cold
XDb X X T VSS npn13G2 Nx=8
XDc X X T VSS npn13G2 Nx=8
XDd X X T VSS npn13G2 Nx=8

* load divider lower leg
XRB1 T B1 VSS rppd w=2u l=44.8u b=0 $ the channel's four R_b units in series, 23.4 kOhm
XRB2 B1 B2 VSS rppd w=2u l=44.8u b=0
XRB3 B2 B3 VSS rppd w=2u l=44.8u b=0
XRB4 B3 VSS VSS rppd w=2u l=44.8u b=0

* feedback
XRF1 T F1 VSS rppd w=2.5u l=5.25u b=0 $ the channel's four R_F units in series, 2.29 kOhm
XRF2 F1 F2 VSS rppd w=2.5u l=5.25u b=0
XRF3 F2 F3 VSS rppd w=2.5u l=5.25u b=0
XRF4 F3 IN VSS rppd w=2.5u l=5.25u b=0
XCF X IN cap_cmim w=16.2u l=16.2u $ 0.4 pF, R_b C_X / R_F with the 4-unit line's drain in C_X

* Hold REP_IN with 6 pF to keep the loop stable once the comparator input floats.
XCIN IN VSS cap_cmim w=63.3u l=63.3u

* wire load
CwX X VSS 10f
.ends replica
