* comparator testbench
.include ../cells/comp_preamp.spice
.include ../cells/strongarm.spice
.include ../cells/level_up.spice
.include ../cells/level_down.spice

* timing: bias and auto-zero on at ton, first release at t0, one decision every 400 ns
.param ton=0.2u t0=3.5u tper=0.4u tedge=1n
.param t1={t0+tper} t2={t0+2*tper}
.param dstep=9.6m

* supplies and comparator bias
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
IBIAS IBIAS 0 dc 10u pwl(0 0 {ton} 0 {ton+tedge} 10u)

* replica side, 240 Ohm with the replica's 6 pF, and the step of both test currents
VCMP SP 0 dc {0.85+dstep} ac 1 pwl(0 0.85
+ {t0+50n} 0.85 {t0+50n+tedge} {0.85+dstep} {t0+200n} {0.85+dstep} {t0+200n+tedge} 0.85
+ {t1+50n} 0.85 {t1+50n+tedge} {0.85+dstep} {t1+200n} {0.85+dstep} {t1+200n+tedge} 0.85
+ {t2+50n} 0.85 {t2+50n+tedge} {0.85+dstep} {t2+200n} {0.85+dstep} {t2+200n+tedge} 0.85)
EDIF SPD SP SHAPE 0 75u
RREP SPD INP 240
XCREP INP 0 cap_cmim w=63u l=63u

* ZQ side, external resistor returned to 1 V and an estimated pad load
VCMN SN 0 dc {1+dstep} pwl(0 1
+ {t0+50n} 1 {t0+50n+tedge} {1+dstep} {t0+200n} {1+dstep} {t0+200n+tedge} 1
+ {t1+50n} 1 {t1+50n+tedge} {1+dstep} {t1+200n} {1+dstep} {t1+200n+tedge} 1
+ {t2+50n} 1 {t2+50n+tedge} {1+dstep} {t2+200n} {1+dstep} {t2+200n+tedge} 1)
RZQ SN INN 240
CPAD INN 0 0.5p

* differential part of the step: -1, +1, -1 times the gain of EDIF
VSHAPE SHAPE 0 dc 0 pwl(0 0
+ {t0+50n} 0 {t0+50n+tedge} -1 {t0+200n} -1 {t0+200n+tedge} 0
+ {t1+50n} 0 {t1+50n+tedge} 1 {t1+200n} 1 {t1+200n+tedge} 0
+ {t2+50n} 0 {t2+50n+tedge} -1 {t2+200n} -1 {t2+200n+tedge} 0)

* logic-level controls through a buffer's output resistance
; the DC values (bias on, switches closed) set the operating point, and the waveforms
; start with IBIAS and AZ low for the zero-bias current
VAZ AZL 0 dc {vddd} pwl(0 0 {ton} 0 {ton+tedge} {vddd}
+ {t0} {vddd} {t0+tedge} 0 {t0+200n} 0 {t0+200n+tedge} {vddd}
+ {t1} {vddd} {t1+tedge} 0 {t1+200n} 0 {t1+200n+tedge} {vddd}
+ {t2} {vddd} {t2+tedge} 0 {t2+200n} 0 {t2+200n+tedge} {vddd})
RAZ AZL AZD 2k
VCLK CKL 0 dc 0 pwl(0 0
+ {t0+100n} 0 {t0+100n+tedge} {vddd} {t0+200n} {vddd} {t0+200n+tedge} 0
+ {t1+100n} 0 {t1+100n+tedge} {vddd} {t1+200n} {vddd} {t1+200n+tedge} 0
+ {t2+100n} 0 {t2+100n+tedge} {vddd} {t2+200n} {vddd} {t2+200n+tedge} 0)
RCLK CKL CKD 2k

* shifters and the comparator
XUAZ AZD AZ AZ_B VDDD VDDA 0 level_up
XUCK CKD CLK CLK_B VDDD VDDA 0 level_up
CwAZ AZ 0 50f
CwAZB AZ_B 0 50f
CwCLK CLK 0 20f
; spare shifter output loaded like a control line to the bias blocks' switches
CLOAD CLK_B 0 300f
XDUT INP INN OUTP OUTN AZ AZ_B IBIAS VDDA 0 comp_preamp
; deliberate latch offset, three sigma of the kit's threshold mismatch for the latch input pair (64 um2)
VLOS OUTP LATP dc 3.7m
XSA LATP OUTN CLK Q Q_B VDDA 0 strongarm
XLD Q DEC VDDD 0 level_down
CwDEC DEC 0 5f

* noiseless DC keepers that define the floating nodes for .op with the switches open
RK1 XDUT.G1P XDUT.VB 1G noisy=0
RK2 XDUT.G1N XDUT.VB 1G noisy=0
RK3 XDUT.G2P XDUT.VB 1G noisy=0
RK4 XDUT.G2N XDUT.VB 1G noisy=0
RK5 OUTP XDUT.VCM 1G noisy=0
RK6 OUTN XDUT.VCM 1G noisy=0
BTK TK 0 v=temper+273.15

.control
set noaskquit
; a 1 TOhm shunt on every node lets the transient operating point converge at ss, -40 C
; with VDDA 2.75 V, where gmin and source stepping both fail
option rshunt=1e12
save v(dec) v(clk) v(clk_b) v(ckd) v(outp) v(outn) v(tk) v(vddd) v(vdda) i(vdda) i(vddd) v(xdut.g2p) v(xdut.g2n)

* unbalance both input pairs by three sigma of the kit's threshold mismatch (7 mV um)
alter @n.xdut.xm1p.nsg13_hv_nmos[delvto] = 2.2e-3
alter @n.xdut.xm2p.nsg13_hv_nmos[delvto] = 6.3e-3

* run three decisions at -75, +75 and -75 uV
echo "comparator: bias on at 0.2 us, decisions at -75, +75, -75 uV from 3.5 us"
tran 0.2n 4.7u
let vth = 0.5*v(vddd)[0]
meas tran dec0v find v(dec) at=3.75u
meas tran dec1v find v(dec) at=4.15u
meas tran dec2v find v(dec) at=4.55u
let dec_m75uv = dec0v gt vth
let dec_p75uv = dec1v gt vth
let dec_m75uv_again = dec2v gt vth
echo "dec_m75uv = $&dec_m75uv"
echo "dec_p75uv = $&dec_p75uv"
echo "dec_m75uv_again = $&dec_m75uv_again"
let decisions_ok = (dec_p75uv and not dec_m75uv and not dec_m75uv_again)
echo "decisions_ok = $&decisions_ok"

* gain from the output swing of the two opposite steps, sampled just before CLK
let vout = v(outp) - v(outn)
meas tran vo1 find vout at=3.949u
meas tran vo2 find vout at=3.999u
meas tran vo3 find vout at=4.349u
meas tran vo4 find vout at=4.399u
let gain = ((vo2 - vo1) - (vo4 - vo3))/150e-6
echo "gain = $&gain"

* decision delay from the latch clock to DEC, rising and falling
let vhalf = 0.5*v(vdda)[0]
meas tran tdec_rise trig v(clk) val=vhalf rise=2 targ v(dec) val=vth rise=1 td=3.95u
meas tran tdec_fall trig v(clk) val=vhalf rise=3 targ v(dec) val=vth fall=1 td=4.35u
meas tran tshift trig v(ckd) val=vth rise=2 targ v(clk) val=vhalf rise=2
let tdec_ns = 0.5e9*(tdec_rise + tdec_fall + abs(tdec_rise - tdec_fall))
let tshift_ns = 1e9*tshift
echo "tdec_ns = $&tdec_ns"

* edges of a shifter output into 300 fF
let v10 = 0.1*v(vdda)[0]
let v90 = 0.9*v(vdda)[0]
meas tran trise trig v(clk_b) val=v10 rise=1 td=3.9u targ v(clk_b) val=v90 rise=1 td=3.9u
meas tran tfall trig v(clk_b) val=v90 fall=1 td=3.9u targ v(clk_b) val=v10 fall=1 td=3.9u
let shift_rise_ns = 1e9*trise
let shift_fall_ns = 1e9*tfall
echo "shift_rise_ns = $&shift_rise_ns"
echo "shift_fall_ns = $&shift_fall_ns"
echo "tshift_ns = $&tshift_ns"

* supply currents with IBIAS at 0 and at 10 uA, CLK low
meas tran iaoff avg i(vdda) from=0.1u to=0.19u
meas tran idoff avg i(vddd) from=0.1u to=0.19u
meas tran iaon avg i(vdda) from=3.0u to=3.45u
meas tran idon avg i(vddd) from=3.0u to=3.45u
let ivdda_off_ua = -1e6*iaoff
let ivddd_off_ua = -1e6*idoff
let ivdda_on_ua = -1e6*iaon
let ivddd_on_ua = -1e6*idon
echo "ivdda_off_ua = $&ivdda_off_ua"
echo "ivddd_off_ua = $&ivddd_off_ua"
echo "ivdda_on_ua = $&ivdda_on_ua"
echo "ivddd_on_ua = $&ivddd_on_ua"

* find the input-referred offset by bisection on the first decision
echo "comparator: offset bisection between -75 and +75 uV"
set lo = -75e-6
set hi = 75e-6
set vthreshold = "$&vth"
repeat 7
  let mid = 0.5*($lo + $hi)
  let edifgain = -mid
  set midval = "$&mid"
  alter @edif[gain] = edifgain
  tran 0.2n 3.8u
  meas tran decv find v(dec) at=3.75u
  if decv gt $vthreshold
    set hi = "$midval"
  else
    set lo = "$midval"
  end
end
let offset_uv = 0.5e6*($lo + $hi)
echo "offset_uv = $&offset_uv"

* noise in the compare phase, AZ low, referred to the input
echo "comparator: noise estimate at the compare phase"
delete all
alter @vaz[dc] = 0
op
set tkelvin = "$&v(tk)"
noise v(outp,outn) vcmp dec 20 100k 10g
set onoise = "$&onoise_total"
ac lin 1 1meg 1meg
let gain_1mhz = abs(v(outp)-v(outn))
let gain_g2 = abs(v(xdut.g2p)-v(xdut.g2n))
let vn_cont = $onoise/gain_1mhz
; kT/C of the three sampling capacitor pairs, taken 10 % below their drawn value
let ktc = 2*1.380649e-23*$tkelvin*(1/(0.9*8.0e-12) + 1/(0.9*1.01e-12)/gain_g2^2 + 1/(0.9*1.95e-12)/gain_1mhz^2)
let noise_cont_uv = 1e6*vn_cont
let noise_ktc_uv = 1e6*sqrt(ktc)
let noise_uv = 1e6*sqrt(vn_cont^2 + ktc)
echo "gain_1mhz = $&gain_1mhz"
echo "noise_cont_uv = $&noise_cont_uv"
echo "noise_ktc_uv = $&noise_ktc_uv"
echo "noise_uv is an estimate: .noise from 100 kHz to 10 GHz plus kT/C of the sampling capacitors"
echo "noise_uv = $&noise_uv"
.endc
.end
