* comparator preamplifier
.subckt comp_preamp INP INN OUTP OUTN AZ AZ_B IBIAS VDDA VSS

* bias mirror from IBIAS
XMPD IBIAS IBIAS VDDA VDDA sg13_hv_pmos w=20u l=1u ng=2
XMPT NTAIL IBIAS VDDA VDDA sg13_hv_pmos w=20u l=1u ng=2
XMPR VCM IBIAS VDDA VDDA sg13_hv_pmos w=40u l=1u ng=4
XMPC VCAS IBIAS VDDA VDDA sg13_hv_pmos w=20u l=1u ng=2
XMND NTAIL NTAIL VSS VSS sg13_hv_nmos w=32u l=1u ng=4

* tail sources, 80 uA and 40 uA
XMT1 T1 NTAIL VSS VSS sg13_hv_nmos w=256u l=1u ng=32
XMT2 T2 NTAIL VSS VSS sg13_hv_nmos w=128u l=1u ng=16

* reset levels
; VB copies the input pairs' gate voltage at their own current density, 0.25 V above VSS,
; and VCM sits 0.25 V higher for the latch inputs. The branch runs at 20 uA because VB
; alone charges the 18 pF of gate nodes when the bias turns on.
XRC VCM VB VSS rppd w=1u l=48u b=0
XMVB VB VB VS VSS sg13_hv_nmos w=100u l=0.9u ng=10
XRS VS VSS VSS rppd w=1u l=48u b=0
XCVCM VCM VSS cap_cmim w=18u l=18u

* cascode bias, 0.4 V above VB, from a string that no switch touches
; VB and VCM jump when the switches open, and a cascode gate that followed them would
; move the stored stage offsets during the compare phase
XRCC VCAS VBC VSS rppd w=1u l=154u b=0
XMCB VBC VBC VSC VSS sg13_hv_nmos w=25u l=0.45u ng=5
XRSC VSC VSS VSS rppd w=1u l=96u b=0
XCVCAS VCAS VSS cap_cmim w=18u l=18u

* input sampling capacitors
; INN carries the same 6 pF as the replica puts on INP, so both inputs step and settle alike
; and the switch charge splits the same way on both sides
XCBAL INN VSS cap_cmim w=63u l=63u
XCIP1 INP G1P cap_cmim w=51.6u l=51.6u
XCIP2 INP G1P cap_cmim w=51.6u l=51.6u
XCIN1 INN G1N cap_cmim w=51.6u l=51.6u
XCIN2 INN G1N cap_cmim w=51.6u l=51.6u
CwG1P G1P VSS 15f
CwG1N G1N VSS 15f

* stage 1, gm/ID near 20, cascoded against the Miller load
; the pair is 0.9 um long because the test step lifts T1 and shortens its drain-source voltage,
; and at 0.45 um the mismatch in the two devices' output conductance turned that into 12 uV sigma
XM1P D1N G1P T1 VSS sg13_hv_nmos w=200u l=0.9u ng=20
XM1N D1P G1N T1 VSS sg13_hv_nmos w=200u l=0.9u ng=20
XMC1P O1N VCAS D1N VSS sg13_hv_nmos w=50u l=0.45u ng=5
XMC1N O1P VCAS D1P VSS sg13_hv_nmos w=50u l=0.45u ng=5
XR1P VDDA O1N VSS rppd w=1u l=137u b=0
XR1N VDDA O1P VSS rppd w=1u l=137u b=0
; half of each side's current comes from a PMOS source, so the load resistor can be larger
; for the same drop and the gain holds at fast and hot corners
XMB1P O1N IBIAS VDDA VDDA sg13_hv_pmos w=40u l=1u ng=4
XMB1N O1P IBIAS VDDA VDDA sg13_hv_pmos w=40u l=1u ng=4
CwO1P O1P VSS 10f
CwO1N O1N VSS 10f

* stage 1 output storage
XC2P O1P G2P cap_cmim w=26u l=26u
XC2N O1N G2N cap_cmim w=26u l=26u
CwG2P G2P VSS 5f
CwG2N G2N VSS 5f

* stage 2
XM2P D2N G2P T2 VSS sg13_hv_nmos w=50u l=0.45u ng=5
XM2N D2P G2N T2 VSS sg13_hv_nmos w=50u l=0.45u ng=5
XMC2P O2N VCAS D2N VSS sg13_hv_nmos w=25u l=0.45u ng=5
XMC2N O2P VCAS D2P VSS sg13_hv_nmos w=25u l=0.45u ng=5
XR2P VDDA O2N VSS rppd w=1u l=274u b=0
XR2N VDDA O2P VSS rppd w=1u l=274u b=0
XMB2P O2N IBIAS VDDA VDDA sg13_hv_pmos w=20u l=1u ng=2
XMB2N O2P IBIAS VDDA VDDA sg13_hv_pmos w=20u l=1u ng=2
CwO2P O2P VSS 10f
CwO2N O2N VSS 10f

* stage 2 output storage
XC3P O2P OUTP cap_cmim w=36u l=36u
XC3N O2N OUTN cap_cmim w=36u l=36u
CwOUTP OUTP VSS 5f
CwOUTN OUTN VSS 5f

* auto-zero switches
; the first stage's NMOS switches are kept narrow because their charge mismatch lands on the
; input unattenuated
XS1PN G1P AZ VB VSS sg13_hv_nmos w=1u l=0.45u
XS1PP G1P AZ_B VB VDDA sg13_hv_pmos w=8u l=0.45u ng=2
XS1NN G1N AZ VB VSS sg13_hv_nmos w=1u l=0.45u
XS1NP G1N AZ_B VB VDDA sg13_hv_pmos w=8u l=0.45u ng=2
XS2PN G2P AZ VB VSS sg13_hv_nmos w=1u l=0.45u
XS2PP G2P AZ_B VB VDDA sg13_hv_pmos w=2u l=0.45u
XS2NN G2N AZ VB VSS sg13_hv_nmos w=1u l=0.45u
XS2NP G2N AZ_B VB VDDA sg13_hv_pmos w=2u l=0.45u
XS3PN OUTP AZ VCM VSS sg13_hv_nmos w=1u l=0.45u
XS3PP OUTP AZ_B VCM VDDA sg13_hv_pmos w=2u l=0.45u
XS3NN OUTN AZ VCM VSS sg13_hv_nmos w=1u l=0.45u
XS3NP OUTN AZ_B VCM VDDA sg13_hv_pmos w=2u l=0.45u
.ends comp_preamp
