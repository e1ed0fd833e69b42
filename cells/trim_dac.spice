* trim dac
.subckt trim_dac NB D0 D1 D2 D3 D4 HALF VCN IREF IREFR VSS

* reference diode
* I_P in 19 units of 1u/5u, so a unit carries I_P/19
; 19 units with a fixed part of 46 place the corners' mean codes about code 16
XND NB NB VSS VSS sg13_hv_nmos w=19u l=5u ng=19

* channel array
* switches scale with the legs to keep the same drop a unit
XNCF UC NB VSS VSS sg13_hv_nmos w=46u l=5u ng=46
XNC0 LC0 NB VSS VSS sg13_hv_nmos w=1u l=5u ng=1
XSC0 LC0 D0 UC VSS sg13_hv_nmos w=1u l=0.45u ng=1
XNC1 LC1 NB VSS VSS sg13_hv_nmos w=2u l=5u ng=2
XSC1 LC1 D1 UC VSS sg13_hv_nmos w=2u l=0.45u ng=2
XNC2 LC2 NB VSS VSS sg13_hv_nmos w=4u l=5u ng=4
XSC2 LC2 D2 UC VSS sg13_hv_nmos w=4u l=0.45u ng=4
XNC3 LC3 NB VSS VSS sg13_hv_nmos w=8u l=5u ng=8
XSC3 LC3 D3 UC VSS sg13_hv_nmos w=8u l=0.45u ng=8
XNC4 LC4 NB VSS VSS sg13_hv_nmos w=16u l=5u ng=16
XSC4 LC4 D4 UC VSS sg13_hv_nmos w=16u l=0.45u ng=16
XNCH LCH NB VSS VSS sg13_hv_nmos w=1u l=10u ng=1 $ half unit
XSCH LCH HALF UC VSS sg13_hv_nmos w=1u l=0.45u ng=1

* sum cascode
* The cascode holds the legs' drains steady while VDDA moves the reference node
XKC IREF VCN UC VSS sg13_hv_nmos w=80u l=1u ng=8 $ wide, so the legs keep 90 mV above saturation at code 31 and 125 C

* replica copy array
XNRF UR NB VSS VSS sg13_hv_nmos w=46u l=5u ng=46
XNR0 LR0 NB VSS VSS sg13_hv_nmos w=1u l=5u ng=1
XSR0 LR0 D0 UR VSS sg13_hv_nmos w=1u l=0.45u ng=1
XNR1 LR1 NB VSS VSS sg13_hv_nmos w=2u l=5u ng=2
XSR1 LR1 D1 UR VSS sg13_hv_nmos w=2u l=0.45u ng=2
XNR2 LR2 NB VSS VSS sg13_hv_nmos w=4u l=5u ng=4
XSR2 LR2 D2 UR VSS sg13_hv_nmos w=4u l=0.45u ng=4
XNR3 LR3 NB VSS VSS sg13_hv_nmos w=8u l=5u ng=8
XSR3 LR3 D3 UR VSS sg13_hv_nmos w=8u l=0.45u ng=8
XNR4 LR4 NB VSS VSS sg13_hv_nmos w=16u l=5u ng=16
XSR4 LR4 D4 UR VSS sg13_hv_nmos w=16u l=0.45u ng=16
XNRH LRH NB VSS VSS sg13_hv_nmos w=1u l=10u ng=1 $ half unit
XSRH LRH HALF UR VSS sg13_hv_nmos w=1u l=0.45u ng=1

* replica sum cascode
XKR IREFR VCN UR VSS sg13_hv_nmos w=80u l=1u ng=8

* wire loads
CwNB NB VSS 30f
.ends trim_dac
