* preamplifier channel
.subckt channel IN X VCAS VSS

* input device
* 64 emitters keep high injection near 1 % and r_E/N at 0.45 Ohm
XQ1a Y IN VSS VSS npn13G2 Nx=8
XQ1b Y IN VSS VSS npn13G2 Nx=8
XQ1c Y IN VSS VSS npn13G2 Nx=8
XQ1d Y IN VSS VSS npn13G2 Nx=8
XQ1e Y IN VSS VSS npn13G2 Nx=8
XQ1f Y IN VSS VSS npn13G2 Nx=8
XQ1g Y IN VSS VSS npn13G2 Nx=8
XQ1h Y IN VSS VSS npn13G2 Nx=8

* cascode
XQ2 X VCAS Y VSS npn13G2 Nx=8 $ 250 uA an emitter, well below IKF

* load divider
XRA X T VSS rppd w=2u l=8.8u b=0 $ 1.17 kOhm, X at 1.8 V_BE to track VCAS
XRB1 T VSS VSS rppd w=2u l=44.8u b=0 $ four 5.84 kOhm units give R_b = 1.46 kOhm
XRB2 T VSS VSS rppd w=2u l=44.8u b=0
XRB3 T VSS VSS rppd w=2u l=44.8u b=0
XRB4 T VSS VSS rppd w=2u l=44.8u b=0

* feedback
XRF1 T IN VSS rppd w=2.5u l=5.25u b=0 $ four 572 Ohm units give R_F = 143 Ohm
XRF2 T IN VSS rppd w=2.5u l=5.25u b=0
XRF3 T IN VSS rppd w=2.5u l=5.25u b=0
XRF4 T IN VSS rppd w=2.5u l=5.25u b=0

* Return C_F to the input base rather than across R_F, so that it cancels C_X for any R_a.
* About 4 pF is R_b C_X / R_F for C_X = 0.40 pF, of which 0.37 pF is the line source's drain.
* The size was set by .ac against the real line source, so |Z_in| at 100 MHz matches its low-frequency value.
XCF X IN cap_cmim w=52u l=52u

* wire load
CwX X VSS 30f
.ends channel
