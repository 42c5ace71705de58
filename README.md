# indgrid

indgrid is a Python library on klayout.db that draws matched analog structures on IHP SG13G2 from the kit's SG13_dev PCells, and the blocks built from them. This release holds the kit access, the primitives guard_ring, hbt_pair, rppd_array, mim_bank and fuse_link, the own wire resistance extraction, their test cells and their sign-off. It also holds the RGC TIA core rgc_tia, its schematic with its benches and its layout drawn from the primitives by a grid router, with an output follower and a two-leg Rf trim on pins TRIM0 and TRIM1. rgc_tia is signed off on the extracted layout, whose netlist holds no wire resistance in the nets of its npn13G2 devices, at every corner and trim code (doc/tia.rst). With the project's own estimate of that resistance the core misses bw and gd (doc/tia.rst, section 15). The release also holds the schematic of the fuse-trim read path fuse_read with its read bench, held to its specification on the schematic until its layout exists (doc/fuse.rst).

## 1. Tools

The project needs these tools of the machine image, with the ihp-sg13g2 kit under PDK_ROOT.

| Tool | Used for |
|---|---|
| signoff | The project's sign-off: DRC, LVS, extraction, the specification rows and the planted faults |
| python3 with klayout | Layout generators, own checks, benches and tests |
| xschem | Schematics, netlisted for LVS and ngspice |
| ngspice | Bench simulations with the kit's models |
| magic, netgen, klayout | Called by signoff |

Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that all that failed is on signoff/pending.

## 2. Use

On a fresh machine two commands build and check everything.

| Command | Result |
|---|---|
| `make` | Every layout in build/gds and every netlist in build/netlists, from source |
| `make test` | The own layout checks, pytest, then `signoff run` on every configuration, whole |

`make dc-table` runs the TIA's op bench at the five corners and rewrites the DC table doc/tia_dc.rst. `make feed-study` compares the two feeds of the TIA's node X at the five corners and rewrites doc/tia_feed.md. `make margin-study` adds a layout estimate to the TIA's schematic netlist and runs its ac bench at the five corners, as drawn and at four switch-free codes, then with the real trim legs at every code, and rewrites doc/tia_margin.md. `make photo-study` steps a DC photocurrent in both polarities through the TIA's ac bench on the extracted layout at the five corners and rewrites doc/tia_photo.md. `make wire-res` adds the project's own wire resistance at every npn13G2 terminal of the TIA to a copy of its extracted netlist, reruns the ac, codes and trim benches and rewrites doc/tia_wire_res.md. `make crossings` runs the TIA's codes and trim benches at twelve crossings of the specification's ranges and rewrites doc/tia_crossings.md, and `make range-study` runs its photodiode capacitance, supply gain and supply step benches and rewrites doc/tia_range.md. `make check` runs the own layout checks guard, centroid, dummies and devices on the test cells that hold what each judges, and guard and devices on rgc_tia. `make pictures` redraws the pictures in doc/images from the GDS, and `make fuse-plots` draws one read of the fuse path on each ramp into doc/images (it needs the plots extra, matplotlib). `make sweep` draws hbt_pair at every accepted size, checks DRC, LVS and balance, and rewrites doc/pair_sweep.md. It also draws rppd_array, mim_bank and fuse_link at the edges of their ranges, and sizes just past the bounds of mim_bank, and rewrites doc/prims_sweep.md. It is not part of CI. CI runs .ci/run, which installs from Debian's packages any machine tool that the image lacks, then the Python packages, runs both commands and prints signoff/pending.

## 3. Layout

The folders follow the flow from source to sign-off.

| Folder | Contents |
|---|---|
| indgrid/ | Kit access, primitives, blocks and their parts, grid router, test cells, own checks, wire resistance extraction, command line |
| xschem/ | Schematics of the test cells, of rgc_tia and of fuse_read, and their testbenches |
| benches/ | Netlisting script, bench commands, and the ngspice control scripts with their measurement scripts that signoff runs |
| studies/ | The studies that the make targets sweep, dc-table, feed-study, margin-study, photo-study and fuse-plots run, which signoff does not |
| signoff/ | Configurations, the locked limits and the pending list |
| tests/ | pytest suites, cases/ for inputs written here, faults/ for planted-fault patches |
| doc/ | Datasheets (prims.rst, tia.rst, fuse.rst), the design review, studies and the CI time table |
