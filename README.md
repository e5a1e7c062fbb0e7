# kopje-io

kopje-io characterises sky130_fd_io pads from their transistor netlists and writes the views that a chip's integrators and board designers need: an IBIS 3.2 file, a Liberty view of each pad's core-side arcs, a Verilog model with a matching specify block, and a datasheet of plots. Our I/O runs at low VDDIO, where the kit's shipped views don't go, so every number comes from our own ngspice runs on the kit's combined sky130 library. The design is described in the project's architecture document and its design review; our own table of the review's findings is `doc/design_review.rst`.

Today the flow covers sky130_fd_io__top_gpiov2 in its strong push-pull fast mode: the characterised netlist (a capacitance-only Magic extraction of the kit layout, reduced to the schematic's run time, `doc/netlist.rst`), the corner table, the simulation pool with its cache, Liberty views of the OUT-to-PAD arc at ss_ss_100C_1v60_1v65 (CI), at the 1v8 family's typ and max corners, where the kit ships no table, and at eight more shipped corners (release), each shipped corner compared with the kit's table (`doc/kitref.rst`), and the IBIS file of the 1v8 family, with I-V tables, waveforms, [Ramp] and C_comp, its clamp-DC playback and its endpoint check (`doc/ibis.rst`), and its transient playback against the transistors on unseen loads, which decides the columns that the file holds (`doc/playback.rst`). Everything not built yet is listed in `signoff/pending`.

## Set-up and the two commands

On a fresh machine of the project's kind (Debian with the EDA tools and the process kits under `$PDK_ROOT`), two commands do all set-up and work:

```
make views      # the main job on the default pad (PAD=gpiov2): netlist, corners, Liberty sample, IBIS file
                #   and its transient playback at the min corner
make check      # the unit tests; the last line reads "N passed, N failed"
```

Both install the Debian packages they need where these are missing (Tcl 8.6, ngspice, Magic), and `.ci/run` installs its own before calling them. `make release` runs `make views`, plays back the IBIS file's typ and max columns, refines the CI sample's load grid again, characterises the OUT-to-PAD arc at the 1v8 family's typ and max corners and at eight shipped corners on a grid to 100 pF (`RELEASE_CORNERS` in the Makefile), each with the lookup and three-state checks, and the schematic at ss_ss_100C_1v60_1v65, runs the reduction comparison and then signoff's release configuration. `make views` takes about 29 minutes on two cores the first time (doc/ci_budget.rst) and seconds after that, because every ngspice result is cached under `build/cache/`.

## Tools the project needs

| Tool | Used for |
|---|---|
| tclsh 8.6, tcllib | the whole product (`bin/kopje`, `lib/kopje/`) |
| ngspice 45 | every simulation, always in batch mode with `set ngbehavior=hsa`, with KLU |
| Magic | the capacitance-only extraction of the pad layout |
| OpenSTA (`sta`) | reading written Liberty views back in the lookup and three-state checks |
| Python 3 with venv | tests only: `.ci/run` installs an independent IBIS parser (ecdtools) in `build/venv` and compares its reading of the written file with ours |
| `signoff` | the project's sign-off of the written views |

`signoff run signoff/ci.toml` judges what CI has just built. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason, and no release is cut while that list holds a row. The kind, kit, bounds and spec rows of the CI configuration are in `signoff/ci.limits.toml`, which `signoff/ci.toml` includes. It is an exact copy of the specification's locked part (`rsync -rl --exclude pending ../shared/lock/ .`), is never edited here, and every `signoff run` compares it with the lock.

## Command line

```
bin/kopje netlist PAD                    # build/netlist/PAD.spice (reduced), PAD_full.spice, PAD_schematic.spice
bin/kopje corners PAD                    # build/corners.tcl
bin/kopje liberty PAD CORNER ?MODEL? ?ci|refine|release? ?extraction|schematic?
                                         # build/views/PAD/liberty/STEM_CORNER.lib less the arcs that miss the kit
                                         # comparison, every arc in build/characterised/PAD/; ci takes the
                                         # committed grid views/PAD/grid_MODEL_CORNER.tcl, refine refines it again
                                         # (to 20 pF), release refines one to 100 pF; the schematic's view goes to
                                         # build/views/PAD/schematic/; CORNER is a shipped corner with equal halves,
                                         # or a product corner where the kit ships no file (its header then follows
                                         # the nearest shipped file)
bin/kopje ibis PAD                       # build/characterised/PAD/PAD_1v8.ibs of the 1v8 family: I-V tables, Vinl,
                                         # Vinh, Vmeas, C_comp, [Ramp] and the waveforms into 50 ohm to each rail;
                                         # and build/views/PAD/ibis/PAD_1v8.ibs without the columns whose recorded
                                         # transient playback missed
bin/kopje views PAD                      # all of the above for the CI sample, and the playback of the min column
bin/kopje playback PAD CORNER ?LOAD?     # the IBIS model against the transistors at one corner, on a capacitor (33p)
                                         # or a line into a capacitor (50,1n,5p), or on the three standard loads
bin/kopje playback PAD --gate COLUMN ... # the same for the given columns, recorded, and the file written again
bin/kopje playback PAD --bench ?COLUMN ...?
                                         # the playback bench of signoff at $SIGNOFF_CORNER, if its column is given
bin/kopje playback clamp-dc PAD ?CORNER? # the written I-V tables in ngspice against the transistor sweeps
                                         # (the clampdc bench of signoff; CORNER defaults to $SIGNOFF_CORNER)
bin/kopje reduction PAD                  # the reduced netlist against the full extraction and the schematic
bin/kopje check lookup PAD ?CORNER?      # OpenSTA against ngspice at board loads, off the grid
bin/kopje check kitref PAD ?CORNER?      # the characterised arcs against the kit's tables, and the written
                                         # library against the verdicts (with --bench, the kitref bench)
bin/kopje check kitslope PAD CORNER      # the heavy-load transition slopes against the kit's, as a current ratio
bin/kopje check twins PAD                # the timing tables of each suffixed kit file against its twin's
bin/kopje check threestate PAD ?CORNER?  # the pad's drive and high impedance under a pull
bin/kopje check extraction PAD           # PAD's capacitance, reduced netlist against the full extraction
bin/kopje check loaded PAD               # one pulldown point of the written file against a loaded transistor run
bin/kopje check endpoint PAD ?--bench?   # the written waveforms and [Ramp] against the load lines on the file's
                                         # own I-V tables (with --bench, the endpoint bench, which leaves the
                                         # verdict to its spec row)
```

A run prints one line for each finished ngspice deck. Results land in `build/` (ignored by git): `build/cache/KEY/` for tables, `build/views/` for views, `build/reports/` for short reports. A failed run is kept with its deck and log under `build/runs/failed/`.

## Layout

| Path | Contents |
|---|---|
| `bin/kopje` | command line |
| `lib/kopje/` | one Tcl package per stage |
| `templates/` | ngspice deck templates with named fields |
| `pads/` | pad descriptions |
| `signoff/` | signoff configuration and the pending list |
| `views/` | small committed samples, each marked as generated |
| `doc/` | design notes and reports |
| `tests/` | tcltest suites, `tests/cases/` (our inputs), `tests/fixtures/` (inputs from elsewhere), `tests/misses` (cases that fail today, with their reasons) |
