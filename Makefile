# kopje-io: views of sky130_fd_io pads from ngspice runs
PAD ?= gpiov2
TCLSH ?= tclsh

.PHONY: setup views check clean

# Debian packages, installed where missing (the EDA tools and the process
# kits come with the machine)
setup:
	@command -v $(TCLSH) >/dev/null || { apt-get update -qq && apt-get install -y -qq tcl8.6 tcllib; }
	@command -v ngspice >/dev/null || { apt-get update -qq && apt-get install -y -qq ngspice; }
	@command -v sha256sum >/dev/null || { apt-get update -qq && apt-get install -y -qq coreutils; }

# the main job on a pad: prepared netlist, corner table, Liberty sample
views: setup
	$(TCLSH) bin/kopje views $(PAD)

# unit tests; the last line reads "N passed, N failed"
check: setup
	$(TCLSH) tests/all.tcl

clean:
	rm -rf build
