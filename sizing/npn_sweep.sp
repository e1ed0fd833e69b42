* npn13G2 current-density sweep
.param ibias=1u
vc c 0 0.8
ib 0 b dc {ibias} ac 1
xq c b 0 0 npn13G2 Nx=1
.control
foreach current 10n 30n 100n 300n 1u 3u 10u 20u
  alterparam ibias=$current
  reset
  op
  let ic = -i(vc)
  let vbe = v(b)
  echo "point ib=$current ic=$&ic vbe=$&vbe"
  ac dec 1 1e9 1e9
  let h21 = mag(i(vc))
  echo "point ib=$current h21_1ghz=$&h21"
  destroy all
end
.endc
.end
