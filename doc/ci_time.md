# CI time

The table below gives the steps of a CI run of commit 6639630, timed one by one on two cores (taskset -c 0,1) with an empty HOME, from a fresh clone.

| Step | Time (s) |
|---|---|
| pip install of klayout and pytest, already present | 1.6 |
| make gds | 0.8 |
| make netlists | 0.9 |
| make check | 7.7 |
| pytest | 36.1 |
| signoff run signoff/prims.toml, faults included | 76.7 |

A whole `CI=true bash .ci/run` of the same commit, from another fresh clone on two other cores (taskset -c 2,3) at the same time, took 128 s. It builds the views twice.

The limit is 60 minutes. The TIA and fuse configurations are not built yet, so they add nothing. `make sweep` is not part of CI.
