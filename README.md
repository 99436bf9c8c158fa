# nave-ladder

nave-ladder is a Magic Tcl library of matched layout primitives for IHP SG13G2 (namespace `matched`), and the blocks drawn from it. The first block is the 3.3 V differential difference amplifier (DDA) of 'Design of Analog Filter for Cellular Phone Using CMOS DDA', drawn as a schematic with its benches and not yet laid out, which will drive a transistor-level leapfrog realisation of that paper's fifth-order lowpass. Every layout and netlist is built from source at build time, and the kit's devices come from the kit's own Magic generators.

## Running it

On a fresh machine with the tools below:

    make         # builds every layout and netlist, then runs signoff run signoff/dda.toml
    make test    # the same, plus every test of our own

`make test` is the command that CI (`.ci/run`) calls. Layouts go to `build/gds/`, schematic netlists to `build/netlist/`, and the tools' output to `build/log/`. Nothing under `build/` is committed.

## Sign-off

The sign-off is the `signoff` command, which the project needs on the machine and never changes. `make` ends with `signoff run signoff/dda.toml`, which runs the kit's DRC, LVS with Magic and netgen, and the extraction on every listed cell, and the specification's rows over its seven corners. Only `SIGNOFF PASS` on its last line is signed off. `SIGNOFF OPEN` means that everything still failing is listed in `signoff/pending`, and `make` passes on it. `SIGNOFF FAIL` or `SIGNOFF ERROR` fails the build.

`signoff/dda.limits.toml` is an exact copy of the locked specification. `signoff/pending` holds every row, cell, check and fault that is not built or not met yet, with its reason, and CI prints it at the end of every run. `signoff/dda.toml` adds two binding rows of our own that the plan names: `startup` (the follower, with its input at vcm and at vcm +- 0.45 V, settles within 1 mV 10 us after a slow or a fast supply ramp, a late ibias and a release of its output from either rail) and `conduction` (every quad device keeps at least 10% of its balance current over +-0.2 V of differential input). The DDA has no layout yet (`layout = ""`), so signoff holds its schematic netlist to every row (the items ROW/schematic), and only the rows' extracted items stay in `signoff/pending`, except the offset sigma and the supply current over mismatch samples, which the schematic misses too. The rules that the design reviews set for parts not built yet are kept in `doc/design_review.rst` (table 'Rules'), with what covers each one today.

The seven corners are read from `signoff/dda.limits.toml` wherever a script needs them, by one reader, `check/config.py` (Python's tomllib). Shell scripts call it as `python3 check/config.py corners`, and Tcl scripts through `check/config.tcl`, which runs it. The library's cell list lives in `signoff/library.toml`, which `signoff/dda.toml` includes and the Makefile and the tests read through the same reader. Cells named `ring_*` are the guard-ring demos, and every other listed cell holds matched devices and goes through the centroid and parasitic checks.

## What is built

| Cell | Script | What it holds |
|---|---|---|
| `quad_nmos` | `layout/quad_nmos.tcl` | Common-centroid quad of sg13_hv_nmos, W = 10 um and L = 2 um a unit, rows ABCD over DCBA with end dummies, in a substrate ring |
| `quad_pmos` | `layout/quad_pmos.tcl` | The same in sg13_hv_pmos, in an n-well ring tied to the common source |
| `quad_nmos_nf2` | `layout/quad_nmos_nf2.tcl` | NMOS quad with two fingers of W = 5 um, L = 1 um a unit |
| `quad_nmos_ns2` | `layout/quad_nmos_ns2.tcl` | NMOS quad with two devices of W = 4 um, L = 6 um in series a unit (12 um in all) |
| `pair_pmos` | `layout/pair_pmos.tcl` | PMOS pair in AB over BA, W = 6 um, L = 1 um a unit |
| `mirror_nmos` | `layout/mirror_nmos.tcl` | 1:1 cascoded mirror of sg13_hv_nmos in D R O O R D, units of four fingers of W = 8.7 um, L = 3.5 um (a quarter of the DDA's load mirror), cascodes of W = 10 um, L = 1 um, in a substrate ring |
| `mirror_nmos_1to2` | `layout/mirror_nmos_1to2.tcl` | 1:2 mirror in D O R O O R O D, each unit two devices of W = 10 um, L = 5 um in series |
| `cap_array` | `layout/cap_array.tcl` | Two cap_cmim arrays of 15 um squares in one substrate ring: A and B at 1:1 in AB over BA, C and D at 1:2 in DCD over DCD, each in a ring of shorted dummies |
| `res_string` | `layout/res_string.tcl` | Four rppd units of W = 2 um, L = 10 um in series, taps t1 to t3, a dummy at both ends, in a substrate ring |
| `res_string_rz` | `layout/res_string_rz.tcl` | Two rppd units of W = 2 um, L = 18 um, the size of the DDA's nulling resistor (2/36) |
| `npn_pair` | `layout/npn_pair.tcl` | Two npn13G2 in D A B B A D with a common emitter, in a substrate ring |
| `ring_psub` | `layout/ring_psub.tcl` | Substrate ring around one sg13_hv_nmos (W = 2 um, L = 0.5 um) |
| `ring_nwell` | `layout/ring_nwell.tcl` | N-well ring around one sg13_hv_pmos (W = 2 um, L = 0.5 um) |

The cells are listed in `signoff/library.toml`, and each has its schematic in `xschem/matched/`. The three extra quads are there so that every option that the quad offers is signed off somewhere. signoff extracts every cell of MOS devices with wire resistance (`parasitics = "rc"`), and the cap_cmim, rppd and npn13G2 cells with capacitance only, because Magic's resistance extraction can fail on cells without MOS and gives npn13G2 wiring no resistance. The DDA (`dda`) and the filter (`leapfrog5`) are listed in `signoff/dda.toml` already, and their rows stay pending until they are built.

## The quad

`matched::quad` draws into the current Magic cell and returns a dict of what it placed: the bounding box, the ring, the port of every net and the channel centre of every unit. Its options are listed with their defaults at the top of `matched/quad.tcl`, and the short form is below.

| Option | Default | Meaning |
|---|---|---|
| `-kind` | `nmos` | `nmos` (sg13_hv_nmos in a substrate ring) or `pmos` (sg13_hv_pmos in an n-well ring tied to the common source) |
| `-w`, `-l` | 10, 2 | Unit size in um, multiples of 0.01 um |
| `-nf`, `-ns` | 1, 1 | Fingers a unit, or devices in series a unit (one finger each) for lengths past 10 um |
| `-pattern` | `{ABCD DCBA}` | Two rows of device letters, each device once a row, for example `{AB BA}` |
| `-dummies` | 1 | 1 for a dummy unit at both ends of each row, 0 for none |
| `-dummy_net` | the ring's net | Net of the dummies and of the shield tracks |
| `-source`, `-bulk` | `s`, `vss` | Common source, and the substrate ring's net of an NMOS quad |
| `-x`, `-y` | 0, 0 | Lower left corner of the ring |

Every option goes through `matched::options` (`matched/options.tcl`), so an unknown or misspelled key, a value that is no number, a flag other than 0 or 1 and a malformed net name are refused with a message that names the option. L runs from the kit generator's minimum (0.45 um for NMOS, 0.4 um for PMOS) to 10 um, where the models stop. W starts at the kit's minimum of 0.15 um, but our routing needs more: under 0.44 um the kit's contact metal breaks M1.d, and under 0.78 um the open inner contacts of a series unit break M2.d, so those widths are refused. The source, bulk and dummy nets must differ from every gate and drain net. The quad works out each device's centroid from the pattern before it draws, and refuses a pattern whose centroids differ, naming the two devices farthest apart and their distance: `{ABCD ABCD}` puts A and D 11.64 um apart. `{ABCD DCBA}`, `{ABDC CDBA}` and `{AB BA}` draw.

Device X has its gate on net `gX` and its drain on `dX`. The top row has its gate contacts below and its drain and source contacts above, and the bottom row is its mirror image. Every unit sits on one pitch, so the centroids can be compared exactly. Note that the kit's generator moves the channel 0.095 um away from a one-sided gate contact. Both rows move by the same amount in opposite directions, so the common centroid holds.

The routing is drawn so that every device sees the same wiring, not only the same centroid. We use these rules:

- Each terminal reaches a Metal3 track on a Metal2 stub. Gates share one track a device in the middle channel. Drains and the source have a track in each outer channel, with the drain order of the bottom channel mirrored from the top one. Each device has one unit in each row, so every device ends up with the same total stub length and the same number of crossings.
- The bottom row is wired mirrored: its drain and source contacts swap sides. Every device then has one unit of each orientation, and its drain and source centroids lie on its gate centroid. With one-sided contacts (one finger, or series units) they would otherwise sit half a unit to one side, nearer one strap than the other.
- A shield track of the dummy net lies between every two signal tracks, so a gate track couples to the shield and not to another gate.
- The bottom row's gate stubs climb to Metal4 at the foot of the middle channel, because a Metal2 stub from below would meet the one from above in the same column.
- Metal4 straps join the drain and source tracks of the two channels. They lie over the dummies or beside the array, at least 1.2 um from any matched diffusion, with shields between them. The first half of the drains is strapped on the left, the rest on the right in mirrored order, and the source on the left.
- Every drain and the source has its port on its own strap. A drain track carries one unit's current, so its drop grows linearly from the feed, and the mean drop of a device is the drop over the distance from its strap to its centroid. That distance differs only by the strap pitch between devices. A port at the far end of a track, as we had before, sends the current of the units on the strap's side back across the array (dA 451 uV against dC 368 uV in `quad_nmos`, `make check-drops` on commit 0f2c883).
- The source track of a row carries the current of every unit of that row, so its drop grows faster than linearly away from the feed and the inner devices of a row see more of it than the outer ones. The common centroid does not cancel this part. The source therefore takes two or more tracks filled into one, at least a quarter of the unit pitch wide, which holds the excess to about 1% of the mean drop. Both source tracks are fed from the left strap, and the shield tracks of the ring's net reach the ring on the left only, so a PMOS quad, whose ring is its source, is fed the same way.
- No metal above Metal1 lies over any channel.

The straps and the wide source cost area: signoff's area figure of `quad_nmos` grew from 1254 um2 before the straps to 1527 um2 with them, and to 1569.3 um2 with the wide source (the `make signoff` run on commit 6d98d50).

`matched::guard_ring psub|nwell llx lly urx ury` draws a closed ring of p+ or n+ with contacts and Metal1 all round, and returns its edges, bounding box and port. Its options are `-net` (the port label), `-space` (box to ring, 0.7 um, zero or more), `-width` (diffusion width, 0.6 um, at least 0.4 um) and `-fill` (an n-well ring fills its well across the box, the default).

## The other primitives

Every generator draws into the current cell at `-x`, `-y` (the ring's lower left corner), takes its options through `matched::options`, and returns a dict with the bounding box, the ring, the port of every net and the centre of every unit by device. `check/config.py generators` reads which generator draws each demo cell from its layout script, so the own checks know how to group its devices.

`matched::mirror` (`matched/mirror.tcl`) puts a diode-connected reference R and its outputs in one row, `D R O O R D` for 1:1 and a symmetric interleave for 1:N (`-ratio`, or an explicit `-pattern` that must read the same from both ends). The sources share net `vss` (or `vdd` for `-kind pmos`, in an n-well ring). With `-cascode 1` every unit gets a cascode above it with its gate on `vc`, the bottom gates sit on the reference cascode's drain `ref`, and the bottom drains are the inner nets `ref_inner` and `out_inner`. The tracks follow the quad's rules, with shields between signal tracks and straps over the dummies. The source tracks are fed from the ring at both ends. That drop is symmetric about the row centre, so it does not cancel between the outer R units and the inner O units, and it is not measured yet.

`matched::cap_array` (`matched/cap_array.tcl`) places cap_cmim units of the kit's generator on one pitch, the capacitors point-symmetric about the array centre (`-pattern`, rows of letters, refused otherwise), inside a full ring of dummy units whose top plate is on the bottom plate. One Metal5 plane joins the bottom plates (`-bottom`), and each top plate rises through a TopVia2 at the same place in its unit to a TopMetal2 track over its column, with shields of the bottom plate's net between the tracks, ending on TopMetal1 buses beyond both ends. TopMetal2's 2 um width and space set the smallest unit (10.3 um for two capacitors), so the demo uses 15 um squares. The buses are not yet balanced. In the flat extraction with coupling that `make build/extract/cap_array_flat.ext` writes to `build/extract/flat/cap_array.spice` (`check/extract.tcl`, run at commit 2ac141e, the same figures as the hierarchical run on the commit that added the array), the wiring of tA couples 32.9 fF to botAB against 34.9 fF for tB, and per unit tC has 10.9 fF against 12.7 fF for tD. Against units of about 349 fF that is 0.3% of the 1:1 ratio and 0.5% of the 1:2. No own check limits it yet.

`matched::resistor_string` (`matched/resistor_string.tcl`) places equal rppd units as vertical bars on a pitch of w + 1 um, joined head to head and foot to foot on Metal1, with the junctions labelled `t1` onward and the ends `a` and `b`, and a dummy with both ends on the ring at each end of the row. The kit's generator is called with `bar 0`. Magic writes rppd without EXTBlock (111/0), so `layout/extblock.py` runs after every layout and draws it where the kit's own rppd has it: over the body and its poly ends grown by 0.18 um, joined with the salicide block. Units 1 and 4 are centred with units 2 and 3, so a matched pair in a string is drawn as the outer units against the inner ones, never as odd against even.

`matched::hbt_pair` (`matched/hbt_pair.tcl`) places the kit's npn13G2 cell, read from `sg13g2_pr.gds` after `gds readonly true` at build time, in one row (`D A B B A D` by default), the units abutting on the cell's 6.70 um width. Collectors `cA`, `cB` and the common emitter `e` go up to Metal3 tracks above the row and the bases `bA`, `bB` below it, with shields of `vss` between them and stubs mirrored about the row centre. The kit's cell has one emitter of 0.07 um by 0.90 um, so a larger device is made of more units (for example `-pattern AABBAA`).

## Parasitic balance

`check/parasitics.py` reads a quad's extraction and its GDS and prints, for each device, the total capacitance of its gate and drain nets, the coupling of each of its nets to every other device's nets, and the metal area over each unit's channel, layer by layer. `check/extract.tcl` makes both inputs with Magic from a flattened copy of the cell: first a netlist with coupling (`extract do coupling`, `ext2spice cthresh 0`, Magic's other options left at their defaults) in `build/extract/flat/`, then the `.ext` for the devices with every other extraction option turned off. The order matters. Run after `extract no all`, the capacitances come out about 100 times too large, even with every option turned back on. In the order above the totals agree with signoff's own extracted netlist, which `make check-parasitics-signoff` tests on `quad_nmos` (`tests/test_parasitics_signoff.py`, within 0.01 fF for every gate and drain total and every drain to other gate coupling, with signoff's wire sub-nodes taken back to their nets).

The report fails a cell when the gate (or drain) totals of two devices differ by more than 2% of the smaller one or 0.1 fF, whichever is larger, when the gates of two devices couple more than 1 fF, when the couplings from each device's drain to every other device's gate spread by more than 0.05 fF, or when the metal over one unit's channel differs from another's by more than 0.001 um2 on any layer. In a transconductor a drain to another gate is a feedback path, and a short spur of one drain along another device's gate track can raise that coupling several times over while every total stays within its limit. Dummies are the units whose labelled terminals are all on their gate's net, and unlabelled nodes are taken as the inner nodes of series units. An input that can't be read ends the report with status 2.

`check/drops.py` measures the resistance of the shared nets. `check/extract_resistive.tcl` runs Magic's `extresist` on a flattened copy (with `extresist simplify off`, the top cell's labels as the ports) and writes `build/extract/resistive/CELL.spice`. The script keeps the resistor networks of the source and the drains, drives 100 uA into the source port shared equally by the devices and their units, takes 25 uA out of each drain port, solves it with ngspice at DC and prints each device's mean source drop and mean drain drop over its units. It fails a cell where the least and greatest mean drop of the devices differ by more than 2% of the mean. Note that `extresist` puts each device terminal at one point of its contact column, so the two rows can differ by a few hundred microvolts. Every device has one unit in each row, so that difference falls out of the comparison.

`make check-parasitics` and `make check-drops` run both on every quad. This is what they printed for `quad_nmos` at commit 6d98d50 (fF and uV):

| Device | Gate total | Drain total | Own gate to drain | Largest coupling to another gate | Drain to other gates | Source drop | Drain drop |
|---|---|---|---|---|---|---|---|
| A | 16.175 | 34.930 | 1.222 | 0.250 (gB) | 0.032 to 0.034 | 598.3 | 360.4 |
| B | 15.984 | 34.805 | 1.218 | 0.281 (gC) | 0.032 to 0.033 | 602.0 | 364.3 |
| C | 15.947 | 34.800 | 1.218 | 0.281 (gB) | 0.032 to 0.033 | 602.0 | 364.3 |
| D | 16.029 | 34.871 | 1.220 | 0.252 (gC) | 0.032 to 0.034 | 598.3 | 360.4 |

The gate totals spread by 0.23 fF (1.4%), the drain totals by 0.13 fF (0.4%) and the drain to other gate couplings by 0.002 fF, the source drops by 3.7 uV (0.62% of the mean) and the drain drops by 3.9 uV (1.07%), and no metal lies over any channel. signoff's extracted netlist of the same layout gives the same totals to 0.0001 fF. The same two scripts on the routing before it (commit 0f2c883, whose quad differs from that of 20d4cd8 only in refusing patterns) gave spreads of 10.2 uV (1.1%) for the source drops and 83 uV (20%) for the drain drops, and 3.6% and 45% in `quad_nmos_ns2`. The other demo quads at commit 6d98d50:

| Cell | Source drop spread | Drain drop spread | Drain to other gate spread |
|---|---|---|---|
| `quad_pmos` | 4.2 uV (1.14%) | 3.9 uV (1.08%) | 0.002 fF |
| `quad_nmos_nf2` | 4.1 uV (0.74%) | 3.9 uV (1.45%) | 0.002 fF |
| `quad_nmos_ns2` | 3.8 uV (0.91%) | 3.9 uV (0.91%) | 0.001 fF |
| `pair_pmos` | 0.1 uV (0.02%) | 0.0 uV (0.00%) | 0.000 fF |

Device A keeps the largest gate total because its top-row stub is the longest one on Metal2, which lies nearer the substrate than the Metal4 of its short bottom-row stub. The same report on the layouts of an earlier routing (commit 2f64934, built in a scratch copy) gave gate totals from 20.4 fF to 22.8 fF and 7.1 fF between neighbouring gates, and a Metal4 strap covered 4.2 um2 of one unit of A and of D.

## DDA sizing

The DDA is sized by `sizing/dda_sizing.tcl` from device tables of the kit, and `doc/sizing_study.md` is the study behind the choices. `make device-tables` runs the short ngspice decks in `sizing/tables/` at the seven corners and writes `sizing/device_summary.tcl`. `make sizing` then writes `sizing/dda_sizes.tcl`, which the DDA's schematic and layout will read, and `sizing/dda_figures.txt`, the figures that its small-signal model predicts at every corner. All three files are generated and committed, and `make test` checks that the two sizing files are what the script writes now.

`make check-sizing` writes the transistor netlists of those sizes (`sizing/check/netlist.tcl`, kit devices only): the DDA, and transconductor 1 with its bias and each quad drain on its own pin. It runs the benches below in `sizing/check/`, at most three ngspice at once, and writes the table `transistor.txt`.

| Bench | Corners | Figures |
|---|---|---|
| `loop.cir`, the follower broken between out and vnp by Middlebrook's double injection (`loop_gain.inc`) | all seven, and ss_cold and ff_hot at 3.0 V | DC gain at 1 kHz, UGF and phase margin at the first and the last 0 dB crossing, gain margin where the phase first reaches -180 degrees (none if it never does below 1 GHz), supply current, systematic offset, and the crossing that the series voltage injection alone reads |
| `cmrr.cir`, the follower with 1 V on both inputs of one port, fed back through the other (`cmrr_ports.inc`) | all seven | CMRR at 1 kHz, the lesser of the two ports |
| `cmrr_open.cir`, open-loop differential and common-mode gains | tt | CMRR of each port, which must agree with the follower's within 1 dB |
| `cmrr_mismatch.cir`, 40 mismatch samples | the corner of least nominal CMRR | least CMRR and the number of samples under 60 dB, reported only |
| `offset.cir`, mismatch samples | 200 at tt, 40 at the others | offset sigma and mean |
| `gm.cir`, a DC sweep of transconductor 1 with a and d held at the loop's y0, b and c at x0 | tt and ss_hot | gm |

Every Monte Carlo uses the kit's mismatch sections with the seed 20261224 and starts each sample from the loop run's operating point at its corner. The rows at 3.0 V are extra and are neither compared nor judged, since the specification runs that supply outside CI.

`sizing/check/compare.tcl` then compares the table with the model. Both tables must hold all seven corners of the specification. The UGF must agree within 20%, the phase margin within 5 degrees and the gain margin within 3 dB at every corner, gm within 15% at tt and ss_hot, the offset sigma within 20% and the offset mean within 0.5 mV of the model's systematic offset at tt. `sizing/check/margins.tcl` judges the table against the plan's margins, which `sizing/goals.tcl` holds for the sizing script as well:

| Figure | Margin | Where |
|---|---|---|
| UGF | 22 MHz or more | every corner |
| Phase margin | 58 degrees or more, at the first and the last crossing | every corner |
| DC gain | 60 dB or more | every corner |
| Supply current | 400 uA or less | every corner |
| CMRR | 60 dB or more | every corner, nominal |
| Offset sigma | 1.6 mV or less | tt and the corner of greatest sigma |
| Offset mean | 1 mV or less in magnitude | every corner |

Both print a line `FAIL <corner> <figure> ...` for each miss. `make test` runs the check as `check-sizing-listed`, which passes only when every failure is listed in `tests/misses.txt`. The file gives the reason for each.

`make check-conduction` checks that all four devices of the quad keep conducting. It writes transconductor 1 and its bias with each quad drain on its own pin (the third argument of `sizing/check/netlist.tcl`), holds drains a and d at y0 and b and c at x0, taken from the follower's operating point at the same corner, and sweeps the differential input from -0.3 V to 0.3 V in 2 mV steps at the design vcm. At every corner each device must keep at least 10% of its balance current (its current at vpp = vpn) over ±0.2 V of differential input. At ss_cold and ff_hot the common mode is also swept from 0 V to 3.3 V with ±2 mV of differential input, and gm must stay within 10% of its value at the design vcm from vcm - 0.45 V to vcm + 0.45 V. Both corners are run again at a 3.0 V supply, conduction and common-mode range alike, with x0 and y0 from the follower at 3.0 V, and appear as ss_cold_3v0 and ff_hot_3v0. `sizing/check/conduction.py` writes the table to `build/sizing/conduction/conduction.txt` with a FAIL line for each miss, and a sweep that is missing, garbled or short of ±0.2 V fails as well. The differential range over which gm stays within 10% of its balance value is printed but not judged. `make test` runs the check on the chosen sizes inside `check-sizing-listed`, so its misses are listed in `tests/misses.txt` too.

`make offset-shares` runs the offset Monte Carlo at tt with the kit's mismatch on one group of devices at a time (quads, followers a and c, their sources, the mirror with its degeneration, and the rest), using the kit's `mm_ok=0` instance switch, and prints each group's sigma beside the sigma of all at once (`sizing/check/offset_shares.sh`).

Every recorded attempt of the study is a sizes file in `sizing/attempts/`, and the plain-pair design of commit 20d4cd8 is the test case `tests/cases/sizes_20d4cd8.tcl` (`make attempt-plain_pair`). `make attempt-NAME` runs the transistor check and the conduction check on it, and `make attempts` runs them all. Neither is part of `make test`.

## The DDA

`xschem/dda/dda.sch` is the DDA of the sizing study in kit devices only (sg13_hv_nmos, sg13_hv_pmos, rppd, cap_cmim), with its symbol `dda.sym`. Its W and L are `tcleval()` attributes that `xschem/dda/sizes.tcl` answers from `sizing/dda_sizes.tcl` when xschem netlists (`make build/netlist/dda.spice`); `SIZING_SIZES=FILE` netlists another sizes file. The sheet is written by `xschem/dda/draw.tcl` from a table of devices, places and nets, wired along each stack and rail and labelled elsewhere. `doc/dda.md` explains the design, with its operating point at tt and its figures at every corner.

Its benches are xschem testbenches in `bench/`, which `make benches` netlists to `build/bench/`: `loop` (Tian probe), `cmrr`, `offset`, `slew`, `startup` and `conduction`, each listed as a `[[bench]]` in `signoff/dda.toml`. `make dda-op` prints the operating point of every device at tt (`bench/op_table.py`). The faults `halved_compensation` and `halved_input_width` patch the sizes file and the schematic, netlist them again, and must fail the rows phase_margin and offset_mean.

## Tests

`tests/test_centroids.tcl` reads the flat extraction of every cell of matched devices in `signoff/library.toml`, which `make` writes to `build/extract/` with `check/extract.tcl` once for both own checks, and prints the centroid of every device from `check/centroids.tcl`. That script groups MOS units by gate, or for a mirror by the nets of each unit (`-by terminals`, series halves joined through their inner node), cap_cmim units by top plate, rppd units by their two terminals and npn13G2 units by base. The test compares one cell of each generator with the centroids worked out from the drawing rules in the test: `quad_nmos`, `mirror_nmos`, `cap_array`, `res_string` and `npn_pair`. In every cell the devices that must match share one centroid (the gates of a quad, the units on one gate of a mirror, the top plates of each array, the bases of a pair), and the units of a string lie in one row on one pitch with the outer pair centred on the inner pair. The tolerance is 1 nm, so a swapped pair of units (1.94 um) is caught. The centroid script is also run on cases of our own in `tests/cases/`: a pair in AB over BA, the same pair swapped, one line of each other kind worked by hand, series halves against two units that share a drain, and a garbled, a short, an unknown kind, an npn13G2 without its emitter area and a missing input, which must fail.

`make check-options` runs the option tests of every generator under Magic (`tests/test_NAME_options.tcl`). `tests/test_quad_options.tcl` draws or refuses the quad and the ring at each limit of their options: L at 10 um and 10.01 um, each kind at its minimum L and 0.01 um under it, W under the kit's minimum and at and under the widths that the routing needs, L off the 10 nm grid, bad patterns, a kind named nokit, misspelled and unknown keys, a source, bulk or dummy net on a device's net, `-dummies 2`, non-numeric values, a negative ring space and a ring under 0.4 um wide. Every case that draws must also be clean in Magic's DRC, and every refused case names a fragment of the message that it expects, with the reason and the value, so a refusal for another reason fails. The tests of the mirror (55 cases), the cap_cmim array (39), the resistor string (34) and the HBT pair (26) are built the same way, with each size, ratio, pattern and net rule just past its limit and at it.

`tests/test_parasitics.py` runs the parasitic report on cases of our own: totals just inside and just past 2% and 0.1 fF, gate coupling of 0.99 fF and 1.01 fF, drain to other gate couplings spreading 0.049 fF and 0.051 fF, metal differing by 0.0009 um2 and 0.0011 um2, each with the larger value on either device, series units, and missing or garbled inputs, which must fail. It also extracts an isolated Metal3 track 30 um by 0.42 um and compares its capacitance with the 2.059 fF worked out in the test from the kit's area and fringe values, within 10%.

`tests/test_drops.py` runs the drops report on small resistor networks of our own in ext2spice's naming: source and drain spreads of 1.98% and 2.06%, the least device first and last in the netlist, series halves joined into one unit, terminals on their ports, and a bridged network whose drops the test works out from its two node equations (within 0.1%). A missing file, a garbled value, a line it cannot read, a netlist without resistors, a terminal with no path to its port, series halves on two gates, no ngspice on the path, an ngspice that prints nan and a crash must end with status 2. It also extracts one NMOS whose source and drain climb identical contact and via stacks to Metal3 tracks of 200 um and 50 um by 0.5 um, and compares the difference of the two paths with the 26.4 ohm of 300 squares at the kit's 88 mohm per square, within 10% (Magic gave 26.40 ohm). `make check-drops` accepts a quad that fails only where `signoff/pending` lists it by name (`check:parasitic_drops:CELL`), and fails a listed quad that passes.

`tests/test_dda_sizing.tcl` tests the sizing script: L of 10 um accepted and 10.005 um refused, also when the quad, the mirror, a follower or a follower's source is sized with it, missing, garbled and unparsable device tables (two of them without gds against Vds or the shift of Vt against L), the pick of the worst corner, of Rz (gain margin first, then the margin on UGF and phase margin), of the least saturation margin and of the least-conducting quad device, each with unequal values in both orders, an unknown choice, wrong topology keys (bypass and quad_cascode of the old format among them), bypass a with one shifter, garbled sizes, currents and lengths of every given size, a follower source given both as a size and as a current or as neither, followers just outside their table and swapped followers, the interpolation, the saturation voltage against hand values, the output conductance against the table's rows (at its own density, at 10 uA per square by the ratio of gm/Id, and between two lengths), the channel's capacitance shares in saturation and at Vds = 0, gmb against dVt/dVsb worked out from the table, the Vgs of a short device against the table's shift of Vt, the model's gm against its own table, and the followers' Vgs against the table row. The quad's square law is tested against hand values (delta for a tail, the least share over +-0.2 V), a corner just under 10% and one at 10%, and a real case with a tail from delta of 0.15 V, which must name ff_cold. The sizes of every quad, shifter, bypass and quad cascode choice must make a netlist with the right number of devices, bypass a must put capacitors on follower a's nodes only, and the quad cascodes' gate must be nc1 or ibias as chosen. The gate-line capacitor (`gate_bypass`) must be written as a cap_cmim from nc1 to vss, left out when its choice is empty, stamped in the model on nc1 alone with the corner's capacitance, and must raise the model's phase margin at ff_hot; a garbled, short or zero size of it is refused. A design given by explicit sizes must be written with exactly those sizes, the netlist writer must take it, and its sources must carry the current of their W/L against the 4/2 unit. With the quad cascodes on nc1, x0 must sit at that diode's Vgs plus the cascode's Vsg, lower than with them on ibias, at every corner. The loop gain by double injection is tested on a network of known answer, where the series injection alone is off. The mismatch of a 40/2.5 PMOS and of two rppd resistors is tested against hand values, and the study's check of what the netlist writer draws must pass the chosen design and name the reason for three it refuses. The Monte Carlo must respond to the followers' sources and to the weight of c and d. The first case of the sources, written for sources of 0.8/2 um, is a listed miss with the chosen 4/10 um sources (printed as `miss`, and failing only once it passes), and a second case pins the 0.8/2 um sources.

`tests/test_offset_shares.py` runs `sizing/check/offset_shares.sh` with sample counts of 0, 1, 4.5, -3 and x, a missing sizes file, sizes that the netlist writer refuses and a kit path named nokit, which must fail, and once on the chosen sizes with 40 samples a group. Every group must have a sigma, the groups' root sum of squares must lie within 30% of the sigma of all at once, the tails, cascodes, second stage and bias must give under a tenth of it, and in the quad's run only the quad's devices may keep their mismatch. `tests/test_device_summary.py` tests the table summary on the tables of a square-law model, which `tests/cases/device_tables_good/generate.py` writes (the rppd and cap_cmim tables there are typed values), with a square-law fit against points made from known K' and Vt with gds/Id against Vds from a known output slope and with the shift of Vt against L from a case drawn 50 mV lower at one length, and refuses missing, empty and garbled tables and a gds/Id that is not positive. It also checks that the committed model tables are what their generator writes now. `tests/test_sizing_check.tcl` tests the netlist writer and the comparison just inside and just past each tolerance (the offset sigma on both sides), and tables without a corner (the model's and the transistor's in turn), with a line of no corner, with a corner given twice, or without the gain margin, the offset line or its mean, which must fail. It also compares `sizing/dda_figures.txt` with a transistor table equal to it, so a committed model table that lost a corner fails. The fault `dropped_corner` (`tests/faults/dropped_corner.patch`, run by signoff) drops the ss_cold row from that file and must make `make check-sizing-tests` fail. For the netlist writer it counts the devices of each topology (one or two shifters, with and without bypass, a PMOS and an NMOS quad), checks the pins of the transconductor netlist and refuses wrong or missing topology keys. For the margins it takes a made-up table that meets them all (`tests/cases/sizing_transistor_example.txt`) and moves one figure just past each margin, the corner of greatest offset sigma in both orders, and refuses missing and garbled lines. It also tests the worst-corner pick (`sizing/check/pick.tcl`) in both orders. `tests/test_sizing_benches.tcl` runs the loop-gain measurement on two loops of known answer (a transconductance into R and C at the output and at the input, once behind two poles), where magnitude, phase, UGF, phase margin and gain margin must agree with the closed form and the series injection alone must read another crossing, the CMRR benches on an ideal DDA, and the gm bench on a PMOS and an NMOS quad, whose gm must both be positive. `tests/test_sizing_run.tcl` runs `sizing/check/run.sh` with a stand-in for ngspice (`tests/cases/sizing_stub/ngspice`) and checks the decks it prepares, its table, the corner of least CMRR in both orders, and that missing, empty and garbled logs and a failing ngspice fail the check. `tests/test_listed_misses.tcl` tests the listed misses.

`tests/test_conduction.py` runs the conduction check on synthetic sweeps that `tests/cases/conduction_cases.py` writes: a device at 9.9% and at 10.1% of its balance current with a, b, c and d each the least in turn, a dip to 9.9% inside the window and one to 1% outside it, a coarser sweep at 5 mV and 6 mV steps, a common-mode range just inside and just outside vcm ± 0.45 V at either end, gm at 89.5% and 110.5% of its value near an end, and missing, empty, garbled and short sweeps, which must fail. It also runs the check on the old design (`tests/cases/sizes_20d4cd8.tcl`), which must fail, and must fail on conduction at every corner. The second is a listed miss (an expected failure of the test): at the hot corners the old c and d sit in weak inversion and keep about 14% of their balance current, so the 10% rule passes them there. The test compares its tt sweep at 0 V and ±0.2 V with three operating points of the same bench that read each device's own drain current (`tests/cases/conduction_bench_op.cir`).

`tests/test_dda_schematic.py` checks that `xschem/dda/dda.sch` is what `draw.tcl` writes, and compares the netlist of the schematic with the netlist that `sizing/check/netlist.tcl` writes from the same sizes: the same devices, nets and sizes, names aside. A size changed, a drain moved to the other net, a device left out, the gate-line capacitor left out, a line cut short and a missing netlist must fail (`tests/cases/dda_netlist_*.spice`). `tests/test_dda_compare.py` makes each bench's figure a second way: the Tian loop gain against the double injection at ss_cold (UGF within 2%, phase margin within 1 degree), the supply current against the sum of the branch currents of the operating point, each port's CMRR against open-loop differential and common-mode gains, one mismatch sample's offset against a DC sweep that opens the loop on the same sample, the rising slew against the load current over the capacitance it charges, worked out in the test, and the conduction shares against the devices' own currents; a deck that prints nan, one that prints no UGF and a missing deck must fail. `tests/test_dda_measures.py` runs each bench's own measurement on stubs of known answer in place of the DDA (`tests/cases/dda_stub_*.cir`), with each pick of a least or greatest in both orders and each limit just inside and just past. `make check-dda-op` runs `bench/op_table.py check`, which fails a corner where a MOS carries under 1 uA or sits less than 50 mV above its saturation voltage, with its listed misses in `tests/misses_dda_op.txt`, and `tests/test_op_table.py` tests those limits.

`tests/test_config.py` runs the reader of the corners and the cell list, and its Tcl front end, on the real files and on cases of our own (arrays over several lines, inline tables, keys in any order), where both must give the same answer, and on a missing file, a corner without a temperature, a garbled value, an unclosed string, an unknown process or passive section, a corner or a key given twice, a cell listed twice or misnamed and a file without corners or cells, which must fail through both.

`make render` writes a PNG of every layout to `build/png/` with the kit's layer colours (`check/render.py`).

## Tools

| Tool | Used for |
|---|---|
| `signoff` | The sign-off (see above) |
| Magic 8.3 and the kit's magicrc | Layouts, device generation, extraction for the centroid and parasitic checks |
| xschem 3.4 | Schematic and bench netlists |
| netgen, KLayout, ngspice | Run by `signoff` |
| IHP SG13G2 under `$PDK_ROOT` (default `/opt/pdk`) | Devices, rules and models |
| tclsh, GNU make, Python 3 venv | Build and tests; `.ci/run` installs them with apt-get |
| ngspice 45 and the kit's OSDI models | Device tables and the transistor check of the sizing |
| klayout (Python module, from PyPI into the venv) | Metal over the channels in the parasitic report, and `make render` |

Every package that the project uses so far is served on this machine, so nothing stands in for one yet. The Python environment (`build/venv`, from `requirements.txt`) is made by `make` and holds the klayout module.
