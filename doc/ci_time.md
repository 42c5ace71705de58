# CI time

The table below gives the steps of a CI run of commit 6efd7d7, timed one by one on two cores (taskset -c 0,1) with an empty HOME, from a fresh clone.

| Step | Time (s) |
|---|---|
| pip install of klayout and pytest, already present | 2.3 |
| make gds | 1.2 |
| make netlists | 0.5 |
| make check | 4.1 |
| pytest | 21.9 |
| signoff run signoff/prims.toml, faults included | 89.9 |

A whole `CI=true bash .ci/run` of the same commit, from another fresh clone on two other cores (taskset -c 2,3) at the same time, took 121 s. It builds the views twice.

The limit is 60 minutes. The TIA and fuse configurations are not built yet, so they add nothing. `make sweep` is not part of CI.
