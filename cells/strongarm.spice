* strongarm latch
.subckt strongarm INP INN CLK Q Q_B VDDA VSS

* clocked tail and input pair
XMT TAIL CLK VSS VSS sg13_hv_nmos w=16u l=0.45u ng=4
; 1 um long, so the pair's current-factor mismatch at its large overdrive stays small
XM1 XP INP TAIL VSS sg13_hv_nmos w=64u l=1u ng=16
XM2 XN INN TAIL VSS sg13_hv_nmos w=64u l=1u ng=16

* cross-coupled pair
XM3 DA DB XP VSS sg13_hv_nmos w=2u l=0.45u
XM4 DB DA XN VSS sg13_hv_nmos w=2u l=0.45u
XM5 DA DB VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XM6 DB DA VDDA VDDA sg13_hv_pmos w=2u l=0.45u

* precharge while CLK is low
XM7 DA CLK VDDA VDDA sg13_hv_pmos w=1u l=0.45u
XM8 DB CLK VDDA VDDA sg13_hv_pmos w=1u l=0.45u
XM9 XP CLK VDDA VDDA sg13_hv_pmos w=1u l=0.45u
XM10 XN CLK VDDA VDDA sg13_hv_pmos w=1u l=0.45u

* equal inverter loads on both latch outputs
XMIAN SET DA VSS VSS sg13_hv_nmos w=1u l=0.45u
XMIAP SET DA VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XMIBN RESET DB VSS VSS sg13_hv_nmos w=1u l=0.45u
XMIBP RESET DB VDDA VDDA sg13_hv_pmos w=2u l=0.45u

* NOR set-reset latch holds the decision while CLK is low
XMQN1 Q RESET VSS VSS sg13_hv_nmos w=1u l=0.45u
XMQN2 Q Q_B VSS VSS sg13_hv_nmos w=1u l=0.45u
XMQP1 QM RESET VDDA VDDA sg13_hv_pmos w=4u l=0.45u
XMQP2 Q Q_B QM VDDA sg13_hv_pmos w=4u l=0.45u
XMBN1 Q_B SET VSS VSS sg13_hv_nmos w=1u l=0.45u
XMBN2 Q_B Q VSS VSS sg13_hv_nmos w=1u l=0.45u
XMBP1 BM SET VDDA VDDA sg13_hv_pmos w=4u l=0.45u
XMBP2 Q_B Q BM VDDA sg13_hv_pmos w=4u l=0.45u
.ends strongarm
