# kopje-io: views of sky130_fd_io pads from ngspice runs
PAD ?= gpiov2
TCLSH ?= tclsh

.PHONY: setup views check release clean

# Debian packages, installed where missing (the EDA tools and the process
# kits come with the machine)
setup:
	@command -v $(TCLSH) >/dev/null || { apt-get update -qq && apt-get install -y -qq tcl8.6 tcllib; }
	@command -v ngspice >/dev/null || { apt-get update -qq && apt-get install -y -qq ngspice; }
	@command -v sha256sum >/dev/null || { apt-get update -qq && apt-get install -y -qq coreutils; }
	@command -v magic >/dev/null || { apt-get update -qq && apt-get install -y -qq magic; }

# the main job on a pad: prepared netlist, corner table, Liberty sample
views: setup
	$(TCLSH) bin/kopje views $(PAD)

# unit tests; the last line reads "N passed, N failed"
check: setup
	$(TCLSH) tests/all.tcl

# the release run: the transient playback of the IBIS file's typ and max
# columns (kopje views plays back min), the CI sample's load axis refined
# again (its grid is committed under views/), the Liberty view on the
# release grid at the 1v8 family's typ and max corners and at the kit
# comparison's other shipped corners, each with the lookup and three-state
# checks that stand in for signoff there (and that alone judge the typ and
# max views, where the kit ships no file), the kit's suffixed files against
# their twins, the schematic's view at the CI
# sample's corner as a second opinion, the reduction comparison, and
# signoff's release configuration, which passes only with signoff/pending
# empty
RELEASE_CORNERS = tt_tt_025C_1v80_1v80 ff_ff_n40C_1v95_1v95 \
	tt_tt_025C_1v80_3v30 ss_ss_100C_1v60_3v00 ff_ff_n40C_1v95_5v50 \
	ss_ss_n40C_1v60_1v65 ss_ss_100C_1v40_1v65 ss_ss_n40C_1v35_1v65 \
	ss_ss_n40C_1v40_1v65 ff_ff_100C_1v95_5v50

release: views
	$(TCLSH) bin/kopje playback $(PAD) --gate typ max
	$(TCLSH) bin/kopje liberty $(PAD) ss_ss_100C_1v60_1v65 strong_fast refine
	for corner in $(RELEASE_CORNERS); do \
		$(TCLSH) bin/kopje liberty $(PAD) $$corner strong_fast release || exit 1; \
		$(TCLSH) bin/kopje check lookup $(PAD) $$corner || exit 1; \
		$(TCLSH) bin/kopje check threestate $(PAD) $$corner || exit 1; \
	done
	$(TCLSH) bin/kopje check twins $(PAD)
	$(TCLSH) bin/kopje liberty $(PAD) ss_ss_100C_1v60_1v65 strong_fast refine schematic
	$(TCLSH) bin/kopje reduction $(PAD)
	signoff run signoff/release.toml --release

clean:
	rm -rf build
