* sg13_hv mos gm/id sweep
.param length=1u vds=1.25
vd d 0 {vds}
vg g 0 0
xn d g 0 0 sg13_hv_nmos w=10u l={length} ng=1
vdp dp 0 {-vds}
vgp gp 0 0
xp dp gp 0 0 sg13_hv_pmos w=10u l={length} ng=1
.control
foreach len 0.45u 1u 2u 4u
  alterparam length=$len
  alterparam vds=1.25
  reset
  dc vg 0 2.5 0.01
  let idn = -i(vd)
  dc vgp 0 -2.5 -0.01
  let idp = i(vdp)
  alterparam vds=1.3
  reset
  dc vg 0 2.5 0.01
  let idn2 = -i(vd)
  dc vgp 0 -2.5 -0.01
  let idp2 = i(vdp)
  wrdata nmos_{$len}.txt dc1.idn dc3.idn2
  wrdata pmos_{$len}.txt dc2.idp dc4.idp2
  destroy all
end
.endc
.end
