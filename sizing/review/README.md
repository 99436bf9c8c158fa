# Simulations for the second review of the plan

A second reading of the plan raised four cases. For each one we simulated the smallest circuit that can show it, since the DDA and the filter are not built yet. Case 1 uses one transconductor of the first sizing on the kit's models, with a rough two-stage follower built around it. Case 2 uses the kit's rppd and cap_cmim units and the ideal ladder of Table 4 in 'Design of Analog Filter for Cellular Phone Using CMOS DDA'. Case 3 uses a DDA differentiator built around a two-pole macromodel. We could not simulate case 4 because it needs the DDA, so we give an estimate.

`run.sh [folder]` runs every deck one after another, each ngspice with one thread. It writes the logs and the corner copies of the decks to the folder it is given (default `/tmp/nave-ladder-review`), never to this one. The whole set takes about six minutes.

| File | Contents |
|---|---|
| `quads.inc` | The two transconductors: the first sizing with NMOS level shifters, and the same quad with PMOS shifters |
| `case1_transconductor.cir` | DC sweeps of T2: differential sweep, common-mode sweep, and where T2 matches T1 near ground |
| `case1_follower.cir` | Rough DDA as a follower: power-up, release from either rail, 100 mV step |
| `case2_passives.cir` | rppd and cap_cmim units at -40, 27 and 125 C (`run.sh` swaps in the typ, wcs and bcs sections) |
| `case2_ladder.cir` | Table 4 ladder with every L and C scaled by the measured RC spread |
| `case3_differentiator.cir` | Macromodel DDA differentiator: loop gain, step response, damping, and what the damping costs the ladder |

## Case 1: the follower latches at ground with NMOS level shifters

T2 uses the first sizing. The PMOS quad is sg13_hv_pmos W/L = 10.3/2, with W chosen for gm = 88 uS at tt (simulated: 88.1 uS). It runs on a 100 uA tail (sg13_hv_pmos 80/2 mirror). Devices c and d are driven through sg13_hv_nmos 100/2 followers in the substrate, and each follower is sunk by 10 uA (sg13_hv_nmos 10/4). Both drain pairs are held at 1.0 V, close to the level of the mirror diode. The output is Io = I(a+d) - I(b+c). The PMOS-shifter version keeps the same quad and tail. Its shifters are sg13_hv_pmos 100/2 followers in their own wells, fed with 10 uA from vdd. Because their shift is upward, a and b carry the large current and the output pins are swapped. We did not resize it, and it gives 100.7 uS.

T2 at tt with vnn = 1.65 V:

| vnp (V) | Io, NMOS shifters (uA) | c gate (V) | Io, PMOS shifters (uA) | c gate (V) | quad source, PMOS shifters (V) |
|---|---|---|---|---|---|
| 0 | +0.50 | 0.000 | -76.7 | 0.738 | 1.79 |
| 0.1 | -9.7 | 0.000 | -77.1 | 0.838 | 1.88 |
| 0.2 | -20.1 | 0.000 | -77.3 | 0.938 | 1.98 |
| 0.5 | -48.4 | 0.007 | -77.2 | 1.238 | 2.28 |
| 0.7 | -54.7 | 0.090 | -73.8 | 1.438 | 2.47 |
| 1.0 | -46.6 | 0.303 | -58.7 | 1.737 | 2.71 |
| 1.45 | -17.0 | 0.659 | -20.1 | 2.187 | 3.01 |
| 1.65 | 0 | 0.819 | 0 | 2.387 | 3.09 |
| 2.0 | +30.6 | 1.104 | +32.1 | 2.737 | 3.16 |
| 2.5 | +66.4 | 1.516 | +53.8 | 3.198 | 3.19 |
| 3.3 | +84.4 | 2.185 | +54.5 | 3.300 | 3.19 |

With NMOS shifters, the follower that drives c stays nearly off while vnp is below about 0.6 V, and its sink holds c's gate at ground. At vnp = 0, a and c therefore see the same gate voltage. Their currents cancel, and d, whose gate is 0.82 V below b's, leaves a small current of the wrong sign (+0.5 uA). T2 changes sign at 5 mV. It matches T1 of a follower at vpp = 1.45 V (-17.0 uA) only at vnp = 0.170 V, and T1 at vpp = 1.15 V (-38.4 uA) only at 0.382 V. At ss_cold the same points are 0.175 V and 0.423 V. The largest restoring current is 55 uA from a 100 uA tail. With PMOS shifters the curve has the right sign over the whole 0 V to 3.3 V range and never falls back toward zero.

To check whether this DC picture really latches, we built a rough DDA around two copies of the transconductor. It has a simple sg13_hv_nmos 10/2 mirror, a 10/2 NMOS second stage with a 100 uA PMOS load, ideal Rz = 2 kohm and Cc = 4 pF, and 10 pF on the output. It is stable: over the seven corners, a 100 mV step overshoots by 6% to 14% with NMOS shifters and by 8% to 20% with PMOS shifters at vcm = 1.1 V. The power-up bench ramps vdd and the bias currents from 0 V to 3.3 V in 10 us, with the inputs already present. The release benches hold the output at a rail through 10 ohm until 2 us. The tables give the output at 40 us, where "ok" means within 6 mV of vpp.

NMOS shifters, vcm = 1.65 V:

| Bench | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| Power-up, vpp 1.45 V and 1.15 V | ok | ok | ok | ok | ok | ok | ok |
| Released from ground, vpp 1.45 V | ok | ok | ok | ok | ok | ok | ok |
| Released from ground, vpp 1.35 V | 0.22 V | 0.16 V | ok | 0.16 V | ok | 0.15 V | ok |
| Released from ground, vpp 1.25 V | 0.18 V | 0.13 V | ok | 0.14 V | 0.32 V | 0.13 V | ok |
| Released from ground, vpp 1.15 V | 0.17 V | 0.13 V | 0.28 V | 0.13 V | 0.28 V | 0.12 V | 0.29 V |
| Released from vdd, vpp 1.85 V and 2.15 V | ok | ok | ok | ok | ok | ok | ok |

With PMOS shifters, all 12 benches settle at every corner. Six of them run at vcm = 1.65 V (vpp 1.45 V and 1.15 V for power-up and release from ground, 1.85 V and 2.15 V for release from vdd). The other six run at vcm = 1.1 V (vpp 0.9 V and 0.6 V, then 1.3 V and 1.6 V).

Note that PMOS shifters lift c and d's gates to vin + 0.74 V at tt (vin + 0.86 V at ss_cold). At vcm = 1.65 V they sit at 2.39 V, the quad source sits at 3.09 V, and the tail PMOS keeps only 0.21 V at tt and about 0.18 V at ss_cold. With the drains at 1.0 V, gm stays within 5% of its plateau from 0.2 V to 1.8 V at tt, and from 0.1 V to about 1.65 V at ss_cold. At vcm = 1.1 V the tail keeps 0.72 V at tt and 0.68 V at ss_cold. So PMOS shifters on a PMOS quad want vcm near 1.1 V, not 1.65 V. The lower end must be checked again once the real mirror load (cascoded or not) sets the drain voltage.

**Verdict: holds.** The mechanism is as the case describes. Once vpp is 0.5 V below vcm, a first-sizing follower released from ground latches at all seven corners. At tt and the cold corners it latches already at 0.3 V below vcm. The case's own example (vpp = 1.45 V, power-up) did not latch in our rough follower. Its second stage parks the output at 0.12 V to 0.32 V, just above the 0.17 V where T2 catches up with T1. How far the real second stage can pull the output decides that example, so only the real DDA can settle it. Benches that stay near vcm cannot see any of this. PMOS shifters cure the latch, but they cost common-mode headroom. The transient check that the case proposes is cheap. Here 22 follower benches take about 45 s per corner.

## Case 2: the untuned filter against the passive corners

In the kit, rppd moves by ±10% in sheet resistance and has a temperature coefficient of +170 ppm/K. cap_cmim moves by ±10% and barely changes with temperature. Measured on a 26 kohm rppd unit (w = 1 um, l = 100 um) and a 20 um by 20 um cap_cmim, the product moves as follows:

| Corner | Sections, temperature | R / R(tt) | C / C(tt) | RC / RC(tt) |
|---|---|---|---|---|
| tt | typ, 27 C | 1.000 | 1.000 | 1.000 |
| tt_cold | typ, -40 C | 0.991 | 1.000 | 0.990 |
| tt_hot | typ, 125 C | 1.020 | 1.000 | 1.021 |
| ss_cold | wcs, -40 C | 1.089 | 1.099 | 1.198 |
| ss_hot | wcs, 125 C | 1.122 | 1.100 | 1.234 |
| ff_cold | bcs, -40 C | 0.892 | 0.900 | 0.803 |
| ff_hot | bcs, 125 C | 0.918 | 0.901 | 0.827 |

The fastest and slowest RC differ by a factor of 1.54. That is about twice the ±10% the case assumed.

The Table 4 ladder (630 kHz, 3 kohm) loses 0.33 dB at 630 kHz and reaches its 1.0 dB edge at 654 kHz. It has 52.1 dB at 1.26 MHz and a stopband floor of 55.1 dB. Scaling every L and C by the spread gives the table below. "Loss" is measured at 630 kHz and is also the passband ripple here, and "attenuation" is the smallest loss from 1.26 MHz to 20 MHz. In the moved-up design, the nominal 1.0 dB edge is raised to 777 kHz, so that ss_hot just holds 1.0 dB at 630 kHz.

| Corner | Untuned: 1 dB edge | Loss | Attenuation | Moved up: 1 dB edge | Loss | Attenuation |
|---|---|---|---|---|---|---|
| tt | 654 kHz | 0.33 dB | 52.1 dB | 777 kHz | 0.13 dB | 33.7 dB |
| tt_cold | 660 kHz | 0.22 dB | 50.6 dB | 785 kHz | 0.14 dB | 32.9 dB |
| tt_hot | 641 kHz | 0.63 dB | 55.1 dB | 762 kHz | 0.10 dB | 35.4 dB |
| ss_cold | 546 kHz | 8.58 dB | 55.1 dB | 649 kHz | 0.41 dB | 53.3 dB |
| ss_hot | 530 kHz | 10.71 dB | 55.1 dB | 630 kHz | 1.00 dB | 55.1 dB |
| ff_cold | 814 kHz | 0.16 dB | 30.0 dB | 968 kHz | 0.13 dB | 17.2 dB |
| ff_hot | 790 kHz | 0.14 dB | 32.4 dB | 940 kHz | 0.15 dB | 19.4 dB |

The ladder keeps both rows only while its common RC scale stays between 0.973 and 1.038, that is within about ±3%. The kit spans 0.803 to 1.234. To hold 1.0 dB at 630 kHz at the slowest corner and 48 dB from 1.26 MHz at the fastest, the filter would need a normalised stopband edge of 2/1.54 = 1.30. For that edge, equation (7) of the paper gives n ≥ 6.07. An untuned filter would therefore have to be seventh order, with nothing left over for the DDAs. We did not synthesise or simulate it.

**Verdict: holds**, and by more than the case argued. Untuned, the ss corners lose 8.6 dB to 10.7 dB at 630 kHz, against the case's 4 dB to 7 dB. Moved up, the ff corners keep only 17 dB to 19 dB, against the case's 47.7 dB. Raising the nominal cutoff only moves the failure to the ff corners. The locked file marks both filter rows as stretch rows. Whether a pending stretch row blocks a release is a project rule, not something a simulation can show.

## Case 3: loop margin of a DDA differentiator

The DDA is a linear macromodel with 60 dB of gain and poles at 24.44 kHz and 28.49 MHz. As a follower this gives exactly 20 MHz and 55 degrees. The differentiator is the DDA form: the input goes to vpp, R runs from out to vnp, and C runs from vnp to ground, so out = (1 + sRC) vin. For damping, Rd is placed in series with C. The op-amp form, with the input capacitor into a summing node and R from the output, has the same feedback factor 1/(1 + sRC) and so the same loop gain. We break the loop at vnp, which is exact because the DDA input draws no current. Table 4 maps the ladder onto two differentiators: Ra6 Ca6 = 41.2 ns (unity gain at 3.86 MHz, branch C4) and Ra3 Ca3 = 6.72 ns (23.7 MHz, branch C2). The case's 2 MHz differentiator is added on 20 kohm and 3.98 pF.

A 10 mV input step (20 ns edges) is applied, and the ringing is the largest deviation from the final output in each window after the step.

| Differentiator | R | C | Rd | Loop crossing | Phase margin | Peaking over ideal | Ringing 0.3 us to 0.6 us | Ringing 1 us to 1.5 us | Ringing 3.5 us to 4 us |
|---|---|---|---|---|---|---|---|---|---|
| 2 MHz (case) | 20k | 3.98p | 0 | 6.75 MHz | 3.4° | 24.7 dB | 26 mV | 11 mV | 0.55 mV |
| 2 MHz (case) | 20k | 3.98p | 8k | 7.85 MHz | 52.6° | 2.1 dB | 0.16 mV | <1 uV | <1 uV |
| 2 MHz (case) | 20k | 3.98p | 16k | 10.4 MHz | 62.6° | 0.8 dB | 0.67 mV | <1 uV | <1 uV |
| C4 branch | 20k | 2.06p | 0 | 9.10 MHz | 5.4° | 20.8 dB | 14 mV | 2.3 mV | 4 uV |
| C4 branch | 20k | 2.06p | 8k | 9.22 MHz | 42.6° | 3.3 dB | 0.10 mV | <1 uV | <1 uV |
| C4 branch | 20k | 2.06p | 16k | 10.9 MHz | 56.4° | 1.3 dB | 7 uV | <1 uV | <1 uV |
| C2 branch | 3k | 2.24p | 0 | 17.0 MHz | 23.5° | 8.3 dB | 0.13 mV | <1 uV | <1 uV |
| C2 branch | 3k | 2.24p | 1.2k | 16.0 MHz | 32.4° | 5.1 dB | 24 uV | <1 uV | <1 uV |
| C2 branch | 3k | 2.24p | 2.4k | 15.6 MHz | 39.3° | 3.5 dB | 3 uV | <1 uV | <1 uV |
| 2 MHz, extra DDA pole at 60 MHz | 20k | 3.98p | 0 | 6.73 MHz | -2.9° | 26.2 dB | 50 mV | 122 mV | 1.53 V |
| 2 MHz, extra DDA pole at 60 MHz | 20k | 3.98p | 8k | 7.80 MHz | 45.2° | 2.8 dB | 0.11 mV | <1 uV | <1 uV |

The extra pole at 60 MHz (3 UGF) stands for the follower pole that the first review found in the DDA's loop model. With it, the undamped loop is unstable. The step response grows 30 times in 3.5 us, while AC analysis still prints a finite, smooth response with 26 dB of peaking.

Damping has a price in the filter. A damped differentiator gives s tau / (1 + s Rd Ca), which in the ladder is C2 or C4 in series with Rd Ca / C. Mapped back this way, the Table 4 ladder gives:

| Rd on Ra6 Ca6 | Rd on Ra3 Ca3 | Loss at 630 kHz | Attenuation from 1.26 MHz | Notch depth near 1.36 MHz |
|---|---|---|---|---|
| 0 | 0 | 0.33 dB | 52.1 dB | 102 dB |
| 8k | 1.2k | 0.59 dB | 49.4 dB | 56 dB |
| 16k | 2.4k | 0.83 dB | 45.7 dB | 52 dB |

**Verdict: holds.** Even with an ideal two-pole DDA that meets the locked rows, both differentiators of Table 4 are badly underdamped in their own loops (5 and 23 degrees). One more realistic pole makes the 2 MHz case oscillate, and AC analysis does not show it. Damping with Rd near 0.8 R brings the C4 branch to 56 degrees, but the C2 branch reaches only 39 degrees, because its loop crosses close to the DDA's own unity-gain frequency. The same damping takes 6.4 dB of attenuation from the ladder, so the damping has to be part of the synthesis (or the DDA has to be faster). The proposed filter transient and the margin check of each DDA in its filter connection are both justified.

## Case 4: phase margin at the opposite passive pairing

This case needs the DDA, so we give only an estimate. From wcs to bcs at 125 C, the kit's R falls by the factor 0.819 and Cc by 0.819 (case 2). Take the case's design with 58 degrees at ss_hot, 32 degrees of it lost to the non-dominant poles, and treat those poles as one equivalent pole:

| Assumption | UGF over non-dominant pole | Phase margin |
|---|---|---|
| gm follows 1/R and the non-dominant pole stays (the case's premise, with the kit's spread) | x 1.49 | 47° |
| Constant-gm bias moves every gm with 1/R, so the second-stage pole gm2 / 10 pF rises too | x 1.22 | 53° |

Both figures fall below 55 degrees. However, the locked ff_cold and ff_hot corners already pair the DDA with bcs passives, so the passive part of this shift is already covered by the locked corners once the loop bench runs on the DDA. With a constant-gm bias, the gm of every stage follows R rather than the MOS corner, to first order. The crossing therefore differs from ff_hot mainly in what constant-gm does not fix: the followers' Vb, device capacitances, and the temperature. That second-order difference is exactly what only the loop bench on the real DDA can show.

**Verdict: cannot be shown before the DDA is built.** The first-order estimate does not support a 5 degree loss beyond the locked corners, because the ff corners already carry the bcs passives. Running the loop bench in the crossings is still cheap, and it is the only way to see the MOS part.
