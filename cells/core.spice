* bias matched core
.subckt core PG VBP PA PB PGL PGC PGR VBPC BIAS0 BIAS1 BIAS2 BIAS3 BIAS4 BIAS5 BIAS6 BIAS7 REPL
+ TPG TNG REP_IN ZQ SINKR SINKZ VDDA VSS

* ptat mirror
* 10 uA at the distribution mirror's current density, 30 um2 for 0.4 % of current mismatch
XM1 S1 PG VDDA VDDA sg13_hv_pmos w=15u l=2u ng=2
XM1C PA VBP S1 VDDA sg13_hv_pmos w=3.75u l=0.5u ng=1
XM2 S2 PG VDDA VDDA sg13_hv_pmos w=15u l=2u ng=2
XM2C PB VBP S2 VDDA sg13_hv_pmos w=3.75u l=0.5u ng=1

* ptat pair
XQA1 PA PA VSS VSS npn13G2 Nx=1
XQA2 PA PA VSS VSS npn13G2 Nx=1
XQA3 PA PA VSS VSS npn13G2 Nx=1
XQA4 PA PA VSS VSS npn13G2 Nx=1
XQB01 PB PB PE VSS npn13G2 Nx=1
XQB02 PB PB PE VSS npn13G2 Nx=1
XQB03 PB PB PE VSS npn13G2 Nx=1
XQB04 PB PB PE VSS npn13G2 Nx=1
XQB05 PB PB PE VSS npn13G2 Nx=1
XQB06 PB PB PE VSS npn13G2 Nx=1
XQB07 PB PB PE VSS npn13G2 Nx=1
XQB08 PB PB PE VSS npn13G2 Nx=1
XQB09 PB PB PE VSS npn13G2 Nx=1
XQB10 PB PB PE VSS npn13G2 Nx=1
XQB11 PB PB PE VSS npn13G2 Nx=1
XQB12 PB PB PE VSS npn13G2 Nx=1
XQB13 PB PB PE VSS npn13G2 Nx=1
XQB14 PB PB PE VSS npn13G2 Nx=1
XQB15 PB PB PE VSS npn13G2 Nx=1
XQB16 PB PB PE VSS npn13G2 Nx=1
XQB17 PB PB PE VSS npn13G2 Nx=1
XQB18 PB PB PE VSS npn13G2 Nx=1
XQB19 PB PB PE VSS npn13G2 Nx=1
XQB20 PB PB PE VSS npn13G2 Nx=1
XQB21 PB PB PE VSS npn13G2 Nx=1
XQB22 PB PB PE VSS npn13G2 Nx=1
XQB23 PB PB PE VSS npn13G2 Nx=1
XQB24 PB PB PE VSS npn13G2 Nx=1
XQB25 PB PB PE VSS npn13G2 Nx=1
XQB26 PB PB PE VSS npn13G2 Nx=1
XQB27 PB PB PE VSS npn13G2 Nx=1
XQB28 PB PB PE VSS npn13G2 Nx=1
XQB29 PB PB PE VSS npn13G2 Nx=1
XQB30 PB PB PE VSS npn13G2 Nx=1
XQB31 PB PB PE VSS npn13G2 Nx=1
XQB32 PB PB PE VSS npn13G2 Nx=1

* R_ptat
* one long strip keeps the contacts' -950 ppm/K share under 1 %
XRP PE VSS VSS rppd w=2u l=42.4u b=0

* channel reference
* Cascodes are drawn at half the length to keep VBPC's load near 13 pF
* The references share the outputs' 1 um length: at 2 um their ratio to the outputs moved by 1.10 to
* 1.16 over the corners and with temperature, which the frozen code does not follow (Design review, review of the changed plan)
* Each reference is four units, two in series and two in parallel. That keeps the outputs' unit, the
* current and the gate voltage, and the fourfold area halves the mismatch that set the line-to-replica ratio.
XMRA1 MR1 PGL VDDA VDDA sg13_hv_pmos w=30u l=1u ng=2 $ the outputs' unit, 40 uA in all at Vov near 0.2 V
XMRB1 MR PGL MR1 VDDA sg13_hv_pmos w=30u l=1u ng=2 $ middle nodes kept apart, as each series pair is drawn within one tier
XMRA2 MR2 PGL VDDA VDDA sg13_hv_pmos w=30u l=1u ng=2
XMRB2 MR PGL MR2 VDDA sg13_hv_pmos w=30u l=1u ng=2
XMRC PGL VBPC MR VDDA sg13_hv_pmos w=15u l=0.5u ng=2

* replica reference
XMQA1 MQ1 PGR VDDA VDDA sg13_hv_pmos w=30u l=1u ng=2
XMQB1 MQ PGR MQ1 VDDA sg13_hv_pmos w=30u l=1u ng=2
XMQA2 MQ2 PGR VDDA VDDA sg13_hv_pmos w=30u l=1u ng=2
XMQB2 MQ PGR MQ2 VDDA sg13_hv_pmos w=30u l=1u ng=2
XMQC PGR VBPC MQ VDDA sg13_hv_pmos w=15u l=0.5u ng=2

* channel outputs
* 64 units as four devices of 16
XM00 S00 PGC VDDA VDDA sg13_hv_pmos w=480u l=1u ng=32
XM01 S01 PGC VDDA VDDA sg13_hv_pmos w=480u l=1u ng=32
XM02 S02 PGC VDDA VDDA sg13_hv_pmos w=480u l=1u ng=32
XM03 S03 PGC VDDA VDDA sg13_hv_pmos w=480u l=1u ng=32
XM00C BIAS0 VBPC S00 VDDA sg13_hv_pmos w=240u l=0.5u ng=32
XM01C BIAS0 VBPC S01 VDDA sg13_hv_pmos w=240u l=0.5u ng=32
XM02C BIAS0 VBPC S02 VDDA sg13_hv_pmos w=240u l=0.5u ng=32
XM03C BIAS0 VBPC S03 VDDA sg13_hv_pmos w=240u l=0.5u ng=32

XM10 S10 PGC VDDA VDDA sg13_hv_pmos w=480u l=1u ng=32
XM11 S11 PGC VDDA VDDA sg13_hv_pmos w=480u l=1u ng=32
XM12 S12 PGC VDDA VDDA sg13_hv_pmos w=480u l=1u ng=32
XM13 S13 PGC VDDA VDDA sg13_hv_pmos w=480u l=1u ng=32
XM10C BIAS1 VBPC S10 VDDA sg13_hv_pmos w=240u l=0.5u ng=32
XM11C BIAS1 VBPC S11 VDDA sg13_hv_pmos w=240u l=0.5u ng=32
XM12C BIAS1 VBPC S12 VDDA sg13_hv_pmos w=240u l=0.5u ng=32
XM13C BIAS1 VBPC S13 VDDA sg13_hv_pmos w=240u l=0.5u ng=32

XM20 S20 PGC VDDA VDDA sg13_hv_pmos w=480u l=1u ng=32
XM21 S21 PGC VDDA VDDA sg13_hv_pmos w=480u l=1u ng=32
XM22 S22 PGC VDDA VDDA sg13_hv_pmos w=480u l=1u ng=32
XM23 S23 PGC VDDA VDDA sg13_hv_pmos w=480u l=1u ng=32
XM20C BIAS2 VBPC S20 VDDA sg13_hv_pmos w=240u l=0.5u ng=32
XM21C BIAS2 VBPC S21 VDDA sg13_hv_pmos w=240u l=0.5u ng=32
XM22C BIAS2 VBPC S22 VDDA sg13_hv_pmos w=240u l=0.5u ng=32
XM23C BIAS2 VBPC S23 VDDA sg13_hv_pmos w=240u l=0.5u ng=32

XM30 S30 PGC VDDA VDDA sg13_hv_pmos w=480u l=1u ng=32
XM31 S31 PGC VDDA VDDA sg13_hv_pmos w=480u l=1u ng=32
XM32 S32 PGC VDDA VDDA sg13_hv_pmos w=480u l=1u ng=32
XM33 S33 PGC VDDA VDDA sg13_hv_pmos w=480u l=1u ng=32
XM30C BIAS3 VBPC S30 VDDA sg13_hv_pmos w=240u l=0.5u ng=32
XM31C BIAS3 VBPC S31 VDDA sg13_hv_pmos w=240u l=0.5u ng=32
XM32C BIAS3 VBPC S32 VDDA sg13_hv_pmos w=240u l=0.5u ng=32
XM33C BIAS3 VBPC S33 VDDA sg13_hv_pmos w=240u l=0.5u ng=32

XM40 S40 PGC VDDA VDDA sg13_hv_pmos w=480u l=1u ng=32
XM41 S41 PGC VDDA VDDA sg13_hv_pmos w=480u l=1u ng=32
XM42 S42 PGC VDDA VDDA sg13_hv_pmos w=480u l=1u ng=32
XM43 S43 PGC VDDA VDDA sg13_hv_pmos w=480u l=1u ng=32
XM40C BIAS4 VBPC S40 VDDA sg13_hv_pmos w=240u l=0.5u ng=32
XM41C BIAS4 VBPC S41 VDDA sg13_hv_pmos w=240u l=0.5u ng=32
XM42C BIAS4 VBPC S42 VDDA sg13_hv_pmos w=240u l=0.5u ng=32
XM43C BIAS4 VBPC S43 VDDA sg13_hv_pmos w=240u l=0.5u ng=32

XM50 S50 PGC VDDA VDDA sg13_hv_pmos w=480u l=1u ng=32
XM51 S51 PGC VDDA VDDA sg13_hv_pmos w=480u l=1u ng=32
XM52 S52 PGC VDDA VDDA sg13_hv_pmos w=480u l=1u ng=32
XM53 S53 PGC VDDA VDDA sg13_hv_pmos w=480u l=1u ng=32
XM50C BIAS5 VBPC S50 VDDA sg13_hv_pmos w=240u l=0.5u ng=32
XM51C BIAS5 VBPC S51 VDDA sg13_hv_pmos w=240u l=0.5u ng=32
XM52C BIAS5 VBPC S52 VDDA sg13_hv_pmos w=240u l=0.5u ng=32
XM53C BIAS5 VBPC S53 VDDA sg13_hv_pmos w=240u l=0.5u ng=32

XM60 S60 PGC VDDA VDDA sg13_hv_pmos w=480u l=1u ng=32
XM61 S61 PGC VDDA VDDA sg13_hv_pmos w=480u l=1u ng=32
XM62 S62 PGC VDDA VDDA sg13_hv_pmos w=480u l=1u ng=32
XM63 S63 PGC VDDA VDDA sg13_hv_pmos w=480u l=1u ng=32
XM60C BIAS6 VBPC S60 VDDA sg13_hv_pmos w=240u l=0.5u ng=32
XM61C BIAS6 VBPC S61 VDDA sg13_hv_pmos w=240u l=0.5u ng=32
XM62C BIAS6 VBPC S62 VDDA sg13_hv_pmos w=240u l=0.5u ng=32
XM63C BIAS6 VBPC S63 VDDA sg13_hv_pmos w=240u l=0.5u ng=32

XM70 S70 PGC VDDA VDDA sg13_hv_pmos w=480u l=1u ng=32
XM71 S71 PGC VDDA VDDA sg13_hv_pmos w=480u l=1u ng=32
XM72 S72 PGC VDDA VDDA sg13_hv_pmos w=480u l=1u ng=32
XM73 S73 PGC VDDA VDDA sg13_hv_pmos w=480u l=1u ng=32
XM70C BIAS7 VBPC S70 VDDA sg13_hv_pmos w=240u l=0.5u ng=32
XM71C BIAS7 VBPC S71 VDDA sg13_hv_pmos w=240u l=0.5u ng=32
XM72C BIAS7 VBPC S72 VDDA sg13_hv_pmos w=240u l=0.5u ng=32
XM73C BIAS7 VBPC S73 VDDA sg13_hv_pmos w=240u l=0.5u ng=32

* cascode gate decoupling
* The channel cascodes couple X into VBPC through their gate-drain overlap, and the shared line
* then moves every channel's current. 20 pF to VDDA holds the node against that at 1 to 100 MHz.
XCVB1 VBPC VDDA cap_cmim w=57.5u l=57.5u
XCVB2 VBPC VDDA cap_cmim w=57.5u l=57.5u
XCVB3 VBPC VDDA cap_cmim w=57.5u l=57.5u
XCVB4 VBPC VDDA cap_cmim w=57.5u l=57.5u

* replica output
XMQO SQ PGR VDDA VDDA sg13_hv_pmos w=120u l=1u ng=8
XMQOC REPL VBPC SQ VDDA sg13_hv_pmos w=60u l=0.5u ng=8

* test sources
XMTR REP_IN TPG VDDA VDDA sg13_hv_pmos w=20u l=2u ng=4
XMTZ ZQ TPG VDDA VDDA sg13_hv_pmos w=20u l=2u ng=4

* test sinks
* 400 um2 each for 0.3 % step matching
XNTR SINKR TNG VSS VSS sg13_hv_nmos w=80u l=5u ng=16
XNTZ SINKZ TNG VSS VSS sg13_hv_nmos w=80u l=5u ng=16
.ends core
