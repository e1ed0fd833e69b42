* distribution mirror
.subckt dist_mirror PGL PGC PGR IREFR BIAS0 BIAS1 BIAS2 BIAS3 BIAS4 BIAS5 BIAS6 BIAS7 REPL
+ BYP BYP_B REN REN_B VDDA VSS

* gate line filter
* 29 kOhm with about 65 pF of gates and cmim gives 1.8 to 2.1 us
XRF PGL PF VSS rppd w=0.5u l=28u b=0
XRF2 PF PGC VSS rppd w=0.5u l=28u b=0
XCF PGC VDDA cap_cmim w=40u l=40u

* filter bypass
XNB PGL BYP PGC VSS sg13_hv_nmos w=10u l=0.45u ng=2
XPB PGL BYP_B PGC VDDA sg13_hv_pmos w=20u l=0.45u ng=4

* replica reference switch
XNE IREFR REN PGR VSS sg13_hv_nmos w=4u l=0.45u ng=1
XPE IREFR REN_B PGR VDDA sg13_hv_pmos w=8u l=0.45u ng=2
XPU PGR REN VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1

* replica keep-alive
* A copy of 1.25 output units feeds the idle replica while REN is low, above V_BE/R_b of its divider at
* every corner, so T sits at a V_BE and q2's base-collector junction stays near zero bias. A 0.6 uA feed
* left T at 15 to 40 mV and forward-biased that junction by 0.8 V from VCASR.
XPK KA PGL VDDA VDDA sg13_hv_pmos w=37.5u l=1u ng=3 $ 50 uA at typ, 43 uA at slow_cold, 57 uA at 125 C
XPKS REPL REN KA VDDA sg13_hv_pmos w=4u l=0.45u ng=1

* wire loads
CwPC PGC VDDA 200f
CwB0 BIAS0 VSS 50f
CwB1 BIAS1 VSS 50f
CwB2 BIAS2 VSS 50f
CwB3 BIAS3 VSS 50f
CwB4 BIAS4 VSS 50f
CwB5 BIAS5 VSS 50f
CwB6 BIAS6 VSS 50f
CwB7 BIAS7 VSS 50f
CwBR REPL VSS 20f
.ends dist_mirror
