# gadsize: views of the IF filter cells, tests and sign-off

export PDK_ROOT ?= /opt/pdk

KIT ?= sky130
KITS := sky130 sg13g2
# cells drawn and signed off, and cells netlisted for the filter
CELLS := gm_cell gmq_tune gmg_tune bank bias cm_ref cm_loop cm_loop_lp
NETLISTS := $(CELLS) gm_unit gmg
MAGICRC_sky130 = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGICRC_sg13g2 = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlist lut size layout wiring report views test signoff clean print-kits

# tables and sizing of the filter's cells, then their views and figures in ngspice
all: size netlist layout report

netlist: $(foreach cell,$(NETLISTS),build/netlist/$(KIT)/$(cell).spice)

build/netlist/$(KIT)/%.spice: params/$(KIT)/%.tcl $(wildcard xschem/*.sch) kits/$(KIT).tcl $(wildcard xschem/*.sym gadsize/*.tcl bench/*_bias.spice)
	bin/gadsize netlist -out build/netlist/$(KIT) $(KIT) $*

layout: $(foreach cell,$(CELLS),build/layout/$(KIT)/$(cell).gds)

build/layout/$(KIT)/%.gds: params/$(KIT)/%.tcl kits/$(KIT).tcl $(wildcard layout/*.tcl gadsize/*.tcl)
	GADSIZE_KIT=$(KIT) GADSIZE_CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC_$(KIT)) layout/build.tcl </dev/null

# d1 and d2, and p1 and p2, carry wiring within 5 % of each other
wiring: layout
	layout/wiring $(KIT)

report: size netlist
	cat build/params/$(KIT)/gm_cell.report build/params/$(KIT)/if_biquad.report
	bin/gadsize bench -netlist build/netlist/$(KIT) $(KIT) gm_cell

# copy the freshly built parameters and netlists over the committed ones
views: size
	cp build/params/$(KIT)/*.tcl build/params/$(KIT)/*.report params/$(KIT)/
	$(MAKE) KIT=$(KIT) netlist
	cp build/netlist/$(KIT)/*.spice netlist/$(KIT)/

lut: build/lut/$(KIT)/lut.stamp

# gm/ID and resistor tables of one kit, stamped when every run has succeeded
build/lut/%/lut.stamp: kits/%.tcl signoff/if_biquad_%.limits.toml gadsize/lut.tcl gadsize/kit.tcl
	bin/gadsize lut -out build/lut/$* $*
	touch $@

size: build/params/$(KIT)/gm_cell.tcl build/params/$(KIT)/if_biquad.report build/params/$(KIT)/bias.tcl

build/params/$(KIT)/gm_cell.tcl: build/lut/$(KIT)/lut.stamp spec/gm_cell.tcl kits/$(KIT).tcl gadsize/size.tcl gadsize/lut.tcl
	bin/gadsize size -out build/params/$(KIT) $(KIT)

# the other cells of the filter, around the Gmf cell
build/params/$(KIT)/if_biquad.report: build/params/$(KIT)/gm_cell.tcl spec/if_biquad.tcl gadsize/biquad.tcl
	bin/gadsize size -out build/params/$(KIT) spec/if_biquad.tcl $(KIT)

# the common-mode loops, their reference and the bias, around the sized cells
build/params/$(KIT)/bias.tcl: build/params/$(KIT)/if_biquad.report spec/if_biquad.tcl gadsize/support.tcl gadsize/bias.tcl gadsize/cm_loop.tcl
	bin/gadsize support -out build/params/$(KIT) spec/if_biquad.tcl $(KIT)

# the tests read the tables of both kits
test: build/lut/sky130/lut.stamp build/lut/sg13g2/lut.stamp
	tclsh tests/all.tcl

signoff: netlist layout
	signoff run signoff/if_biquad_$(KIT).toml

clean:
	rm -rf build

print-kits:
	@echo $(KITS)
