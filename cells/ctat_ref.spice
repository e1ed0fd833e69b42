* ctat reference
.subckt ctat_ref IP ICT ICTR ICTT VCAS VSS

* V_BE sense
* The npn cascode holds the sensing device's V_CE near 0.5 V. Without it the
* collector sits at V_BE plus V_GS, above the 1.6 V V_CE limit at slow_cold.
XQS QC RT VSS VSS npn13G2 Nx=1
XQK IP VCAS QC VSS npn13G2 Nx=1
XCS IP VSS cap_cmim w=40u l=40u

* channel share
* sized so that 64 copies match the channel divider, V_BE/R_b or 0.52 mA at typ
XNF ICT IP RT VSS sg13_hv_nmos w=40u l=1u ng=4
XRC RT RC1 VSS rppd w=0.5u l=89.8u b=0
XRC2 RC1 VSS VSS rppd w=0.5u l=89.8u b=0

* replica copy
XNFR ICTR IP RTR VSS sg13_hv_nmos w=40u l=1u ng=4
XRR RTR RR1 VSS rppd w=0.5u l=89.8u b=0
XRR2 RR1 VSS VSS rppd w=0.5u l=89.8u b=0

* test pair copy
* About 12 uA at typ. It cancels the temperature slope of the PTAT share in the test pair's reference.
XNFT ICTT IP RTT VSS sg13_hv_nmos w=40u l=1u ng=4
XRT RTT RT1 VSS rppd w=0.5u l=53.7u b=0
XRT2 RT1 VSS VSS rppd w=0.5u l=53.7u b=0
.ends ctat_ref
