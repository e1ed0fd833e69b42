* test current pair
.subckt test_pair REP_IN ZQ STEP STEP_B REN REN_B NB ICT TPG TNG SINKR SINKZ IBCMP VDDA VSS

* PTAT gate
XNG NB REN PNG VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPG NB REN_B PNG VDDA sg13_hv_pmos w=4u l=0.45u ng=1
XNO PNG REN_B VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

* source reference
* A PTAT copy of I_P and the CTAT copy from ctat_ref add to about 20 uA. A step derived from I_P
* alone reaches 26 uA at slow_hot, which starves the replica's X diode in the high state.
XNP TPG PNG VSS VSS sg13_hv_nmos w=14u l=5u ng=14 $ 14 units of the DAC diode's 19, 0.74 I_P
XSC TPG REN ICT VSS sg13_hv_nmos w=4u l=0.45u ng=1
XPD TPG TPG VDDA VDDA sg13_hv_pmos w=20u l=2u ng=4
XPO TPG REN VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1

* sink reference
* Half the source reference into a quarter of a sink gives 40 uA sinks
XPT TNG TPG VDDA VDDA sg13_hv_pmos w=10u l=2u ng=2
XNT TNG TNG VSS VSS sg13_hv_nmos w=20u l=5u ng=4
XNO2 TNG REN_B VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

* sink cascodes
* A diode at 8 times the sinks' density biases the cascodes, so the sinks see the same drain voltage
* with REP_IN near 0.8 V and ZQ near 1.0 V, which alone would mismatch the steps by 0.4 %.
XPK VTC TPG VDDA VDDA sg13_hv_pmos w=2.5u l=2u ng=1
XNK VTC VTC VSS VSS sg13_hv_nmos w=1u l=8u ng=1
XKR KR VTC SINKR VSS sg13_hv_nmos w=40u l=1u ng=4
XKZ KZ VTC SINKZ VSS sg13_hv_nmos w=40u l=1u ng=4

* sink steering
* The sinks run in both states and are steered to VDDA while STEP is high, so both edges stay clean.
XSR1 KR STEP_B REP_IN VSS sg13_hv_nmos w=10u l=0.45u ng=2
XSR2 KR STEP VDDA VSS sg13_hv_nmos w=10u l=0.45u ng=2
XSZ1 KZ STEP_B ZQ VSS sg13_hv_nmos w=10u l=0.45u ng=2
XSZ2 KZ STEP VDDA VSS sg13_hv_nmos w=10u l=0.45u ng=2

* comparator bias
XNC IBCMP PNG VSS VSS sg13_hv_nmos w=20u l=5u ng=4 $ 20 units of the DAC diode's 19, 10.5 uA

* wire loads
CwR REP_IN VSS 20f
CwZ ZQ VSS 50f
.ends test_pair
