* ptat core
.subckt ptat_core PA PB PG VBP IDAC ICTAT ICASC VDDA VSS

* output copies
* at the density and area of the core mirror
XM3 S3 PG VDDA VDDA sg13_hv_pmos w=15u l=2u ng=2
XM3C IDAC VBP S3 VDDA sg13_hv_pmos w=3.75u l=0.5u ng=1
XM4 S4 PG VDDA VDDA sg13_hv_pmos w=15u l=2u ng=2
XM4C ICTAT VBP S4 VDDA sg13_hv_pmos w=3.75u l=0.5u ng=1
XM5 S5 PG VDDA VDDA sg13_hv_pmos w=15u l=2u ng=2
XM5C ICASC VBP S5 VDDA sg13_hv_pmos w=3.75u l=0.5u ng=1

* loop amplifier input stage
* The pair and its mirror have nine times their first area. Their offset against the 54 mV of
* dVBE was the likely main source of the calibration code's spread.
XMT ST PG VDDA VDDA sg13_hv_pmos w=1.9u l=1u ng=1 $ 2.5 uA tail
XMA NA PA ST VDDA sg13_hv_pmos w=30u l=6u ng=6 $ PMOS inputs work down to V_BE at 125 C
XMB V1 PB ST VDDA sg13_hv_pmos w=30u l=6u ng=6
XNA NA NA VSS VSS sg13_hv_nmos w=6u l=12u ng=1
XNB V1 NA VSS VSS sg13_hv_nmos w=6u l=12u ng=1
XCC V1 VSS cap_cmim w=30u l=30u $ dominant pole, 0.45 to 0.65 MHz crossover

* loop amplifier output stage
XN2 PG V1 VSS VSS sg13_hv_nmos w=24u l=12u ng=4 $ four times XNA, 5 uA into the diode
XMD PG PG VDDA VDDA sg13_hv_pmos w=3.75u l=1u ng=1

* cascode bias
XMV VBP VBP VDDA VDDA sg13_hv_pmos w=1u l=1.5u ng=1 $ leaves the mirror 0.35 V of drain-source voltage
XRV VBP VSS VSS rppd w=0.5u l=380u b=0 $ 200 kOhm, 5 uA

* start-up
* XPS1 lifts V1 until the copy in XMS1 outweighs the weak sink, near a quarter of the final
* current. Lifting V1 rather than pulling PG down charges XCC at once, which the starved
* input stage would take microseconds to do.
XMS1 SU PG VDDA VDDA sg13_hv_pmos w=1.9u l=1u ng=1
XNS3 SU VDDA VSS VSS sg13_hv_nmos w=0.5u l=80u ng=1 $ under 0.5 uA, all the branch draws once started
XPS1 V1 SU VDDA VDDA sg13_hv_pmos w=1u l=4u ng=1

* wire loads
CwPG PG VSS 20f
CwVB VBP VSS 10f
.ends ptat_core
