* level shifter down
.subckt level_down IN OUT VDDD VSS

* two inverters on VDDD, the first takes the full VDDA swing on its gates
XM1N INB IN VSS VSS sg13_hv_nmos w=1u l=0.45u
XM1P INB IN VDDD VDDD sg13_hv_pmos w=4u l=0.45u
XM2N OUT INB VSS VSS sg13_hv_nmos w=1u l=0.45u
XM2P OUT INB VDDD VDDD sg13_hv_pmos w=4u l=0.45u
.ends level_down
