* pulsebias top level

* Analog part, controls at the VDDD level
.subckt pulsebias_analog VDDA VSS VDDD D4 D3 D2 D1 D0 HALF BYP REN AZ STEP STROBE DEC ZQ VCAS
+ BIAS0 BIAS1 BIAS2 BIAS3 BIAS4 BIAS5 BIAS6 BIAS7

* control drivers
XDRVD0 LD0 D0 VDDD VSS sg13g2_buf_1
XDRVD1 LD1 D1 VDDD VSS sg13g2_buf_1
XDRVD2 LD2 D2 VDDD VSS sg13g2_buf_1
XDRVD3 LD3 D3 VDDD VSS sg13g2_buf_1
XDRVD4 LD4 D4 VDDD VSS sg13g2_buf_1
XDRVHALF LHALF HALF VDDD VSS sg13g2_buf_1
XDRVBYP LBYP BYP VDDD VSS sg13g2_buf_1
XDRVREN LREN REN VDDD VSS sg13g2_buf_1
XDRVAZ LAZ AZ VDDD VSS sg13g2_buf_1
XDRVSTEP LSTEP STEP VDDD VSS sg13g2_buf_1
XDRVSTROBE LSTROBE STROBE VDDD VSS sg13g2_buf_1

* level shifters up
XUPD0 LD0 HD0 HD0_B VDDD VDDA VSS level_up
XUPD1 LD1 HD1 HD1_B VDDD VDDA VSS level_up
XUPD2 LD2 HD2 HD2_B VDDD VDDA VSS level_up
XUPD3 LD3 HD3 HD3_B VDDD VDDA VSS level_up
XUPD4 LD4 HD4 HD4_B VDDD VDDA VSS level_up
XUPHALF LHALF HHALF HHALF_B VDDD VDDA VSS level_up
XUPBYP LBYP HBYP HBYP_B VDDD VDDA VSS level_up
XUPREN LREN HREN HREN_B VDDD VDDA VSS level_up
XUPAZ LAZ HAZ HAZ_B VDDD VDDA VSS level_up
XUPSTEP LSTEP HSTEP HSTEP_B VDDD VDDA VSS level_up
XUPSTROBE LSTROBE HSTROBE HSTROBE_B VDDD VDDA VSS level_up

* bias chain
XPTAT PA PB PG VBP IPDAC IPCTAT IPCASC VDDA VSS ptat_core
XCORE PG VBP PA PB PGL PGC PGR VBPC BIAS0 BIAS1 BIAS2 BIAS3 BIAS4 BIAS5 BIAS6 BIAS7 REPL
+ TPG TNG REP_IN ZQ SINKR SINKZ VDDA VSS core
XDAC IPDAC HD0 HD1 HD2 HD3 HD4 HHALF VCAS PGL IREFR VSS trim_dac
XCTAT IPCTAT PGL IREFR ICTT VCAS VSS ctat_ref
XCASC IPCASC IPDAC HREN HREN_B VCAS VCAS VCASR VCASR VBPC VDDA VSS casc_bias
XDIST PGL PGC PGR IREFR BIAS0 BIAS1 BIAS2 BIAS3 BIAS4 BIAS5 BIAS6 BIAS7 REPL
+ HBYP HBYP_B HREN HREN_B VDDA VSS dist_mirror
XTEST REP_IN ZQ HSTEP HSTEP_B HREN HREN_B IPDAC ICTT TPG TNG SINKR SINKZ IBCMP VDDA VSS test_pair

* replica
XREP REP_IN REPL VCASR VSS replica

* comparator
XPRE REP_IN ZQ CMPP CMPN HAZ HAZ_B IBCMP VDDA VSS comp_preamp
XARM CMPP CMPN HSTROBE DECH DECH_B VDDA VSS strongarm
XDOWN DECH DEC VDDD VSS level_down
.ends pulsebias_analog

* Whole IP with its sequencer
* The sequencer runs in d_cosim. The model cal_seq_logic is defined by the bench, which knows where the library was built.
.subckt pulsebias VDDA VSS VDDD CLK RST_N ZQ BIAS0 BIAS1 BIAS2 BIAS3 BIAS4 BIAS5 BIAS6 BIAS7 VCAS
+ DONE ERR CODE4 CODE3 CODE2 CODE1 CODE0

* input receivers
* The clock goes straight to the sequencer's bridge. A buffer here switches on every edge and
* costs the cal bench about a third of its run time, so its gate load is kept as an estimate.
CwCLK CLK VSS 10f
XRXRST RRST RST_N VDDD VSS sg13g2_buf_1

* sequencer
ABRIN [DEC RRST CLK] [DDEC DRST DCLK] bridge_in
AFSM [DDEC DRST DCLK] [DERR DDONE DCODE4 DCODE3 DCODE2 DCODE1 DCODE0 DSTROBE DSTEP DAZ DREN DBYP DHALF
+ DD4 DD3 DD2 DD1 DD0] cal_seq_logic
ABROUT [DERR DDONE DCODE4 DCODE3 DCODE2 DCODE1 DCODE0 DSTROBE DSTEP DAZ DREN DBYP DHALF DD4 DD3 DD2 DD1 DD0]
+ [LERR LDONE LCODE4 LCODE3 LCODE2 LCODE1 LCODE0 STROBE STEP AZ REN BYP HALF D4 D3 D2 D1 D0] bridge_out
.model bridge_in adc_bridge in_low={vddd/2} in_high={vddd/2}
.model bridge_out dac_bridge out_low=0 out_high={vddd} t_rise=0.3n t_fall=0.3n

* output drivers
XTXDONE DONE LDONE VDDD VSS sg13g2_buf_2
XTXERR ERR LERR VDDD VSS sg13g2_buf_2
XTXCODE4 CODE4 LCODE4 VDDD VSS sg13g2_buf_2
XTXCODE3 CODE3 LCODE3 VDDD VSS sg13g2_buf_2
XTXCODE2 CODE2 LCODE2 VDDD VSS sg13g2_buf_2
XTXCODE1 CODE1 LCODE1 VDDD VSS sg13g2_buf_2
XTXCODE0 CODE0 LCODE0 VDDD VSS sg13g2_buf_2

XANA VDDA VSS VDDD D4 D3 D2 D1 D0 HALF BYP REN AZ STEP STROBE DEC ZQ VCAS
+ BIAS0 BIAS1 BIAS2 BIAS3 BIAS4 BIAS5 BIAS6 BIAS7 pulsebias_analog
.ends pulsebias
