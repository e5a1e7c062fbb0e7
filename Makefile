# kopje-io: views of sky130_fd_io pads from ngspice runs
PAD ?= gpiov2
TCLSH ?= tclsh

.PHONY: views check clean

# the main job on a pad: prepared netlist, corner table, Liberty sample
views:
	$(TCLSH) bin/kopje views $(PAD)

# unit tests; the last line reads "N passed, N failed"
check:
	$(TCLSH) tests/all.tcl

clean:
	rm -rf build
