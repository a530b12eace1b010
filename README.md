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
under each, NMOS cascodes on the pair and cascoded PMOS loads. On SKY130 it is
sized from a hand calculation for Gm = 126 uS in `params/sky130/gm_cell.tcl`,
which the schematic and the Magic layout generator both read. The sizing steps
of the tool (`gadsize lut`, `gadsize size`), the CACE datasheet and the SG13G2
views follow.

## Getting started

Two commands do all the set-up on a fresh machine:

    make          # netlist and layout of the SKY130 gm_cell, then its figures at tt
    make test     # the tcltest suites; the last line reads "N passed, N failed"

`make` builds `build/netlist/sky130/gm_cell.spice` with xschem, the layout
`build/layout/sky130/gm_cell.gds` with Magic, and runs `bench/gm.sp` on the
schematic netlist, printing Gm, its phase lag at 10 MHz, the differential
output conductance and the supply current next to the sized target. `make
views` copies the built netlists over the committed ones in `netlist/`, which
sign-off holds equal to a fresh build. `make signoff` runs sign-off on the
SKY130 configuration.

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
| `params/KIT/` | cell sizes, the single source of schematic and layout |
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
