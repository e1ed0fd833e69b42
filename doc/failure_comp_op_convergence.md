# Comparator testbench operating point at ss, -40 C and VDDA 2.75 V

## Failure
A crossing run of benches/comparator.sp at ss, -40 C, VDDA 2.75 V and VDDD 1.08 V stopped with "Transient op
failed, timestep too small" after gmin and source stepping had failed. No figure was printed, and every offset
bisection step came out low, so the printout read 74 uV. A plain .op of the same netlist converged.

## Fix
The testbench sets `option rshunt=1e12` before its first analysis. The same crossing then converges and prints
correct decisions, 11 uV of offset and 41 uV of noise. The shunts raise the zero-bias supply current to about
1 nA at the sign-off corners (15 nA at ff and 125 C), which is still read as zero.
