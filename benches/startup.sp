* ptat core start-up on a 10 us supply ramp
.include ../cells/core.spice
.include ../cells/ptat_core.spice

* supplies
VDDA VDDA 0 PWL(0 0 10u {vdd})
VDDD VDDD 0 PWL(0 0 10u {vddd})
VSS VSS 0 0

* ptat core and its matched pair
* The mirror and test devices of the core are parked off.
XPTAT PA PB PG VBP IPDAC IPCTAT IPCASC VDDA VSS ptat_core
XCORE PG VBP PA PB VDDA VDDA VDDA VDDA BIAS0 BIAS1 BIAS2 BIAS3 BIAS4 BIAS5 BIAS6 BIAS7 REPL
+ VDDA VSS REP_IN ZQ SINKR SINKZ VDDA VSS core
RB0 BIAS0 VSS 1Meg
RB1 BIAS1 VSS 1Meg
RB2 BIAS2 VSS 1Meg
RB3 BIAS3 VSS 1Meg
RB4 BIAS4 VSS 1Meg
RB5 BIAS5 VSS 1Meg
RB6 BIAS6 VSS 1Meg
RB7 BIAS7 VSS 1Meg
RBR REPL VSS 1Meg
RRI REP_IN VSS 1Meg
RZQ ZQ VSS 1Meg
RSR SINKR VSS 1Meg
RSZ SINKZ VSS 1Meg

* output loads
* an NMOS diode as in the trim DAC, an npn stack as in the CTAT reference and a V_BE multiplier
VMD IPDAC LD 0
XND LD LD VSS VSS sg13_hv_nmos w=20u l=5u ng=20
VMC IPCTAT LC 0
XQC1 LC LC LE VSS npn13G2 Nx=1
XQC2 LE LE VSS VSS npn13G2 Nx=1
VMB IPCASC LB 0
XQB LB LB VSS VSS npn13G2 Nx=1

.control
set noaskquit
save i(vmd) v(pa) v(pb)
echo "startup: 10 us ramp, run to 30 us"
tran 10n 30u 0 20n uic
let ip = i(vmd)
meas tran ip_final avg ip from=28u to=30u
let dev = abs(ip/ip_final - 1)
* find the last time after the ramp that the current is more than 1 % off
let tlast = 10u
let k = 0
let n = length(time)
while k < n
  if time[k] > 10u
    if dev[k] > 0.01
      let tlast = time[k]
    end
  end
  let k = k + 1
end
* A core that never started has no final current to settle to, so it counts as unsettled
if ip_final < 1u
  let tlast = 30u
end
let settle_us = (tlast - 10u)*1e6
let ip_final_ua = ip_final*1e6
print ip_final_ua settle_us
.endc
.end
