# pulsebias

pulsebias is a self-calibrating bias generator on IHP SG13G2 for the eight current preamplifiers of a
resistive-plate-chamber readout chip. It holds each preamplifier's input resistance at 15 Ohm from -40 to 125 C, so
that the channel terminates its pickup strip. A ΔVBE/R PTAT core makes the collector current proportional to absolute
temperature, which holds g_m times an rppd resistor constant. At power-up a 5-bit successive-approximation search trims
the bias current until a 1/16-scale replica of the preamplifier matches an external 240 Ohm resistor, and the eight
channel lines carry sixteen times the replica's current.

```
             VDDA                                                        VDDA
              |                                                            |
   +----------+-----------+     I_P      +-----------+   I_REF   +---------+----------+
   | ptat_core  (ΔVBE/R,  |------------->| trim_dac  |---------->| dist_mirror        |==> BIAS0..BIAS7
   | own start-up)        |              | 46+code   |   + CTAT  | 64 units a channel |    (to channel X)
   +----------------------+              | + half    |<--+       | 4 units, own ref   |--> replica X
              |  I_P                     +-----------+   |       +--------------------+
              v                             ^  D[4:0]    | ctat_ref (V_BE/R)
   +----------------------+                 |  HALF      |
   | casc_bias            |--> VCAS, VCASR, VBPC         |
   +----------------------+                 |            |
                                            |            |
   ZQ o--+-- test_pair (+-20 uA step) --+   |   +--------+--------+      +-----------+
  240R   |                              +---|---| replica (1/16)  |      | cal_seq   |<-- CLK, RST_N
  to 1 V +------------------------------+   |   +-------+---------+      | (d_cosim) |--> DONE, ERR, CODE
         |                                  |           | REP_IN         +-----+-----+
         +---- comp_preamp (2 stages, AZ) --+---- strongarm ---- level_down ---+
                                                  level_up on every control <--+
```

## Results

Every figure below was printed by `signoff run signoff/pulsebias.toml` inside `.ci/run`, run in a clean clone of
commit d38dcd4 on 2026-12-23 with an empty HOME, except the comparator rows, which `make comparator` printed on commit
0529885 (CI does not run the comparator bench, because no row judges it), and which hold for the comparator of d38dcd4.
Every bench simulates the drawn core from its extraction (capacitance only, fingers joined) and the other blocks from
their schematics with estimated wire loads. The four corners are those of the locked limits: typ (tt, 2.5 V, 27 C),
slow_cold and slow_hot (ss, 2.25 V, -40 and 125 C, passives and HBTs wcs) and fast_cold (ff, 2.75 V, -40 C, bcs).

| figure | limit | typ | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| R_in of every channel, \|Z_in\| at 100 MHz after calibration (Ohm) | 13.5 to 16.5 | 15.01 to 15.08 | 14.95 to 15.01 | 15.06 to 15.12 | 14.93 to 15.00 |
| phase of channel 0's Z_in at 100 MHz (deg) | | -0.30 | -0.48 | -0.44 | -0.20 |
| code found by the search | | 15 | 22 | 24 | 8 |
| code error against the frozen-code search of the replica (LSB) | at most 1, typ | 0 | | | |
| DONE after the end of the 10 us ramp (us) | at most 10 | 8.454 | 8.455 | 8.455 | 8.454 |
| steady power after DONE, channel lines excluded, with the sequencer's 0.021 mW estimate from the flow (mW) | at most 0.7, typ | 0.536 | 0.374 | 0.713 | 0.484 |
| R_in of the model against the transistors, worst channel (%) | at most 3 | 1.02 | 0.89 | 1.22 | 1.38 |
| code predicted by the model / found on transistors | | 15 / 15 | 22 / 22 | 24 / 24 | 8 / 8 |
| sequencer testbench mismatches / outputs unknown after reset | 0 / 0 | 0 / 0 | | | |
| sequencer flow: worst slack over slow and fast, 5 % derate (ns) / routing violations | at least 0 / 0 | 0.125 / 0 | | | |
| replica X with -20 / +20 uA test current, lowest over the search (V) | in its window | 1.473 / 1.349 | 1.639 / 1.530 | 1.253 / 1.095 | 1.622 / 1.513 |
| idle replica after DONE: X / T / VCASR (V) | | 1.372 / 0.708 / 1.364 | 1.546 / 0.784 / 1.497 | 1.137 / 0.615 / 1.175 | 1.518 / 0.763 / 1.485 |
| idle replica cascode's base-collector bias, forward positive (V) | | -0.009 | -0.049 | +0.038 | -0.033 |
| PTAT core settling after the ramp (us) | at most 5 | 0.0 | 0.0 | 0.0 | 0.0 |
| R_in change from -40 to 125 C, 27 C code frozen (%) | at most 8, typ | 2.50 | | | |
| line current change from 2.25 to 2.75 V, codes 0, 16 and 31 frozen (%) | at most 2 | 0.141 to 0.300 | 0.184 to 0.377 | 0.354 to 0.710 | 0.062 to 0.133 |
| largest line movement over the last 0.5 us of each hold at a moved supply (%) | at most 0.05 (own row) | 0.0008 | 0.0009 to 0.0010 | 0.0021 to 0.0023 | 0.0001 |
| largest V_CE of any npn13G2 over 2 us and 50 us ramps (V) | at most 1.6 (own row) | 1.254 | 1.360 | 1.170 | 1.261 |
| largest V_CB of any npn13G2 over 2 us and 50 us ramps (V) | at most 5.1 (own row) | 0.940 | 0.932 | 1.030 | 0.777 |
| smallest phase margin of every loop, on its real source and load (deg) | at least 45 | 73.0 | 73.1 | 75.5 | 62.7 |
| channel 0 against the mean of eight, sigma over 30 typical mismatch samples (%) | at most 1 | 0.172 | | | |
| codes found over the mismatch samples (30 a corner) | 1 to 30 (stretch) | 11 to 18 | 17 to 26 | 19 to 27 | 4 to 11 |
| R_in of every channel at each sample's own code (Ohm) | 13.5 to 16.5 (own row) | 14.62 to 15.49 | 14.67 to 15.46 | 14.86 to 15.46 | 14.48 to 15.56 |
| line current at each sample's exact crossing, sigma over the samples (%) | | 0.89 | 0.96 | 0.77 | 1.03 |
| comparator offset after auto-zero, three-sigma pair offsets (uV) | | 7.6 | 5.3 | 8.8 | 7.6 |
| comparator input-referred noise, estimate from .noise plus kT/C (uV rms) | below 75 | 47.2 | 39.8 | 55.5 | 41.5 |

With 1 nF on each channel input, every npn13G2 keeps at least 0.24 V below the kit's vce_max over the 2 us and
50 us supply ramps at the four corners and at the seven crossings of `make crossings` (note Crossing corners). The
fastest ramp checked at every corner and crossing is 2 us. A 1 us ramp, run once at slow_cold and at
slow process, 2.75 V and -40 C, gave 1.435 and 1.380 V. With 3.3 nF or more on a channel input, the input charges
too slowly and the channels' cascodes exceed vce_max at power-up.

The drawn core (`signoff run signoff/core.toml` in the same run) passes DRC, LVS and extraction, settles within its
start-up limit at the four corners on the extracted netlist, and LVS catches its planted fault. A PTAT core that
reaches 99 % of its current before the ramp ends prints a settling time of 0. The note Crossing corners gives every
bench with process, supply, temperature and passives pulled apart, and the note Comparator offset over mismatch
samples gives the comparator's offset over 30 samples. Every one of the 120 mismatch samples printed its figures,
every sample lies inside the 5 % stretch, and no sample ended at an end code.

The run took 21 minutes on 8 cores and 116.8 minutes of ngspice CPU, and both configurations ended SIGNOFF PASS. The
match bench took 87.2 of the minutes, the ramp bench 8.9, the cal bench 6.0, the loops bench 3.9, the model bench 3.3
(and 3.2 for its planted fault), the supply bench 2.6 and the drift bench 1.1. The datasheet (doc/datasheet.md)
gives every row with its source, and its plots come from this run.

Open parts of the model (the bias line's noise estimate, the crosstalk, the records outside CI and the other blocks'
area) stand in `signoff/pending`, which CI prints.

## Getting started

You need the tools listed below and the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`. Two commands cover daily use:

```
make typ     # the whole circuit at typical: ramps, calibrates from the 10 MHz bench clock, prints the code and R_in
make test    # the project's short tests, then the whole sign-off
```

`make cal TEMP=125 CORNER=slow` runs one calibration at a process corner (typ, slow or fast, with its supply and
passives) and any temperature. `make drift` freezes the 27 C code and sweeps -40 to 125 C. `make comparator`
prints the comparator's decisions, offset and noise estimate at every corner (no row judges them, so CI does not run
it). `make startup`,
`make supply`, `make match` and `make loops` run one bench at the corner given by `CORNER` (typ, slow_cold, slow_hot or
fast_cold). `make tables` writes the gm/ID tables of the sg13_hv devices and the current-density table of npn13G2 into
`build/tables` from the sweeps in `sizing/`. `make layout` draws the core, extracts it and joins its fingers for the
benches (see below). `make crossings` runs the cal, ramp, startup, supply, loops, match and model benches at the seven crossings that the four corners
leave out (`JOBS` sets how many at once), and `make comparator-mismatch` the
comparator over 30 mismatch samples, two records kept outside CI. `make flow` takes rtl/cal_seq.sv through the stock
OpenROAD flow on ihp-sg13g2 in build/flow and prints the worst slack over its slow and fast corners, the routing
violations and an idle power estimate. `make logic` and `make reset` run the sequencer's testbench and reset test. `make model` runs the error model's bench at
typ: it takes its block figures from block runs, predicts the code and every channel's R_in, and compares them with
the transistors. `make datasheet` draws the datasheet's plots (doc/datasheet.md) from the last sign-off run.

## Layout of the core

![core](doc/core.png)

The core (`cells/core.spice`) is drawn by `layout/core.py` on the kit's PCells and measures 454.0 x 330.1 um
(1.499e5 um2), as printed by `make layout`. It holds the PTAT pair in common-centroid (the 4 single emitters at the
centre of the 32, with dummies round the array), R_ptat as one strip, the mirror array of four tiers in which both
references, the replica output and every channel's four outputs share one centroid, and the test pair's sources and
sinks interleaved. Magic extracts capacitance only, and `layout/merge_fingers.py` joins the extracted fingers into
the schematic's devices, so every bench in `signoff/pulsebias.toml` simulates the extracted core.
`signoff/core.toml` signs the drawn core off on its own: DRC, LVS, extraction, the start-up row at the four corners
and a planted layout fault (a Metal1 strap that shorts R_ptat, which LVS must catch). Its DRC runs the kit's KLayout
deck. Its TopMetal2 rule TM2.bR (5.0 um beside a line wider than 5.0 um over a run of more than 50.0 um) reported
nothing on two separate 28 um lines 2.2 um apart, so `tests/test_core_layout.py` measures that rule on the drawn core
in `make test`.

VDDA enters the core at one place, the TopMetal2 tab labelled VDDA in the middle of its top edge, where the supply is
to be connected. A TopMetal2 tree above the channel tracks halves the current three times and drops it onto the top
row of the VDDA plane over the middle of each of the eight output columns, so every column is fed through the same
resistance. The plane is TopMetal1 columns and TopMetal2 rows joined by TopVia2 over the whole array. The references'
upper units tap it in the middle column of tiers 1 and 2 through their own via stacks. That is not a Kelvin
connection: the tap sits on the plane that carries the outputs' 20.5 mA, and the balanced feed is what keeps the
references and the outputs at one level. `make layout` solves both top metals from the tab on a 1 um grid and adds
each source's own path from the drawn cuts (TopVia1 to Via2 over its strap, then Via1, Metal1 and contacts strip by
strip). It puts every output's source 38 to 87 uV below XMR's and each line 0.065 to 0.066 % low at gm/ID = 10,
with the eight lines within 0.001 % of each other. Most of that comes from the source strips, since an output's strip carries
40 uA and a reference unit's 10 uA. XMQO's strips carry 40 uA as well, so the line-to-replica ratio moves by 0.005 %
at most. With the tab alone on the plane's top row and no tree, the lines came out 0.08 to 0.15 % low and 0.06 %
apart (note Single VDDA entry on the drawn core).

XMQO is four parts of two fingers, one in each tier: at the centre in tiers 0 and 3, and beside the references in
tiers 1 and 2. It therefore shares the channels' spread over the tiers (a second moment of 2000 um2 across the tiers,
against 400 um2 for XMR and XMQ), and a quadratic gradient across the tiers cancels in the line-to-replica ratio. A
gradient along the rows does not cancel: a channel's two columns lie 47.5 to 190 um from the centre and the
references within 10 um, so a quadratic gradient that moves a unit by 1 % at 100 um from the centre leaves 0.23 %
(channels 3 and 4) to 3.6 % (channels 0 and 7) in that ratio. `make layout` prints every device's moments.

## Ports

| port | direction | level | use |
|---|---|---|---|
| VDDA, VSS | supply | 2.5 V ±10 % | analog, sg13_hv devices and npn13G2 |
| VDDD | supply | 1.2 V ±10 % | sequencer and the low side of the level shifters. Ramp it together with VDDA, because with VDDA up while VDDD is off an npn13G2 of the CTAT reference exceeds vce_max |
| CLK | input | VDDD | 10 MHz clock |
| RST_N | input | VDDD | low holds the sequencer; release it at the end of the supply ramp |
| ZQ | analog | about 1 V | pad to the external 240 Ohm 0.1 % resistor, whose far end is held at 1 V |
| BIAS0 to BIAS7 | output | 1.1 to 1.5 V | line current into each channel's cascode collector X |
| VCAS | output | about 1.8 V_BE | base bias of every channel's cascode |
| DONE | output | VDDD | calibration finished, code held |
| ERR | output | VDDD | the search ended at code 0 or 31 (no resistor, a shorted pin, or out of range) |
| CODE4 to CODE0 | output | VDDD | the trim code, for read-back |

## Calibration sequence

| time from the start of the ramp | event |
|---|---|
| 0 to 10 us | VDDA and VDDD ramp, the PTAT core starts, and the lines come up through the 2 us gate-line filter |
| 10 us | RST_N released |
| 10 to 12.5 us | 25 cycles of wait, replica and comparator bias on |
| 12.5 to 17.5 us | five bits of 10 cycles: trial bit, 5 cycles of settling, 2 of auto-zero at -20 uA, step to +20 uA at the falling clock edge, strobe |
| 16.5 us | the filter bypass closes with the last bit's trial |
| 17.5 to 18.5 us | half-unit DAC leg on, 10 cycles for the channels to settle through the bypassed filter |
| 18.5 us | DONE, filter bypass opens, replica, comparator and test pair off, the replica's keep-alive on; the DAC keeps the code |

The bypass stays open from reset until the last bit, so that at power-up a channel's line current rises no faster
than the channel's input can charge its coupling capacitor. In reset and after DONE the replica idles on a
keep-alive of about 50 uA, which holds every node of it at a defined operating point.

## Tools

| tool | use |
|---|---|
| ngspice 45 with XSPICE d_cosim | every bench |
| KLayout with its Python module, and the kit's PCells | draws the core |
| Magic and Netgen (through `signoff`) | extraction and LVS of the core |
| GNU time (`/usr/bin/time`) | CPU time of each ngspice run in CI |
| Verilator (through `ngspice vlnggen`) | builds rtl/cal_seq.sv for d_cosim, and the sequencer's testbench |
| Icarus Verilog 13 (iverilog, vvp) | the sequencer's reset test |
| Python 3 with pytest | command benches, the error model, measurement tests, sizing tables |
| matplotlib (from PyPI, installed by `make datasheet` into build/venv) | the datasheet's plots |
| OpenROAD-flow-scripts with OpenROAD and Yosys (read_slang) | the sequencer's flow on ihp-sg13g2, `flow/run_flow.py` |
| IHP SG13G2 kit (ngspice models, sg13g2_stdcell) | devices and the logic drivers |
| `signoff` | the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the pending list |

`.ci/run` installs what CI needs (Debian's make, g++, python3-venv and time, and pytest from PyPI into `build/venv`),
checks for the tools above, and calls `make test`. It logs the CPU time of every ngspice run through `.ci/ngspice`
and prints the table at the end.

## Layout of the repository

| folder | holds |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the top level `pulsebias.spice` |
| rtl/ | the sequencer, `cal_seq.sv` |
| model/ | the error model: block equations and the prediction of the code and R_in |
| tb/ | the sequencer's self-checking Verilator testbench and its Icarus reset test |
| flow/ | the sequencer's OpenROAD flow script, its config.mk, SDC and hooks |
| benches/ | ngspice decks and command benches, named after their rows, and the measurement code they share |
| sizing/ | the device sweeps and the script that turns them into sizing tables |
| layout/ | the core's drawing script and the finger-joining step |
| records/ | configurations of the records kept outside CI (crossing corners, comparator mismatch) |
| signoff/ | the sign-off configurations of the circuit and of the drawn core, their locked limits and the pending list |
| tests/ | short tests of the measurement code and of the drawn core's TopMetal2 spacing; `tests/faults` holds the planted-fault patches |
| doc/ | the design review table and a note for each design failure met |
