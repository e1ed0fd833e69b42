* channel and replica input resistance
.include ../cells/channel.spice
.include ../cells/replica.spice

* Shunt every node with 1 TOhm, because the kit HBT's self-heating node can stall
* the operating point at 125 C.
.option rshunt=1e12

* cascode bias, 1.8 V_BE of an emitter at 31 uA
Iref 0 ref 31.25u
XQref ref ref 0 0 npn13G2 Nx=1
Evcas vcas 0 ref 0 1.8

* PTAT line model
* The line currents are set below to dVBE/R_ptat + V_BE/R_b from rppd resistors, 2.55 mA at typ.
Iptat1 0 d1 31.25u
XQd1 d1 d1 0 0 npn13G2 Nx=1
Iptat8 0 d8 31.25u
XQd8 d8 d8 0 0 npn13G2 Nx=8
Vrsense rs 0 1
XRsense rs 0 0 rppd w=2u l=44.8u b=0

* channel, 15 Ohm source through the coupling capacitor
Vsig sig 0 dc 0 ac 1
Rsrc sig src 15
Ccpl src cpl 10n
Vmeas cpl in 0
Xch in x vcas 0 channel
Iline 0 x 2.55m
Cline x 0 150f

* replica, test pair current into IN
Itest 0 rep_in -20u
Ctest rep_in 0 50f
Xrep rep_in rep_x vcas 0 replica
Iline_rep 0 rep_x 159u
Cline_rep rep_x 0 20f

.control
* set the line currents from the PTAT model
op
let dvbe = v(d1) - v(d8)
let rb = 0.25 / abs(i(vrsense))
* scale to 2.03 mA at the typ dVBE and R_b
let iptat = 2.03e-3 * (dvbe / 55.86e-3) * (1460 / rb)
let ictat = v(ref) / rb
let iline = iptat + ictat
let irep = iline / 16
let line_nom_ma = 1e3 * iline
echo line_nom_ma = $&line_nom_ma
set iptat = "$&iptat"
set ictat = "$&ictat"
set iline = "$&iline"
set irep = "$&irep"

* measure the channel operating point
alter iline dc = $iline
alter iline_rep dc = $irep
op
let x_v = v(x)
let vce_q1_v = v(xch.y)
let vce_q2_v = v(x) - v(xch.y)
let vbc_q1_v = v(in) - v(xch.y)
let vbc_q2_v = v(vcas) - v(x)
echo x_v = $&x_v
echo vce_q1_v = $&vce_q1_v
echo vce_q2_v = $&vce_q2_v
echo vbc_q1_v = $&vbc_q1_v
echo vbc_q2_v = $&vbc_q2_v

* measure the channel input impedance
ac lin 11 100e6 200e6
let zin = v(in) / i(vmeas)
let zmag = mag(zin)
let zdeg = ph(zin) * 180 / pi
let r_in_ohm = zmag[0]
let phase_100_deg = zdeg[0]
let phase_200_deg = zdeg[10]
echo r_in_ohm = $&r_in_ohm
echo phase_100_deg = $&phase_100_deg
echo phase_200_deg = $&phase_200_deg

* hold the replica at -20 uA
alter itest dc = -20u
op
let vin_low = v(rep_in)
let x_high = v(rep_x)
let vce1 = v(xrep.y)
let vce2 = v(rep_x) - v(xrep.y)
let vbc1 = v(rep_in) - v(xrep.y)
let vbc2 = v(vcas) - v(rep_x)
set vin_low = "$&vin_low"
set x_high = "$&x_high"
set vce1 = "$&vce1"
set vce2 = "$&vce2"
set vbc1 = "$&vbc1"
set vbc2 = "$&vbc2"

* step the replica to +20 uA, keeping the worst device voltages of both states
alter itest dc = 20u
op
let r_rep_ohm = (v(rep_in) - $vin_low) / 40e-6
let x_low_v = v(rep_x)
let x_high_v = $x_high
let vce1 = 0.5 * (v(xrep.y) + $vce1 + abs(v(xrep.y) - $vce1))
let vce2 = 0.5 * (v(rep_x) - v(xrep.y) + $vce2 + abs(v(rep_x) - v(xrep.y) - $vce2))
let rep_vce_max_v = 0.5 * (vce1 + vce2 + abs(vce1 - vce2))
let vbc1 = 0.5 * (v(rep_in) - v(xrep.y) + $vbc1 + abs(v(rep_in) - v(xrep.y) - $vbc1))
let vbc2 = 0.5 * (v(vcas) - v(rep_x) + $vbc2 + abs(v(vcas) - v(rep_x) - $vbc2))
let rep_vbc_max_v = 0.5 * (vbc1 + vbc2 + abs(vbc1 - vbc2))
echo r_rep_ohm = $&r_rep_ohm
echo x_low_v = $&x_low_v
echo x_high_v = $&x_high_v
echo rep_vce_max_v = $&rep_vce_max_v
echo rep_vbc_max_v = $&rep_vbc_max_v

* sweep the line current
echo line_scale line_ma r_in_ohm r_rep16_ohm
set line_prev = 0
set ch_prev = 0
set rep_prev = 0
set cross_ch = 0
set cross_rep = 0
foreach scale 0.75 0.8 0.85 0.9 0.95 1.0 1.05 1.1 1.15 1.2 1.25
  let line = $scale * $iline
  let rep_line = line / 16
  let line_ma = 1e3 * line
  set line = "$&line"
  set line_ma = "$&line_ma"
  alter iline dc = $line
  alter iline_rep dc = $&rep_line
  alter itest dc = -20u
  op
  let vin_low = v(rep_in)
  set vin_low = "$&vin_low"
  alter itest dc = 20u
  op
  let rep16 = (v(rep_in) - $vin_low) / 40e-6 / 16
  set rep16 = "$&rep16"
  ac lin 1 100e6 100e6
  let ch = mag(v(in) / i(vmeas))
  set ch = "$&ch"
  echo $scale $line_ma $ch $rep16

* interpolate the line current where each crosses 15 Ohm
  if $line_prev > 0
    if $ch_prev >= 15
      if $ch < 15
        let cross = $line_prev + ($line - $line_prev) * ($ch_prev - 15) / ($ch_prev - $ch)
        set cross_ch = "$&cross"
      end
    end
    if $rep_prev >= 15
      if $rep16 < 15
        let cross = $line_prev + ($line - $line_prev) * ($rep_prev - 15) / ($rep_prev - $rep16)
        set cross_rep = "$&cross"
      end
    end
  end
  set line_prev = "$line"
  set ch_prev = "$ch"
  set rep_prev = "$rep16"
end

* convert each crossing to a code, from line = I_ptat (46 + code) / 59.85 + I_ctat
* I_ptat is 63 units of I_P/20, or 59.85 of the DAC's I_P/19
if $cross_ch > 0
  let code_channel = 59.85 * ($cross_ch - $ictat) / $iptat - 46
  echo code_channel = $&code_channel
else
  echo error: channel R_in does not cross 15 Ohm within 0.75 to 1.25 of the line
end
if $cross_rep > 0
  let code_replica = 59.85 * ($cross_rep - $ictat) / $iptat - 46
  echo code_replica = $&code_replica
else
  echo error: replica R_in does not cross 240 Ohm within 0.75 to 1.25 of the line
end
.endc
.end
