# CI time

The table below gives the steps of a CI run, timed one by one on two cores (taskset -c 0,1) with a fresh HOME, in a fresh clone. The first six steps were timed at commit 3dc1044, before the fuse configuration existed. The fuse configuration was timed at commit 8383e99 in the fresh clone of that commit.

| Step | Time (s) |
|---|---|
| make gds | 5.2 |
| make netlists | 0.9 |
| make check | 11.4 |
| pytest | 36.8 |
| signoff run signoff/prims.toml, faults included | 57.0 |
| signoff run signoff/tia.toml, layout and faults included | 46.4 |
| signoff run signoff/fuse.toml, schematic only | 1000 |

A whole `CI=true bash .ci/run` of commit 8383e99, from a fresh clone on the same two cores with HOME unset, took 1106 s. The fuse configuration holds 510 transient runs of the read bench, 200 of them on 1 ms ramps, and takes most of that time. The TIA run holds DRC, LVS and extraction of rgc_tia, 35 runs of the ac bench and five of the op bench on the extracted netlist, and three planted faults.

A whole `CI=true bash .ci/run` of commit d5a3f4b, from a fresh clone on two cores (taskset -c 0,1) with HOME unset, took 2030 s and exited 0. In that run the prims sign-off spent 89 s on its rows and 100 s on its nine faults, and the TIA sign-off 207 s on its rows, which now hold the codes bench at four codes and the trim bench at five corners besides the ac and op benches, and 92 s on its four faults. The steps of the table above were not timed again at that commit.

A whole `CI=true bash .ci/run` of commit 6181e51, from a fresh clone on two cores (taskset -c 0,1) with HOME unset, took 1257 s and exited 0. In that run the TIA sign-off, now at nine corners, spent 124 s on its rows and 62 s on its four faults, the prims sign-off 32 s on its rows and 34 s on its faults, and the fuse sign-off 900 s on its rows.

The limit is 60 minutes. `make sweep`, `make dc-table`, `make feed-study`, `make margin-study`, `make photo-study`, `make wire-res`, `make crossings`, `make range-study` and `make fuse-plots` are not part of CI.
