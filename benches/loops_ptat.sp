* loop gain of the ptat core and the cascode bias buffers
.include ../cells/core.spice
.include ../cells/ptat_core.spice
.include ../cells/trim_dac.spice
.include ../cells/ctat_ref.spice
.include ../cells/dist_mirror.spice
.include ../cells/casc_bias.spice
.include ../cells/test_pair.spice

* supplies
VDDA VDDA 0 {vdd}
VSS VSS 0 0

* controls at code 16 with the replica parts on
VD0 D0 0 0
VD1 D1 0 0
VD2 D2 0 0
VD3 D3 0 0
VD4 D4 0 {vdd}
VHALF HALF 0 0
VBYP BYP 0 {vdd}
VBYPB BYP_B 0 0
VREN REN 0 {vdd}
VRENB REN_B 0 0
VSTEP STEP 0 {vdd}
VSTEPB STEP_B 0 0

* loop breaks
* Each loop is opened by a voltage source and a current source at the load side (Tian).
VIP PG PGD DC 0 AC 0
IIP 0 PG DC 0 AC 0
VIC VCASS VCAS DC 0 AC 0
IIC 0 VCASS DC 0 AC 0
VIR VCASRS VCASR DC 0 AC 0
IIR 0 VCASRS DC 0 AC 0

* Shunt every node with 1 TOhm, because the kit HBT's self-heating node can stall
* the operating point at 125 C.
.option rshunt=1e12

* The operating point starts from the state after a supply ramp, which benches/loops.py
* runs first and includes as .nodeset lines. Solved from scratch at -40 C, it can land the
* ptat loop in a state with no loop gain.

* bias group
XPTAT PA PB PGD VBP IPDAC IPCTAT IPCASC VDDA VSS ptat_core
XCORE PG VBP PA PB PGL PGC PGR VBPC BIAS0 BIAS1 BIAS2 BIAS3 BIAS4 BIAS5 BIAS6 BIAS7 REPL
+ TPG TNG REP_IN ZQ SINKR SINKZ VDDA VSS core
VMP IPDAC IPDACD 0
XDAC IPDACD D0 D1 D2 D3 D4 HALF VCAS PGL IREFR VSS trim_dac
XCTAT IPCTAT PGL IREFR ICTT VCAS VSS ctat_ref
XCASC IPCASC IPDAC REN REN_B VCAS VCASS VCASR VCASRS VBPC VDDA VSS casc_bias
XDIST PGL PGC PGR IREFR BIAS0 BIAS1 BIAS2 BIAS3 BIAS4 BIAS5 BIAS6 BIAS7 REPL
+ BYP BYP_B REN REN_B VDDA VSS dist_mirror
XTEST REP_IN ZQ STEP STEP_B REN REN_B IPDAC ICTT TPG TNG SINKR SINKZ IBCMP VDDA VSS test_pair

* channel stand-ins
* Resistors do here, since the lines are outside the loops
R0 BIAS0 VSS 510
R1 BIAS1 VSS 510
R2 BIAS2 VSS 510
R3 BIAS3 VSS 510
R4 BIAS4 VSS 510
R5 BIAS5 VSS 510
R6 BIAS6 VSS 510
R7 BIAS7 VSS 510
RR REPL VSS 8.1k

* cascode base loads
* Each channel's cascode is stood in for by an npn with 2 mA in its emitter, so that the
* base current follows beta at the corner and vanishes while VCAS is low.
VXC XC VSS 1.3
XQC0 XC VCAS EC0 VSS npn13G2 Nx=8
REC0 EC0 VSS 275
XQC1 XC VCAS EC1 VSS npn13G2 Nx=8
REC1 EC1 VSS 275
XQC2 XC VCAS EC2 VSS npn13G2 Nx=8
REC2 EC2 VSS 275
XQC3 XC VCAS EC3 VSS npn13G2 Nx=8
REC3 EC3 VSS 275
XQC4 XC VCAS EC4 VSS npn13G2 Nx=8
REC4 EC4 VSS 275
XQC5 XC VCAS EC5 VSS npn13G2 Nx=8
REC5 EC5 VSS 275
XQC6 XC VCAS EC6 VSS npn13G2 Nx=8
REC6 EC6 VSS 275
XQC7 XC VCAS EC7 VSS npn13G2 Nx=8
REC7 EC7 VSS 275
XQCR XC VCASR ECR VSS npn13G2 Nx=1
RECR ECR VSS 3.4k

* test nodes
* REP_IN held at an npn base level and ZQ through the external 240 Ohm to 1 V
VREP REP_IN 0 0.8
RZQ ZQ ZF 240
VZQ ZF 0 1.0

* comparator bias diode
VMC IBCMP IC 0
XPC IC IC VDDA VDDA sg13_hv_pmos w=10u l=1u ng=2

.control
set noaskquit
echo "loops_ptat: operating point"
op
let i_ptat_ua = 1e6*i(vmp)
print i_ptat_ua v(pg) v(vcas) v(vcasr)

echo "loops_ptat: ptat loop"
alter vip acmag=1
ac dec 40 10 1g
let vx = v(pg)
let ix = i(vip)
alter vip acmag=0
alter iip acmag=1
ac dec 40 10 1g
let t = -1/(1-1/(2*(ac1.ix*v(pg) - ac1.vx*i(vip)) + ac1.vx + i(vip)))
let mag = abs(t)
let ph = 180/pi*cph(t)
meas ac ugf_ptat_hz when mag=1 fall=1
meas ac ph_ptat find ph when mag=1 fall=1
meas ac t0_ptat find mag at=10
let pm_deg_ptat = 180 + ph_ptat
alter iip acmag=0

echo "loops_ptat: VCAS buffer"
alter vic acmag=1
ac dec 40 10 1g
let vx = v(vcass)
let ix = i(vic)
alter vic acmag=0
alter iic acmag=1
ac dec 40 10 1g
let t = -1/(1-1/(2*(ac3.ix*v(vcass) - ac3.vx*i(vic)) + ac3.vx + i(vic)))
let mag = abs(t)
let ph = 180/pi*cph(t)
meas ac ugf_vcas_hz when mag=1 fall=1
meas ac ph_vcas find ph when mag=1 fall=1
meas ac t0_vcas find mag at=10
let pm_deg_vcas = 180 + ph_vcas
alter iic acmag=0

echo "loops_ptat: VCASR buffer"
alter vir acmag=1
ac dec 40 10 1g
let vx = v(vcasrs)
let ix = i(vir)
alter vir acmag=0
alter iir acmag=1
ac dec 40 10 1g
let t = -1/(1-1/(2*(ac5.ix*v(vcasrs) - ac5.vx*i(vir)) + ac5.vx + i(vir)))
let mag = abs(t)
let ph = 180/pi*cph(t)
meas ac ugf_vcasr_hz when mag=1 fall=1
meas ac ph_vcasr find ph when mag=1 fall=1
meas ac t0_vcasr find mag at=10
let pm_deg_vcasr = 180 + ph_vcasr

echo "loops_ptat: figures"
print ac2.t0_ptat ac2.ugf_ptat_hz ac2.pm_deg_ptat
print ac4.t0_vcas ac4.ugf_vcas_hz ac4.pm_deg_vcas
print t0_vcasr ugf_vcasr_hz pm_deg_vcasr
let pm_deg_ptat = ac2.pm_deg_ptat
let pm_deg_vcas = ac4.pm_deg_vcas
let pm_lower = (pm_deg_ptat + pm_deg_vcas - abs(pm_deg_ptat - pm_deg_vcas))/2
let pm_deg = (pm_lower + pm_deg_vcasr - abs(pm_lower - pm_deg_vcasr))/2
print pm_deg_ptat pm_deg_vcas pm_deg_vcasr
print pm_deg
.endc
.end
