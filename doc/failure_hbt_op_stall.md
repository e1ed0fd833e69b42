# Operating point stall at 125 C

The slow_hot run of benches/front.sp lost its operating point at the 1.05 step of the line-current sweep. ngspice reported that the temperature limiting function had received NaN, stopped with "timestep too small" in the bench's reference npn13G2, and left that row of the table empty.

The cause is the self-heating node of the kit HBT, which gmin stepping can drive to NaN when an operating point is solved from scratch at 125 C. Both front benches therefore set `.option rshunt=1e12`. It adds 1 TOhm from every node to ground, which draws about 2 pA at 2 V and does not move any figure that the benches print. With it every sweep point converges at the four corners and in a fast-hot crossing run.

You should expect the same stall in any bench that solves many operating points of HBT cells at 125 C.
