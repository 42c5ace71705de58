# CI time

The table below gives a whole CI run of commit 0579649, timed step by step on two cores (taskset -c 0,1) with an empty HOME, from a fresh clone.

| Step | Time (s) |
|---|---|
| pip install of klayout and pytest, already present | 1.9 |
| make gds | 0.8 |
| make netlists | 0.3 |
| make check | 2.4 |
| pytest | 6.5 |
| signoff run signoff/prims.toml, faults included | 25.4 |
| Whole .ci/run, which builds the views twice | 45.4 |

The limit is 60 minutes. The TIA and fuse configurations are not built yet, so they add nothing.
