* level shifter up
.subckt level_up IN OUT OUT_B VDDD VDDA VSS

* input inverter on VDDD
XMIN INB IN VSS VSS sg13_hv_nmos w=2u l=0.45u
XMIP INB IN VDDD VDDD sg13_hv_pmos w=8u l=0.45u

* cross-coupled shifter
; the pull-downs see only VDDD on their gates, so the PMOS keepers are long and narrow
XMN1 A IN VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2
XMN2 B INB VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2
XMP1 A B VDDA VDDA sg13_hv_pmos w=1u l=1u
XMP2 B A VDDA VDDA sg13_hv_pmos w=1u l=1u

* output buffers
XMA1N AB A VSS VSS sg13_hv_nmos w=1u l=0.45u
XMA1P AB A VDDA VDDA sg13_hv_pmos w=3u l=0.45u
XMA2N OUT_B AB VSS VSS sg13_hv_nmos w=4u l=0.45u
XMA2P OUT_B AB VDDA VDDA sg13_hv_pmos w=12u l=0.45u ng=2
XMB1N BB B VSS VSS sg13_hv_nmos w=1u l=0.45u
XMB1P BB B VDDA VDDA sg13_hv_pmos w=3u l=0.45u
XMB2N OUT BB VSS VSS sg13_hv_nmos w=4u l=0.45u
XMB2P OUT BB VDDA VDDA sg13_hv_pmos w=12u l=0.45u ng=2
.ends level_up
