export PDK ?= ihp-sg13g2
export PDK_ROOT
export PYTHON_EXE ?= python3
TCLSH ?= tclsh
SIGNOFF_CONFIGS = spiral_test uwb_lna ism_lna
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all layout extract tables compact-tables benchmark fastcap compare paper study signoff test clean

all: layout extract
	$(TCLSH) sizer/okanotch spiral
	$(TCLSH) sizer/okanotch compare trap_2g4 trap_5g6

layout: build/gds/spiral_test.gds

build/gds/spiral_test.gds: layout/spiral.tcl layout/spiral_test.tcl layout/marks.py netlist/spiral_test.spice sizer/inductor.tcl
	mkdir -p build/gds
	$(MAGIC) layout/spiral_test.tcl < /dev/null
	$(PYTHON_EXE) layout/marks.py build/gds/spiral_test_magic.gds $@

extract: build/extracted/spiral_test.spice

build/extracted/%.spice: netlist/%.spice models/inductor2.spice sizer/extract.tcl sizer/inductor.tcl
	$(TCLSH) sizer/okanotch extract $*

# full tables in build/tables, compact ones committed under tables/
tables:
	$(TCLSH) sizer/okanotch characterise

compact-tables:
	$(TCLSH) sizer/okanotch characterise -compact -out tables

benchmark:
	$(TCLSH) sizer/okanotch benchmark

compare:
	$(TCLSH) sizer/okanotch compare trap_2g4 trap_5g6

paper:
	$(TCLSH) sizer/okanotch paper

study:
	$(TCLSH) sizer/okanotch study

# FastCap2 solves outside CI, committed as tables/fastcap_spirals.csv and tables/fastcap_sidewall.csv
fastcap:
	$(TCLSH) sizer/okanotch fastcap -sidewall
	$(TCLSH) sizer/okanotch fastcap -refine

signoff: layout extract
	signoff run signoff/spiral_test.toml

# every signoff run goes ahead before the verdict, so that CI prints them all
test: layout extract
	status=0; \
	for config in $(SIGNOFF_CONFIGS); do signoff run signoff/$$config.toml || status=1; done; \
	$(TCLSH) sizer/okanotch compare trap_2g4 trap_5g6 || status=1; \
	$(TCLSH) sizer/okanotch paper || status=1; \
	$(TCLSH) sizer/okanotch study || status=1; \
	$(TCLSH) tests/all.tcl || status=1; \
	exit $$status

clean:
	rm -rf build
