* bias chain at code 16
.include ../cells/core.spice
.include ../cells/ptat_core.spice
.include ../cells/trim_dac.spice
.include ../cells/ctat_ref.spice
.include ../cells/dist_mirror.spice
.include ../cells/casc_bias.spice
.include ../cells/test_pair.spice

* supplies
* VDDA at the corner, then 2.25 V and 2.75 V for the supply test
VDDA VDDA 0 PWL(0 0 1u {vdd} 22u {vdd} 23u 2.25 27u 2.25 28u 2.75)
VSS VSS 0 0

* control timeline
*   0 us  code 16 with REN, BYP and STEP high
*   8 us  STEP low
*  11 us  code 0
*  14 us  code 31
*  17 us  code 16
*  19 us  REN and BYP low
*  22 us  BYP high again for the supply test
* Edges take 20 ns. With 100 ns edges the run stopped on 'timestep too small' at the code change.
VC4 C4 0 PWL(0 1 11u 1 11.02u 0 14u 0 14.02u 1)
VC3 C3 0 PWL(0 0 14u 0 14.02u 1 17u 1 17.02u 0)
VCH HALF_C 0 0
VCB CB 0 PWL(0 1 19u 1 19.02u 0 22u 0 22.02u 1)
VCR CR 0 PWL(0 1 19u 1 19.02u 0)
VCS CS 0 PWL(0 1 8u 1 8.02u 0)
BD0 D0 0 V=V(VDDA)*V(C3)
BD1 D1 0 V=V(VDDA)*V(C3)
BD2 D2 0 V=V(VDDA)*V(C3)
BD3 D3 0 V=V(VDDA)*V(C3)
BD4 D4 0 V=V(VDDA)*V(C4)
BHALF HALF 0 V=V(VDDA)*V(HALF_C)
BBYP BYP 0 V=V(VDDA)*V(CB)
BBYPB BYP_B 0 V=V(VDDA)*(1-V(CB))
BREN REN 0 V=V(VDDA)*V(CR)
BRENB REN_B 0 V=V(VDDA)*(1-V(CR))
BSTEP STEP 0 V=V(VDDA)*V(CS)
BSTEPB STEP_B 0 V=V(VDDA)*(1-V(CS))

* bias group
XPTAT PA PB PG VBP IPDAC IPCTAT IPCASC VDDA VSS ptat_core
XCORE PG VBP PA PB PGL PGC PGR VBPC BIAS0 BIAS1 BIAS2 BIAS3 BIAS4 BIAS5 BIAS6 BIAS7 REPL
+ TPG TNG REP_IN ZQ SINKR SINKZ VDDA VSS core
XDAC IPDAC D0 D1 D2 D3 D4 HALF VCAS PGL IREFR VSS trim_dac
XCTAT IPCTAT PGL IREFR ICTT VCAS VSS ctat_ref
XCASC IPCASC IPDAC REN REN_B VCAS VCAS VCASR VCASR VBPC VDDA VSS casc_bias
XDIST PGL PGC PGR IREFR BIAS0 BIAS1 BIAS2 BIAS3 BIAS4 BIAS5 BIAS6 BIAS7 REPL
+ BYP BYP_B REN REN_B VDDA VSS dist_mirror
XTEST REP_IN ZQ STEP STEP_B REN REN_B IPDAC ICTT TPG TNG SINKR SINKZ IBCMP VDDA VSS test_pair

* channel stand-ins
* 200 Ohm on an npn diode holds X near 1.35 V over the code range
VM0 BIAS0 X0 0
RX0 X0 A0 200
XD0 A0 A0 VSS VSS npn13G2 Nx=8
VM1 BIAS1 X1 0
RX1 X1 A1 200
XD1 A1 A1 VSS VSS npn13G2 Nx=8
VM2 BIAS2 X2 0
RX2 X2 A2 200
XD2 A2 A2 VSS VSS npn13G2 Nx=8
VM3 BIAS3 X3 0
RX3 X3 A3 200
XD3 A3 A3 VSS VSS npn13G2 Nx=8
VM4 BIAS4 X4 0
RX4 X4 A4 200
XD4 A4 A4 VSS VSS npn13G2 Nx=8
VM5 BIAS5 X5 0
RX5 X5 A5 200
XD5 A5 A5 VSS VSS npn13G2 Nx=8
VM6 BIAS6 X6 0
RX6 X6 A6 200
XD6 A6 A6 VSS VSS npn13G2 Nx=8
VM7 BIAS7 X7 0
RX7 X7 A7 200
XD7 A7 A7 VSS VSS npn13G2 Nx=8
VMR REPL XR 0
RXR XR AR 3.2k
XDR AR AR VSS VSS npn13G2 Nx=1

* cascode base loads
* Each channel's cascode is stood in for by an npn with 2 mA in its emitter, so that the
* base current follows beta at the corner and vanishes while VCAS is low.
VXC XC VSS PWL(0 0 1u 1.3)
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
VREP REP_IN 0 PWL(0 0 1u 0.8)
RZQ ZQ ZF 240
VZQ ZF 0 PWL(0 0 1u 1.0)

* comparator bias diode
VMC IBCMP IC 0
XPC IC IC VDDA VDDA sg13_hv_pmos w=10u l=1u ng=2

.control
set noaskquit
save i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7) i(vmr) i(vrep) i(vzq) i(vmc) i(vdda)
+ v(vcas) v(vcasr) v(pgl) v(pgc)
echo "bias_chain: transient over the control timeline"
tran 10n 32u 0 20n uic

* code 16 with REN, BYP and STEP high
meas tran i_line0_ua avg i(vm0) from=7.5u to=8u
meas tran i_line1_ua avg i(vm1) from=7.5u to=8u
meas tran i_line2_ua avg i(vm2) from=7.5u to=8u
meas tran i_line3_ua avg i(vm3) from=7.5u to=8u
meas tran i_line4_ua avg i(vm4) from=7.5u to=8u
meas tran i_line5_ua avg i(vm5) from=7.5u to=8u
meas tran i_line6_ua avg i(vm6) from=7.5u to=8u
meas tran i_line7_ua avg i(vm7) from=7.5u to=8u
meas tran i_repl_ua avg i(vmr) from=7.5u to=8u
meas tran vcas avg v(vcas) from=7.5u to=8u
meas tran vcasr avg v(vcasr) from=7.5u to=8u
meas tran i_ibcmp_ua avg i(vmc) from=7.5u to=8u
meas tran i_test_plus_rep_ua avg i(vrep) from=7.5u to=8u
meas tran i_test_plus_zq_ua avg i(vzq) from=7.5u to=8u

* STEP low
meas tran i_test_minus_rep_ua avg i(vrep) from=10.5u to=11u
meas tran i_test_minus_zq_ua avg i(vzq) from=10.5u to=11u

* codes 0, 31 and 16
meas tran i_line_code0_ua avg i(vm0) from=13.5u to=14u
meas tran i_line_code31_ua avg i(vm0) from=16.5u to=17u
meas tran i_line_code16_ua avg i(vm0) from=18.5u to=19u

* REN and BYP low
meas tran i_vdda_total avg i(vdda) from=21.5u to=22u
meas tran i_off0 avg i(vm0) from=21.5u to=22u
meas tran i_off1 avg i(vm1) from=21.5u to=22u
meas tran i_off2 avg i(vm2) from=21.5u to=22u
meas tran i_off3 avg i(vm3) from=21.5u to=22u
meas tran i_off4 avg i(vm4) from=21.5u to=22u
meas tran i_off5 avg i(vm5) from=21.5u to=22u
meas tran i_off6 avg i(vm6) from=21.5u to=22u
meas tran i_off7 avg i(vm7) from=21.5u to=22u
meas tran i_repl_off avg i(vmr) from=21.5u to=22u
meas tran i_test_off avg i(vrep) from=21.5u to=22u
meas tran i_ibcmp_off avg i(vmc) from=21.5u to=22u

* supply test
meas tran i_line_225 avg i(vm0) from=26.5u to=27u
meas tran i_line_275 avg i(vm0) from=31.5u to=32u

echo "bias_chain: figures"
let scale = 1e6
let i_line0_ua = i_line0_ua*scale
let i_line1_ua = i_line1_ua*scale
let i_line2_ua = i_line2_ua*scale
let i_line3_ua = i_line3_ua*scale
let i_line4_ua = i_line4_ua*scale
let i_line5_ua = i_line5_ua*scale
let i_line6_ua = i_line6_ua*scale
let i_line7_ua = i_line7_ua*scale
let i_repl_ua = i_repl_ua*scale
let i_ibcmp_ua = -i_ibcmp_ua*scale
let i_test_plus_rep_ua = i_test_plus_rep_ua*scale
let i_test_plus_zq_ua = i_test_plus_zq_ua*scale
let i_test_minus_rep_ua = i_test_minus_rep_ua*scale
let i_test_minus_zq_ua = i_test_minus_zq_ua*scale
let step_mismatch_pct = 100*((i_test_plus_rep_ua-i_test_minus_rep_ua)/(i_test_plus_zq_ua-i_test_minus_zq_ua)-1)
let i_lines_off = i_off0+i_off1+i_off2+i_off3+i_off4+i_off5+i_off6+i_off7
let i_vdda_ua = (-i_vdda_total - i_lines_off - i_repl_off)*scale
let i_repl_off_ua = i_repl_off*scale
let i_test_off_ua = i_test_off*scale
let i_ibcmp_off_ua = -i_ibcmp_off*scale
let i_line_code0_ua = i_line_code0_ua*scale
let i_line_code16_ua = i_line_code16_ua*scale
let i_line_code31_ua = i_line_code31_ua*scale
let code_step_ua = (i_line_code31_ua - i_line_code0_ua)/31
let ctat_share_ua = i_line_code0_ua - 46*code_step_ua
let units_code16 = 46 + 31*(i_line_code16_ua - i_line_code0_ua)/(i_line_code31_ua - i_line_code0_ua)
let code_step_pct = 100*code_step_ua/(i_line_code16_ua - ctat_share_ua)
let supply_change_pct = 100*(i_line_275-i_line_225)/(i_line_code16_ua*1e-6)
print i_line0_ua i_line1_ua i_line2_ua i_line3_ua i_line4_ua i_line5_ua i_line6_ua i_line7_ua
print i_repl_ua vcas vcasr i_ibcmp_ua
print i_test_plus_rep_ua i_test_plus_zq_ua i_test_minus_rep_ua i_test_minus_zq_ua step_mismatch_pct
print i_vdda_ua i_repl_off_ua i_test_off_ua i_ibcmp_off_ua
print i_line_code0_ua i_line_code16_ua i_line_code31_ua
print code_step_ua ctat_share_ua units_code16 code_step_pct
print supply_change_pct
.endc
.end
