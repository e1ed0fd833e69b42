* loop gain of the channel and the replica
.include ../cells/channel.spice
.include ../cells/replica.spice

* Shunt every node with 1 TOhm, because the kit HBT's self-heating node can stall
* the operating point at 125 C.
.option rshunt=1e12

* The break copies channel_open and replica_open are written by benches/loops.py from the cells
* themselves: identical but for the input bases, which come out on the extra port BASE.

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

* channel loop, 15 Ohm source through the coupling capacitor
Rsrc_ch src_ch 0 15
Ccpl_ch src_ch in_ch 10n
Vinj_ch in_ch base_ch dc 0 ac 1
Iinj_ch 0 in_ch dc 0 ac 0
Xch_open in_ch x_ch vcas 0 base_ch channel_open
Iline_ch 0 x_ch 2.55m
Cline_ch x_ch 0 370f
Rline_ch x_ch rl_ch 135k
Cblock_ch rl_ch 0 1u

* channel loop with the strip disconnected, for reference
Vinj_open in_open base_open dc 0 ac 0
Iinj_open 0 in_open dc 0 ac 0
Xch_float in_open x_open vcas 0 base_open channel_open
Iline_open 0 x_open 2.55m
Cline_open x_open 0 370f
Rline_open x_open rl_open 135k
Cblock_open rl_open 0 1u

* replica loop in auto-zero, test pair at -20 uA
Itest_az 0 in_az -20u
Ctest_az in_az 0 50f
Ccmp_az in_az sw_az 8p
Rsw_az sw_az 0 500
Vinj_az in_az base_az dc 0 ac 0
Iinj_az 0 in_az dc 0 ac 0
Xrep_az in_az x_az vcas 0 base_az replica_open
Iline_az 0 x_az 159u
Cline_az x_az 0 20f

* replica loop in compare, test pair at +20 uA, comparator input floating
Itest_cmp 0 in_cmp 20u
Ctest_cmp in_cmp 0 50f
Ccmp_cmp in_cmp fl_cmp 8p
Cfloat_cmp fl_cmp 0 0.1p
Rfloat_cmp fl_cmp 0 1g
Vinj_cmp in_cmp base_cmp dc 0 ac 0
Iinj_cmp 0 in_cmp dc 0 ac 0
Xrep_cmp in_cmp x_cmp vcas 0 base_cmp replica_open
Iline_cmp 0 x_cmp 159u
Cline_cmp x_cmp 0 20f

* closed cells next to closed copies
Vsig_cell sig_cell 0 dc 0 ac 1
Rsrc_cell sig_cell src_cell 15
Ccpl_cell src_cell a_cell 10n
Vmeas_cell a_cell in_cell 0
Xch_cell in_cell x_cell vcas 0 channel
Iline_cell 0 x_cell 2.55m
Cline_cell x_cell 0 150f
Vsig_copy sig_copy 0 dc 0 ac 1
Rsrc_copy sig_copy src_copy 15
Ccpl_copy src_copy a_copy 10n
Vmeas_copy a_copy in_copy 0
Xch_copy in_copy x_copy vcas 0 in_copy channel_open
Iline_copy 0 x_copy 2.55m
Cline_copy x_copy 0 150f
Itest_rcell 0 in_rcell dc -20u ac 1
Xrep_cell in_rcell x_rcell vcas 0 replica
Iline_rcell 0 x_rcell 159u
Itest_rcopy 0 in_rcopy dc -20u ac 1
Xrep_copy in_rcopy x_rcopy vcas 0 in_rcopy replica_open
Iline_rcopy 0 x_rcopy 159u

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
let dvbe_mv = 1e3 * dvbe
let line_nom_ma = 1e3 * iline
echo dvbe_mv = $&dvbe_mv
echo line_nom_ma = $&line_nom_ma
alter iline_ch dc = $&iline
alter iline_open dc = $&iline
alter iline_cell dc = $&iline
alter iline_copy dc = $&iline
alter iline_az dc = $&irep
alter iline_cmp dc = $&irep
alter iline_rcell dc = $&irep
alter iline_rcopy dc = $&irep

* compare the break copies with the cells
ac lin 1 100e6 100e6
let zcell = mag(v(in_cell) / i(vmeas_cell))
let zcopy = mag(v(in_copy) / i(vmeas_copy))
let copy_error_pct = 100 * (zcopy - zcell) / zcell
let zrcell = mag(v(in_rcell))
let zrcopy = mag(v(in_rcopy))
let rep_copy_error_pct = 100 * (zrcopy - zrcell) / zrcell
echo copy_error_pct = $&copy_error_pct
echo rep_copy_error_pct = $&rep_copy_error_pct

* measure each loop gain by Tian's double injection
set loop_count = 0
foreach loop ch az cmp open
  let loop_count = $loop_count + 1
  set loop_count = "$&loop_count"
  alter vinj_ch acmag = 0
  alter vinj_az acmag = 0
  alter vinj_cmp acmag = 0
  alter vinj_open acmag = 0
  alter iinj_ch acmag = 0
  alter iinj_az acmag = 0
  alter iinj_cmp acmag = 0
  alter iinj_open acmag = 0
  alter vinj_$loop acmag = 1
  ac dec 40 1e4 1e11
  set voltage_run = $curplot
  alter vinj_$loop acmag = 0
  alter iinj_$loop acmag = 1
  ac dec 40 1e4 1e11
  let va = {$voltage_run}.v(in_$loop)
  let ia = {$voltage_run}.i(vinj_$loop)
  let vb = v(in_$loop)
  let ib = i(vinj_$loop)
  let tl = -1 / (1 - 1 / (2 * (ia * vb - va * ib) + va + ib))
  let tl_db = db(tl)
  let tl_deg = cph(tl) * 180 / pi
  let ugf = -1
  let ph_ugf = 0
  meas ac ugf when tl_db=0 cross=last
  meas ac ph_ugf find tl_deg at=ugf
  let dc_db = tl_db[0]
  echo loop $loop
  echo dc_loop_gain_db = $&dc_db
  if ugf > 0
    let pm = 180 + ph_ugf
    let ugf_mhz = ugf / 1e6
    echo ugf_mhz = $&ugf_mhz
    if $loop_count < 4
      echo pm_deg = $&pm
    else
      echo pm_open_deg = $&pm
    end
  else
    echo error: no unity-gain crossing in loop $loop
  end
end
.endc
.end
