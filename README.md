# nave-ladder

nave-ladder is a Magic Tcl library of matched layout primitives for IHP SG13G2 (namespace `matched`), and the blocks drawn from it. The first block will be the 3.3 V differential difference amplifier (DDA) of 'Design of Analog Filter for Cellular Phone Using CMOS DDA', driving a transistor-level leapfrog realisation of that paper's fifth-order lowpass. Every layout and netlist is built from source at build time, and the kit's devices come from the kit's own Magic generators.

## Running it

On a fresh machine with the tools below:

    make         # builds every layout and netlist, then runs signoff run signoff/dda.toml
    make test    # the same, plus every test of our own

`make test` is the command that CI (`.ci/run`) calls. Layouts go to `build/gds/`, schematic netlists to `build/netlist/`, and the tools' output to `build/log/`. Nothing under `build/` is committed.

## Sign-off

The sign-off is the `signoff` command, which the project needs on the machine and never changes. `make` ends with `signoff run signoff/dda.toml`, which runs the kit's DRC, LVS with Magic and netgen, and the extraction on every listed cell, and the specification's rows over its seven corners. Only `SIGNOFF PASS` on its last line is signed off. `SIGNOFF OPEN` means that everything still failing is listed in `signoff/pending`, and `make` passes on it. `SIGNOFF FAIL` or `SIGNOFF ERROR` fails the build.

`signoff/dda.limits.toml` is an exact copy of the locked specification. `signoff/pending` holds every row, cell, check and fault that is not built or not met yet, with its reason, and CI prints it at the end of every run.

## What is built

| Cell | Script | What it holds |
|---|---|---|
| `quad_nmos` | `layout/quad_nmos.tcl` | Common-centroid quad of sg13_hv_nmos, W = 10 um and L = 2 um a unit, rows ABCD over DCBA with end dummies, in a substrate ring |
| `quad_pmos` | `layout/quad_pmos.tcl` | The same in sg13_hv_pmos, in an n-well ring tied to the common source |
| `ring_psub` | `layout/ring_psub.tcl` | Substrate ring around one sg13_hv_nmos (W = 2 um, L = 0.5 um) |
| `ring_nwell` | `layout/ring_nwell.tcl` | N-well ring around one sg13_hv_pmos (W = 2 um, L = 0.5 um) |

Each cell has its schematic in `xschem/matched/`. The DDA (`dda`) and the filter (`leapfrog5`) are listed in `signoff/dda.toml` already, and their rows stay pending until they are built.

## The quad

`matched::quad` draws into the current Magic cell and returns a dict of what it placed: the bounding box, the ring, the port of every net and the gate centre of every unit.

| Option | Default | Meaning |
|---|---|---|
| `-kind` | `nmos` | `nmos` (sg13_hv_nmos in a substrate ring) or `pmos` (sg13_hv_pmos in an n-well ring tied to the common source) |
| `-w`, `-l` | 10, 2 | Width and length of a unit in um, multiples of 0.01 um, L from the kit's minimum to 10 um |
| `-nf` | 1 | Fingers a unit |
| `-ns` | 1 | Devices in series a unit, for lengths past the models' 10 um (one finger each) |
| `-pattern` | `{ABCD DCBA}` | Two rows of device letters, for example `{AB BA}` for a pair |
| `-dummies` | 1 | One dummy unit at both ends of each row |
| `-dummy_net` | the ring's net | Gate, drain and source of the dummies |
| `-source`, `-bulk` | `s`, `vss` | Common source, and the substrate ring's net of an NMOS quad |
| `-x`, `-y` | 0, 0 | Lower left corner of the ring |

Device X has its gate on net `gX` and its drain on `dX`. The top row has its gate contacts below and its drain and source contacts above, and the bottom row is its mirror image. Each terminal reaches a Metal3 track in the channel beside its row on a Metal2 stub, and Metal4 straps join the tracks of one net. Every unit sits on one pitch, so the centroids can be compared exactly. Note that the kit's generator moves the channel 0.095 um away from a one-sided gate contact. Both rows move by the same amount in opposite directions, so the common centroid holds.

`matched::guard_ring psub|nwell llx lly urx ury` draws a closed ring of p+ or n+ with contacts and Metal1 all round, and returns its edges, bounding box and port. Its options are `-net` (the port label), `-space` (box to ring, 0.7 um), `-width` (diffusion width, 0.6 um, at least 0.4 um) and `-fill` (an n-well ring fills its well across the box, the default).

## Tests

`tests/test_centroids.tcl` extracts both demo quads flat with Magic (`check/extract.tcl`), prints the centroid of every device from `check/centroids.tcl`, and compares `quad_nmos` with the centroid worked out from the drawing rules in the test. The tolerance is 1 nm, so a swapped pair of units (1.94 um) is caught. The centroid script is also run on cases of our own in `tests/cases/`: a pair in AB over BA, the same pair swapped, and a garbled, a short and a missing input, which must fail.

`tests/test_quad_options.tcl` runs under Magic and draws or refuses the quad at each limit of its options (L at 10 um and 10.01 um, each kind at its minimum L and 0.01 um under it, L off the 10 nm grid, bad patterns, a kind named nokit, a ring under 0.4 um wide).

## Tools

| Tool | Used for |
|---|---|
| `signoff` | The sign-off (see above) |
| Magic 8.3 and the kit's magicrc | Layouts, device generation, extraction for the centroid test |
| xschem | Schematic netlists |
| netgen, KLayout, ngspice | Run by `signoff` |
| IHP SG13G2 under `$PDK_ROOT` (default `/opt/pdk`) | Devices, rules and models |
| tclsh, GNU make, Python 3 venv | Build and tests; `.ci/run` installs them with apt-get |

Every package that the project uses so far is served on this machine, so nothing stands in for one yet. The Python environment (`build/venv`, from `requirements.txt`) is made by `make` and holds nothing yet.
