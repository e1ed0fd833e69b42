* comparator offset of one mismatch sample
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
XSA OUTP OUTN CLK Q Q_B VDDA 0 strongarm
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
save v(dec) v(vddd)

* find the input-referred offset by bisection on the first decision
* The window is four times the three-sigma estimate, and an offset that pins at an end of it is
* printed as a failed run rather than as the end value.
echo "comparator: offset bisection between -300 and +300 uV"
set lo = -300e-6
set hi = 300e-6
repeat 9
  let mid = 0.5*($lo + $hi)
  let edifgain = -mid
  set midval = "$&mid"
  alter @edif[gain] = edifgain
  tran 0.2n 3.8u
  let vth = 0.5*v(vddd)[0]
  meas tran decv find v(dec) at=3.75u
  if decv gt vth
    set hi = "$midval"
  else
    set lo = "$midval"
  end
end
let offset_uv = 0.5e6*($lo + $hi)
if abs(offset_uv) gt 298
  echo "Error: the offset lies outside the bisection window"
else
  echo "offset_uv = $&offset_uv"
end

.endc
.end
