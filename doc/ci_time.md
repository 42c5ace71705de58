# CI time

The table below gives the steps of a CI run of commit 3dc1044, timed one by one on two cores (taskset -c 0,1) with a fresh HOME, in a fresh clone.

| Step | Time (s) |
|---|---|
| make gds | 5.2 |
| make netlists | 0.9 |
| make check | 11.4 |
| pytest | 36.8 |
| signoff run signoff/prims.toml, faults included | 57.0 |
| signoff run signoff/tia.toml, layout and faults included | 46.4 |

A whole `CI=true bash .ci/run` of the same commit, from a fresh clone on the same two cores with HOME unset, took 186 s. It installs the Python packages and builds the views twice. The TIA run now holds DRC, LVS and extraction of rgc_tia, 35 runs of the ac bench and five of the op bench on the extracted netlist, and three planted faults.

The limit is 60 minutes. The fuse configuration is not built yet. `make sweep`, `make dc-table` and `make feed-study` are not part of CI.
