* cascode bias
.subckt casc_bias IP NB REN REN_B VCAS VCASS VCASR VCASRS VBPC VDDA VSS

* V_BE multiplier
* VCAS is 1.8 V_BE of an emitter at 31 uA, which puts the channels' input collectors about 0.55 V above their emitters.
* XQD takes a V_BE off XQM's collector. With its collector on IP, XQM sat at 1.50 V at -40 C and reached 1.59 V
* on a 2 us ramp, against the kit's vce_max of 1.6 V.
XQD IP IP QM VSS npn13G2 Nx=1
XQM QM VM VSS VSS npn13G2 Nx=1
XRM2 IP VM VSS rppd w=0.5u l=265u b=0
XRM1 VM VSS VSS rppd w=0.5u l=288u b=0
XCR IP VSS cap_cmim w=20u l=20u

* VCAS buffer
* The feedback input is sensed at the channels' end of the VCAS line
XN1 GA IP TA VSS sg13_hv_nmos w=10u l=1u ng=2
XN2 FA VCASS TA VSS sg13_hv_nmos w=10u l=1u ng=2
* A 6 uA tail lets GA slew back within about 0.3 us once NB is up after a fast supply ramp. With 2 uA,
* XPO stayed fully on for a microsecond and VCAS overshot to 2.35 V at fast_cold.
XNT TA NB VSS VSS sg13_hv_nmos w=12u l=5u ng=12 $ 6 uA tail
XP1 GA FA VDDA VDDA sg13_hv_pmos w=4u l=2u ng=1
XP2 FA FA VDDA VDDA sg13_hv_pmos w=4u l=2u ng=1
XPO VCAS GA VDDA VDDA sg13_hv_pmos w=40u l=0.5u ng=4 $ sources up to 160 uA of base current
XNL VCAS NB VSS VSS sg13_hv_nmos w=10u l=5u ng=10 $ 5 uA keeps the pass device alive
XCM GA ZA cap_cmim w=35u l=35u
XRZ ZA VCAS VSS rppd w=0.5u l=39u b=0 $ 20 kOhm puts the Miller zero in the left half plane
XCL VCAS VSS cap_cmim w=85u l=85u $ 11 pF holds VCAS while the channels' base currents arrive at power-up

* VCASR buffer
* The buffer stays on in reset and after DONE, so REN and REN_B are unused. Switched off in
* reset, it let VCASR fall while the replica's X rose with the supply.
XM1 GB IP TB VSS sg13_hv_nmos w=10u l=1u ng=2
XM2 FB VCASRS TB VSS sg13_hv_nmos w=10u l=1u ng=2
XMT TB NB VSS VSS sg13_hv_nmos w=4u l=5u ng=4
XPR1 GB FB VDDA VDDA sg13_hv_pmos w=4u l=2u ng=1
XPR2 FB FB VDDA VDDA sg13_hv_pmos w=4u l=2u ng=1
XPRO VCASR GB VDDA VDDA sg13_hv_pmos w=20u l=0.5u ng=2
XML VCASR NB VSS VSS sg13_hv_nmos w=10u l=5u ng=10
XCMR GB ZB cap_cmim w=35u l=35u
XRZR ZB VCASR VSS rppd w=0.5u l=39u b=0
XCLR VCASR VSS cap_cmim w=45u l=45u

* VBPC
* A PMOS follower drives the 13 pF of cascode gates, so VBPC is pulled down fast after the ramp.
* The follower and its level shift sit in their own wells, because the body effect would
* otherwise push VB0 against VSS.
XPV1 VN1 VN1 VDDA VDDA sg13_hv_pmos w=1.2u l=2u ng=1
XPV2 VB0 VB0 VN1 VN1 sg13_hv_pmos w=20u l=1u ng=2
XNV VB0 NB VSS VSS sg13_hv_nmos w=10u l=5u ng=10 $ 5 uA
XPVU VBPC VN1 VDDA VDDA sg13_hv_pmos w=1.2u l=2u ng=1
XPVF VSS VB0 VBPC VBPC sg13_hv_pmos w=20u l=1u ng=2

* wire loads
CwVB VBPC VSS 200f
CwVC VCAS VSS 100f
.ends casc_bias
