# CI time

The table below gives the steps of a CI run of commit a82aade, timed one by one on two cores (taskset -c 0,1) with an empty HOME, in a fresh clone.

| Step | Time (s) |
|---|---|
| make gds | 0.6 |
| make netlists | 1.0 |
| make check | 5.6 |
| pytest | 32.3 |
| signoff run signoff/prims.toml, faults included | 52.0 |
| signoff run signoff/tia.toml, schematic only | 11.8 |

A whole `CI=true bash .ci/run` of the same commit, from the same fresh clone on the same two cores with HOME unset, took 139 s. It installs the Python packages and builds the views twice. The first landing of signoff/tia.toml adds 12 s, with 35 runs of the ac bench (five corners and 30 mismatch samples) and five of the op bench.

The limit is 60 minutes. The TIA core has no layout yet, so its DRC, LVS and extraction add nothing, and the fuse configuration is not built yet. `make sweep`, `make dc-table` and `make feed-study` are not part of CI.
