# DDA sizing study

The DDA keeps the transconductor of 'Design of Analog Filter for Cellular Phone Using CMOS DDA' (Section III): two cross-coupled pairs of source-coupled pairs, T1 on (vpp, vpn) and T2 on (vnp, vnn), summed with opposite sense at x0 and y0. Each is a quad of four matched devices a, b, c and d on one source node, and every one of them now keeps conducting: at least 10% of its balance current over +-0.2 V of differential input at every corner. The floating voltage Vb comes from two PMOS level shifters an input, of the quad's own polarity. The chosen design draws 396 uA. In the transistor-level check of its unlaid netlist (`make check-sizing` at 91a4aa1), with the loop measured by double injection, it has a UGF of at least 22.32 MHz (ss_hot), a phase margin of at least 59.3 degrees (ff_hot), at least 84.4 dB of DC gain and at least 100.4 dB of CMRR, and its least-driven quad device keeps at least 13.47% of its balance current (`make check-conduction` at 91a4aa1). Its offset sigma is 2.351 mV at tt and 2.503 mV at ss_hot, which misses the plan's 1.6 mV and the specification's 2 mV. Nothing here is signed off. The layout is not drawn yet, so signoff holds the schematic netlist to every row, and each row's extracted item stays in `signoff/pending`.

Every figure below names the command and the commit that made it. `make check-sizing` runs the check of `sizing/check/run.sh`, `make check-conduction` the conduction and range check, `make offset-shares` the offset a device group, and `make attempt-NAME` both checks on `sizing/attempts/NAME.tcl`.

## The transconductor with four conducting devices

Under the square law with beta = K'W/L, let delta be the overdrive of c and d at balance. Then a and b carry beta/2 (delta + Vb)^2 each, c and d beta/2 delta^2 each, and the tail beta [delta^2 + (delta + Vb)^2]. As long as all four conduct, the output current (Ia + Id) - (Ib + Ic) is exactly beta Vb times the input, so gm = beta Vb. An input v moves a and c by +v/2 and b and d by -v/2, and the least-driven device keeps ((delta + s - v/2)/delta)^2 of its balance current, where the common source moves by s, the root of s^2 + (2 delta + Vb) s + v^2/4 = 0. With Vb = 0.3 V, 10% at v = 0.2 V needs delta of about 0.17 V.

The price is current and offset. The tail costs [delta^2 + (delta + Vb)^2]/Vb for each siemens of gm, and every Vt error at a's gate reaches the input multiplied by gm_a/gm, at c's gate by gm_c/gm, where gm = gm_a - gm_c. In the chosen design c and d carry 6.2 uA against 43.3 uA in a and b at tt (`make check-conduction`, 91a4aa1). c sits in moderate inversion with a high gm/Id, so gm_c is a large part of gm_a. The quads give 1.369 mV of offset sigma (both transconductors, `make offset-shares` below), 0.968 mV each, which is 2.6 times the 0.375 mV Vt sigma of one 48/3 device (the kit's 4.5 mV um), against about 1.4 times for a plain pair.

With Vb a whole follower Vgs (one shifter an input), Vb follows the follower's threshold and moves from 0.51 V (ff_hot) to 0.81 V (ss_cold) over the corners for a follower at 0.1 uA per square (the follower table of `sizing/device_summary.tcl`, `make device-tables`). The tail that keeps c and d on at the cold corners then leaves too little gm at the hot ones (attempt `one_shifter` below). Made as the difference of two followers' Vgs, Vb = Vsg_c - Vsg_a, the thresholds cancel. Follower a (large W/L, 40 nA per square) runs in weak inversion near Vt, and follower c (small W/L, 1.2 uA per square) in strong inversion, so Vb grows with temperature (0.25 V cold to 0.38 V hot in the script's table, below) while K' falls, and gm falls only from 145 uS at ff_cold to 105 uS at ss_hot.

Both followers sit in the signal path. Follower a carries a's larger share of the signal, so a cap_cmim of 1.31 pF from each input to follower a's output makes that node follow the input at high frequency through the divider with the quad's gate. Follower c is left without a capacitor. Above its own pole c's node no longer follows, c's subtracting share of the signal falls away, and gm rises toward gm_a, which makes up for the divider on a. Bypassing both followers costs the UGF (14.03 MHz at ss_hot, `make attempt-two_shifters_both_bypassed` at b416079), and so does bypassing none (17.73 MHz in the model, Choices tried below).

## The chosen design

| Block | Choice | Size (W/L in um) |
|---|---|---|
| Quads | sg13_hv_pmos, n-well on the common source, inputs at vcm = 0.9 V | 48/3 a device |
| Tails | sg13_hv_pmos, 100 uA each | 40/2 |
| Followers a | sg13_hv_pmos in their own wells, 2 uA each | 200/4, source 4/10 |
| Followers c | sg13_hv_pmos in their own wells, 2 uA each | 17/10, source 4/10 |
| Bypass capacitors | cap_cmim from each input to its follower a | 29.5 x 29.5 um (1.31 pF) |
| Quad cascodes | sg13_hv_pmos in their own wells, gates on nc1, the lower diode of the cascode bias line | 40/0.5 |
| Gate-line capacitor (`gate_bypass`) | cap_cmim from nc1 to vss | 18 x 18 um (0.49 pF) |
| Load | sg13_hv_nmos mirror degenerated by rppd, NMOS cascode on vbnc | 139.2/3.5, rppd 4/30.5, cascode 40/1 |
| Second stage | sg13_hv_nmos common source, 150 uA PMOS load | 10/0.5, load 60/2 |
| Compensation | Indirect, Cc from out through Rz into the source of the output-side mirror cascode | cap_cmim 22.5 x 22.5 um, rppd 2/36 |
| Bias | Every current mirrored from ibias (10 uA) | 10/4 NMOS diodes, 4/2 PMOS unit, cascode diodes 10/1 and 20/1 |

The follower sources are 10 um long so that their current errors, which reach the quad gates through each follower's 1/gm, stay small. A 10 um PMOS has a threshold 15 mV above that of the 2 um unit it copies (the device tables), so these sources carry a little less than the 2 uA that the script assumes.

## Transistor figures

`make check-sizing` at 91a4aa1, loop gain by double injection into 10 pF, offset over the kit's mismatch sections with seed 20261224 (200 samples at tt, 40 at the other corners, the same draws at every corner):

| Corner | DC gain (dB) | UGF (MHz) | Phase margin (deg) | Gain margin (dB) | Supply (uA) | CMRR (dB) | Offset sigma (mV) | Offset mean (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 88.1 | 29.90 | 72.3 | 10.7 | 392.9 | 108.7 | 2.351 | 0.127 |
| tt_cold | 89.2 | 36.20 | 72.1 | 9.7 | 391.4 | 110.6 | 2.241 | 0.646 |
| tt_hot | 85.3 | 23.65 | 68.7 | 13.1 | 394.7 | 101.8 | 2.467 | 0.679 |
| ss_cold | 88.2 | 35.33 | 79.0 | 8.2 | 389.9 | 105.0 | 2.255 | 0.652 |
| ss_hot | 85.2 | 22.32 | 76.4 | 11.2 | 393.8 | 100.4 | 2.503 | 0.695 |
| ff_cold | 90.1 | 37.01 | 63.7 | 11.3 | 392.5 | 112.6 | 2.231 | 0.640 |
| ff_hot | 84.4 | 24.97 | 59.3 | 15.4 | 395.5 | 102.0 | 2.435 | 0.662 |
| ss_cold at 3.0 V | 88.1 | 24.13 | 67.4 | 31.6 | 346.8 | | | |
| ff_hot at 3.0 V | 84.6 | 24.76 | 59.2 | 15.7 | 393.2 | | | |

The series voltage injection alone, printed beside it, reads the UGF 0.5 MHz to 2.0 MHz lower and the phase margin 0.6 to 1.7 degrees higher. Over 40 mismatch samples at ss_hot, the corner of least nominal CMRR, the least CMRR is 81.15 dB. The open-loop CMRR at tt agrees with the follower's to 0.01 dB on both ports. The systematic offset stays between -0.056 mV and -0.026 mV.

`make check-conduction` at 91a4aa1 holds the quad drains at the follower's x0 and y0 and sweeps transconductor 1:

| Run | a, b at balance (uA) | c, d at balance (uA) | Least share over +-0.2 V | gm (uS) | gm within 10% over |
|---|---|---|---|---|---|
| tt | 43.27 | 6.199 | 21.85% | 126.16 | +-0.258 V |
| tt_cold | 42.83 | 6.406 | 14.29% | 141.28 | +-0.234 V |
| tt_hot | 43.79 | 5.949 | 32.07% | 108.11 | beyond +-0.298 V |
| ss_cold | 42.56 | 6.357 | 15.16% | 137.29 | +-0.240 V |
| ss_hot | 43.63 | 5.950 | 33.03% | 105.11 | beyond +-0.298 V |
| ff_cold | 43.00 | 6.426 | 13.47% | 144.99 | +-0.228 V |
| ff_hot | 43.94 | 5.945 | 31.14% | 111.01 | +-0.290 V |
| ss_cold at 3.0 V | 34.52 | 3.835 | 10.72% | 135.18 | +-0.214 V |
| ff_hot at 3.0 V | 43.61 | 5.865 | 30.97% | 110.81 | +-0.290 V |

The input common-mode range (gm within 10% of its value at vcm) must cover 0.45 V to 1.35 V:

| Run | Range (V) | Covered |
|---|---|---|
| ss_cold | 0.105 to 1.395 | yes |
| ff_hot | 0.235 to 1.850 | yes |
| ss_cold at 3.0 V | 0.065 to 1.105 | no |
| ff_hot at 3.0 V | 0.235 to 1.550 | yes |

The bottom of the range is where device a leaves saturation, once its gate, one follower Vsg above the input, falls more than a threshold below the quad drains. The quad cascodes hold the drains at nc1 plus their own Vsg, 1.58 V at tt and 1.32 V at ff_hot (x0 of the loop run, `make check-sizing` at 91a4aa1), so at ff_hot the range reaches down to 0.235 V. The gates sit on nc1 because on the ibias diode they held the drains 0.16 V to 0.22 V higher (1.76 V at tt, `make attempt-cascode_gates_on_ibias` at ca53a4c), and a follower with its input at vcm - 0.45 V and its output starting near ground then latched with a2 in triode. nc1 carries its own capacitor because the cascodes' gates couple the signal of x0 and y0 into nc1 and on into vbnc, which without it costs the phase margin (56.5 degrees at ff_hot, `make attempt-cascode_gates_on_nc1` at ca53a4c). The top of the range is the stack of the input, follower a's Vsg, the quad's Vsg and the tail's saturation voltage under the supply, so at 3.0 V and ss_cold it ends at 1.105 V. A lower vcm would lose the bottom at ff_hot, so the 3.0 V range is out of reach with this transconductor, and it is a listed miss.

## Offset

`make offset-shares` at 12d91f7 runs the offset at tt with the kit's mismatch on one group of devices at a time (80 samples a group):

| Group | Offset sigma (mV) |
|---|---|
| Quads | 1.369 |
| Followers a | 0.458 |
| Follower a sources | 0.369 |
| Followers c | 0.335 |
| Follower c sources | 0.376 |
| Mirror, with its degeneration | 1.260 |
| Tails, cascodes, second stage and bias | 0.009 |
| All at once | 2.489 |

The groups add up to 2.02 mV as a root sum of squares, within the spread of 80 samples of the 2.49 mV drawn all at once. The quads and the mirror dominate. The quad's share comes from the weight of 2.6 above. The mirror carries a whole tail current (100 uA) while the loop sees the gm of one transconductor, and its 0.2 V of degeneration (rppd 4/30.5) only partly lowers its weight. More quad area or more degeneration buys offset at the cost of the UGF and the phase margin (the quad of 300 um2 and the degeneration of 0.3 V in Choices tried below).

The recorded attempts show the trade (`make attempt-NAME` at b416079). `offset_first` (quad 56/3.5, follower c 10/8, so a larger Vb and a smaller weight) reaches 1.933 mV at tt, but c keeps only 8.66% at ff_cold, its phase margin is 43.0 degrees at ff_hot, and its common-mode range misses at ss_cold. `large_followers` keeps every device conducting and reaches 2.223 mV with a UGF of only 17.29 MHz. `first_choice` gives 2.548 mV at 18.57 MHz. No recorded design with all four devices conducting meets the specification's 2 mV together with the other rows. The row stays in `signoff/pending`, and the best figure reached with every other row met is that of the chosen design, 2.351 mV at tt.

## Recorded attempts

Each attempt is a sizes file in `sizing/attempts/`, except the plain pair, which is the test case `tests/cases/sizes_20d4cd8.tcl`. Each runs with `make attempt-NAME` (both checks, outside the tests). The figures are the least or greatest over the seven corners at 3.3 V, with the offset sigma at tt (200 samples). The chosen design's are from `make check-sizing` and `make check-conduction` at 91a4aa1, the two cascode-gate attempts' from `make attempt-NAME` at ca53a4c, and the others' from `make attempt-NAME` at b416079.

| Attempt | UGF (MHz) | Phase margin (deg) | Supply (uA) | Least conduction | Offset sigma (mV) | Range covered | What it shows |
|---|---|---|---|---|---|---|---|
| Chosen (`sizing/dda_sizes.tcl`) | 22.32 | 59.3 | 395.5 | 13.47% | 2.351 | both | |
| `cascode_gates_on_ibias` | 22.08 | 59.2 | 395.5 | 13.49% | 2.353 | both | The former chosen design, gates on ibias and Rz 2/33: the quad drains sit high and the follower latches at vcm - 0.45 V |
| `cascode_gates_on_nc1` | 22.34 | 56.5 | 395.5 | 13.47% | 2.351 | both | Gates on nc1 without its capacitor, Rz 2/33: the lower quad drains cost phase margin |
| `first_choice` | 18.57 | 58.5 | 375.5 | 12.51% | 2.548 | both | Quad 40/2.5 with Cc 24 x 24 um misses the UGF at the hot corners |
| `second_stage_150` | 19.71 | 56.4 | 395.5 | 12.51% | 2.548 | both | A smaller Cc and more second-stage current trade phase margin for UGF |
| `large_followers` | 17.29 | 56.8 | 375.5 | 13.47% | 2.223 | both | Larger followers and quad buy offset and lose UGF |
| `offset_first` | 19.68 | 43.0 | 375.5 | 8.66% | 1.933 | ff_hot only | A larger Vb lowers the offset and starves c at the cold corners |
| `two_shifters_both_bypassed` | 14.03 | 60.9 | 377.9 | 11.80% | 3.702 | ss_cold only | Both followers bypassed: gm falls to the capacitive divider |
| `one_shifter` | 7.83 | 78.0 | 348.5 | 4.52% | 3.083 | neither | Vb a whole Vsg: c off when cold, gm lost when hot |
| `nmos_quad` | 17.84 | 41.4 | 380.4 | 12.60% | 5.240 | neither | NMOS quad at vcm 2.4 V, NMOS followers in the substrate, PMOS mirror |
| `plain_pair` (20d4cd8) | 22.80 | 53.3 | 309.5 | 2.41% | 1.406 | neither | The first study's design, kept only for comparison |

The plain-pair design of commit 20d4cd8 is the first study's chosen design with its keys renamed to the present format. Its c and d carry 0.85 nA at tt, so its transconductor is a plain differential pair, and by double injection its phase margin at ss_cold is 53.3 degrees, where the series injection printed beside it reads 62.8 (`make attempt-plain_pair` at b416079). It is never a candidate.

## How the script works

`make device-tables` runs short ngspice decks (`sizing/tables/`) at the seven corners and writes `sizing/device_summary.tcl`: K', Vt against Vsb, the shift of Vt against L, gm/Id and overdrive against current per square, gds/Id against L and against Vds, the capacitances per um2 and per um, the followers' Vgs and gain, the kit's mismatch coefficients, and rppd and cap_cmim values. `sizing/dda_sizing.tcl` reads only that summary. The chosen design was settled in transistor runs, so its sizes are the script's defaults, and the script evaluates them. Any size left empty is derived instead. It takes these steps:

1. The quad is given as W/L, or sized from gm = beta Vb at the corner with the least K' Vb for 22 MHz on Cc. The tail is given as a current, or it gives the quad beta [delta^2 + (delta + Vb)^2] at every corner. The mirror, the degeneration resistor and Rz are given as sizes, or derived from the mirror's area and overdrive, the degeneration voltage and a sweep of Rz.
2. Every current source copies the 4/2 PMOS unit at 10 uA by its W/L. The shift of Vt with L is left out of that copy.
3. At each corner the script solves the quad's operating point from the tables, then the node voltages, and evaluates every device at its own Vds.
4. A nodal model of the whole follower (every device with gm, gmb, gds and its capacitances, the bias lines with the capacitor on nc1, and every follower node with its follower, its source, the quad gate and its bypass capacitor) gives the loop gain by double injection between out and vnp, as the bench takes it. From it come the DC gain, the UGF and phase margin at the first crossing and the gain margin, and the same network gives the CMRR of both ports.
5. A 2000-sample Monte Carlo (seed 11) draws Vt and current factor of the four quad devices, both followers and their sources, the two mirror devices and the two degeneration resistors. Each quad device weighs by its own gm, and each follower's source reaches its quad gate through the follower's 1/gm. The offset is sigma = sqrt(2 sigma_T^2 + sigma_load^2).

The script writes `sizing/dda_sizes.tcl` and `sizing/dda_figures.txt`, and prints the quad at every corner (`make sizing` at 91a4aa1):

| Corner | Vb (V) | delta (V) | Tail (uA) | c and d share of the tail | Least share, square law | Least share, tables | beta Vb (uS) |
|---|---|---|---|---|---|---|---|
| tt | 0.302 | 0.170 | 100 | 0.115 | 0.102 | 0.250 | 119.7 |
| tt_cold | 0.257 | 0.146 | 100 | 0.116 | 0.034 | 0.161 | 140.1 |
| tt_hot | 0.375 | 0.220 | 100 | 0.121 | 0.240 | 0.354 | 93.0 |
| ss_cold | 0.262 | 0.151 | 100 | 0.118 | 0.046 | 0.173 | 135.6 |
| ss_hot | 0.382 | 0.229 | 100 | 0.123 | 0.260 | 0.364 | 89.9 |
| ff_cold | 0.252 | 0.141 | 100 | 0.114 | 0.024 | 0.150 | 144.3 |
| ff_hot | 0.368 | 0.213 | 100 | 0.119 | 0.222 | 0.344 | 96.0 |

By the square law c falls under 10% at the three cold corners, and the script names them. The quad's devices are in moderate inversion, where the current falls far more slowly than the square law says, and the share from the device tables (15% to 17% at the cold corners, `make sizing` at 91a4aa1) is close to what the transistor run gives (13.47% to 15.16%, `make check-conduction` at 91a4aa1). The transistor check is the judge.

The device model follows the run in three places. gds is read from the table at the device's Vds, scaled by its gm/Id against the table's, which matters for the mirror near its knee at the hot corners. The intrinsic capacitances follow the long-channel charge-sheet model, scaled for weak inversion in follower a, with Cgd growing near the knee. The loop gain is taken by double injection, since the series injection alone flattens near -31 dB above 300 MHz and hides the gain margin.

## Model against the transistor run

Model from `make sizing`, run from `make check-sizing`, both at 91a4aa1:

| Corner | UGF model / run (MHz) | Phase margin model / run (deg) | Gain margin model / run (dB) | DC gain model / run (dB) |
|---|---|---|---|---|
| tt | 30.91 / 29.90 | 71.5 / 72.3 | 11.2 / 10.7 | 88.5 / 88.1 |
| tt_cold | 38.41 / 36.20 | 70.4 / 72.1 | 10.2 / 9.7 | 89.6 / 89.2 |
| tt_hot | 23.62 / 23.65 | 66.5 / 68.7 | 14.8 / 13.1 | 84.0 / 85.3 |
| ss_cold | 37.77 / 35.33 | 76.4 / 79.0 | 9.0 / 8.2 | 88.6 / 88.2 |
| ss_hot | 22.40 / 22.32 | 74.6 / 76.4 | 12.5 / 11.2 | 84.7 / 85.2 |
| ff_cold | 38.70 / 37.01 | 62.8 / 63.7 | 12.0 / 11.3 | 90.6 / 90.1 |
| ff_hot | 24.78 / 24.97 | 57.2 / 59.3 | 18.0 / 15.4 | 82.9 / 84.4 |

gm agrees within 5.8% at tt and 5.2% at ss_hot, the UGF within 6.5%, the phase margin within 2.6 degrees and the gain margin within 2.6 dB, against 3 dB allowed. The gain margin is the closest of these to its tolerance: near the -180 degree crossing the loop gain falls steeply, so a few degrees of phase move the gain margin by several dB. The model's offset sigma is 2.15 mV against 2.351 mV in the run at tt.

## Choices tried

Each row changes the chosen design and keeps the rest (`tclsh sizing/dda_sizing.tcl -study` at 91a4aa1, model figures, the worst value over the seven corners). A row that `sizing/check/netlist.tcl` cannot draw is a model figure only.

| Choice | UGF (MHz) | Phase margin (deg) | Gain margin (dB) | Supply (uA) | Offset sigma (mV) |
|---|---|---|---|---|---|
| Chosen design | 22.40 | 57.2 | 9.0 | 396 | 2.15 |
| No bypass capacitors | 17.73 | 60.4 | 12.9 | 396 | 2.15 |
| Both followers bypassed (30 x 30 um) | 18.31 | 62.4 | 39.8 | 396 | 2.15 |
| Gates on ibias, no gate-line capacitor, Rz 2/33 (the former design) | 22.31 | 58.2 | 11.9 | 396 | 2.15 |
| No gate-line capacitor | 23.80 | 54.1 | 8.4 | 396 | 2.15 |
| No gate-line capacitor, Rz 2/33 | 22.53 | 54.0 | 10.3 | 396 | 2.15 |
| Gate-line capacitor 12 x 12 um | 22.99 | 55.6 | 9.6 | 396 | 2.15 |
| Gate-line capacitor 25 x 25 um | 21.97 | 59.1 | 8.1 | 396 | 2.15 |
| Rz 2/33 | 21.49 | 56.6 | 10.7 | 396 | 2.15 |
| Tail 90 uA | 21.45 | 59.3 | 9.2 | 376 | 2.04 |
| Tail 110 uA | 22.96 | 52.8 | 8.9 | 416 | 2.26 |
| Mirror 600 um2 | 21.73 | 58.4 | 10.0 | 396 | 2.15 |
| Degeneration 0.3 V | 18.01 | 53.2 | 11.9 | 396 | 2.00 |
| Cc 22 x 22 um | 23.14 | 54.4 | 9.1 | 396 | 2.15 |
| Cc 26 x 26 um | 17.81 | 73.9 | 8.4 | 396 | 2.15 |
| Second stage at 140 uA | 22.50 | 56.1 | 9.0 | 386 | 2.15 |
| Quad from the gm goal, L 5 um (300 um2) | 20.25 | 42.4 | 3.0 | 396 | 1.62 |
| NMOS quad, PMOS mirror, vcm 2.3 V | 23.15 | 26.4 | 7.8 | 396 | 3.17 |

The full table, with every row of the study, is what `-study` prints. The offset column changes only where the devices that it draws change.
