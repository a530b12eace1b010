# gadsize

gadsize is a Tcl sizing tool for Gm-C transconductors and high-Q bandpass
biquads, run from xschem or from the command line. It builds gm/ID tables from
ngspice sweeps of each kit's core devices (nfet_01v8 and pfet_01v8 on SKY130,
sg13_lv_nmos and sg13_lv_pmos on SG13G2), sizes fully differential degenerated
pairs with common-mode feedback from the biquad equations, and writes the
xschem parameters and a CACE datasheet. Its proving block is the 10 MHz IF
channel filter of a wake-up receiver, drawn once and sized for both kits.

The first cell is `gm_cell`, the transconductor every filter stage is built
from: an NMOS pair with a degeneration resistor between the sources and a tail
under each, whose drain current reaches the outputs through cascodes into
cascoded PMOS loads. `gadsize size` sizes it for Gm = 126 uS from the gm/ID
tables that `gadsize lut` builds, and writes `params/KIT/gm_cell.tcl`, which
the schematic and the Magic layout generator both read. SKY130 gets the
cascoded cell; SG13G2 at 1.08 V gets the folded variant of the same
schematic at a reduced swing (`doc/gm_cell.rst` says why). The biquad step of
the tool, the CACE datasheet and the filter follow.

## Getting started

Two commands do all the set-up on a fresh machine:

    make          # gm/ID tables and sizing of gm_cell on SKY130, its views and figures
    make test     # the tcltest suites; the last line reads "N passed, N failed"

`make` builds the SKY130 tables in `build/lut/sky130/`, sizes gm_cell into
`build/params/sky130/` and prints the sizing report (every predicted figure
beside its target), then netlists the cell with xschem, lays it out with
Magic (`build/layout/sky130/gm_cell.gds`) and prints the cell bench's figures
in ngspice. `make KIT=sg13g2` does the same on SG13G2. `make views` copies
the built parameter files and netlists over the committed ones, which
sign-off holds equal to a fresh build. `make signoff` runs sign-off on one
kit. `make test` builds the tables of both kits first.

## Tools

The project needs these tools on PATH, with the process kits in `$PDK_ROOT`
(sky130A and ihp-sg13g2):

| tool | used for |
| --- | --- |
| tclsh 8.6 with tcllib and tcltest | gadsize and its tests |
| xschem | schematics and netlists |
| ngspice | benches and gm/ID tables |
| Magic | layout generation and extraction |
| netgen, KLayout | LVS and DRC, called by sign-off |
| signoff | the project's sign-off |

`signoff` is the sign-off command of this machine. CI runs
`signoff run signoff/if_biquad_sky130.toml` and
`signoff run signoff/if_biquad_sg13g2.toml` whole on what it has just built.
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed in `signoff/pending`, which CI prints,
and no release is cut while that list holds a row.

## Repository

| path | contents |
| --- | --- |
| `bin/`, `gadsize/` | the command line and the Tcl package |
| `kits/` | kit tables: device names, models, supply, layout rules |
| `spec/` | what gadsize must meet, kit-neutral (`gm_cell.tcl`) |
| `params/KIT/` | cell sizes and sizing reports written by `gadsize size`, the single source of schematic and layout |
| `xschem/` | the project's device symbols, cell schematics, `xschemrc` |
| `netlist/KIT/` | netlists written by `bin/gadsize netlist` (generated, committed) |
| `layout/` | the Magic Tcl layout generator |
| `bench/` | ngspice benches |
| `signoff/` | sign-off configurations, locked limits, pending list |
| `tests/` | tcltest suites, test cases and fixtures |
| `doc/` | design notes and the design review table |

The schematics are kit-neutral. Each device instance carries an attribute such
as `device="tcleval([kit::line gm_cell pair])"`, and the kit table returns the
device line for that kit (for example
`sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=4`).
