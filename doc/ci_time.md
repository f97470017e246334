# Time of make check

We record the wall and CPU time of `make check` with the run that made them. CI must end within 60 minutes on a machine
that may have only 2 cores, so `make check` must stay under about 100 CPU minutes.

| run | cores | wall | CPU (user + system) |
|---|---|---|---|
| `.ci/run` on a clean clone of commit 4e349ea, empty HOME | 8 | 21.3 s | 58.6 s + 6.3 s |
| `taskset -c 0,1 make check` in the same clone | 2 | 36.6 s | 51.3 s + 5.2 s |
| `.ci/run` on a clean clone of commit 08b1ba2, empty HOME, with two more gallery faults | 8 | 21.5 s | 53.5 s + 6.4 s |
| `.ci/run` on a clean clone of commit 02317d8, empty HOME, with the spiral model, pex and the spiral_ac bench | 8 | 23.9 s | 66.1 s + 8.9 s |
| `taskset -c 0,1 make check` in the same clone, after `rm -rf build` | 2 | 36.1 s | 55.8 s + 7.7 s |
| `.ci/run` on a clean clone of commit 634c9fd, empty HOME, with three octagons, the wide-line check and the Q invariant | 8 | 28.9 s | 83.5 s + 12.0 s |
| `taskset -c 0,1 make check` in the same clone, after `rm -rf build` | 2 | 51.9 s | 76.4 s + 10.6 s |
| `.ci/run` on a clean clone of commit 31283d6, empty HOME, with the octagon's AC bench and the jogged wide-line cases | 8 | 28.0 s | 84.2 s + 12.6 s |
| `taskset -c 0,1 make check` in the same clone, after `rm -rf build` | 2 | 51.3 s | 78.8 s + 10.8 s |
| `.ci/run` on a clean clone of commit f2e2e12, empty HOME | 8 | 27.1 s | 79.7 s + 11.5 s |
| `.ci/run` on a clean clone of commit 54f449c, empty HOME | 8 | 27.6 s | 88.6 s + 11.6 s |
| `.ci/run` on a clean clone of commit 02ea716, empty HOME, with Greenhouse, the searches and the optimiser | 8 | 36.5 s | 91.8 s + 12.5 s |
| `taskset -c 0,1 make check` in the same clone, after `rm -rf build` | 2 | 54.4 s | 78.0 s + 10.7 s |
| `.ci/run` on a clean clone of commit b31afca, empty HOME | 8 | 34.2 s | 89.8 s + 11.3 s |
| `.ci/run` on a clean clone of commit a0def1b, empty HOME | 8 | 40.7 s | 103.7 s + 12.6 s |
| `.ci/run` on a clean clone of commit 8230780, empty HOME, python3 refusing pip installs, build/venv made by `make check` | 8 | 48.2 s | 94.4 s + 18.7 s |
| `.ci/run` on a clean clone of commit 1806e8b, as above | 8 | 47.8 s | 99.5 s + 13.9 s |
| `taskset -c 0,1 make check` in the same clone, after `rm -rf build`, with a new empty HOME | 2 | 61.9 s | 80.3 s + 11.2 s |
| `.ci/run` on a clean clone of commit a119687, as above | 8 | 57.0 s | 110.4 s + 15.4 s |
| `taskset -c 0,1 make check` in the same clone, after `rm -rf build`, with a new empty HOME | 2 | 53.9 s | 70.6 s + 10.2 s |
| `.ci/run` on a clean clone of commit 665e204, as above | 8 | 49.3 s | 109.7 s + 15.1 s |
| `.ci/run` on a clean clone of commit 224b416, as above | 8 | 44.0 s | 94.6 s + 13.8 s |
| `.ci/run` on a clean clone of commit bc8ad74, as above | 8 | 63.1 s | 134.7 s + 17.4 s |
| `taskset -c 0,1 make check` in the same clone, after `rm -rf build`, with a new empty HOME | 2 | 95.6 s | 122.0 s + 15.9 s |
| `.ci/run` on a clean clone of commit b3229df, as above | 8 | 48.9 s | 102.6 s + 17.2 s |
| `.ci/run` on a clean clone of commit 9dfb598, as above | 8 | 46.6 s | 96.6 s + 16.0 s |
| `.ci/run` on a clean clone of commit d59b0e4, as above but under `taskset -c 0,1` | 2 | 268.8 s | 367.1 s + 22.7 s |
| `.ci/run` on a clean clone of commit a5a3722, as above | 2 | 279.2 s | 384.9 s + 23.3 s |
| `.ci/run` on a clean clone of commit 2626ae9, as above | 2 | 185.4 s | 237.6 s + 26.1 s |

The runs were made on 2026-12-25 on the development machine. From commit 8230780 on, `make check` also makes build/venv
and installs the project and its packages from PyPI into it. The empty HOME holds no pip cache. `make venv` alone took
18 s of wall time in the working tree at that commit. Most of the time is signoff's DRC and LVS of the gallery cells
(six spirals and, from commit 3178ed8 on, three HBT pairs) and the re-runs under the planted faults. The only bench so far, spiral_ac, is one AC point per corner and takes
well under a second a run, so whether signoff runs benches in parallel is not measured yet.
At commit d59b0e4 the gallery holds 19 cells, and signoff's fault re-runs took 91 s of the 2-core run, the mirror's
fault mirror_cap_small among them, which re-extracts mirror_typ and runs its bench at five corners. The whole
`make check` used 6.5 CPU minutes there.
tests/test_q_invariant.py runs two ngspice decks of 60 spiral instances each and takes 5.7 to 6.3 s of CPU, ngspice
included, when run alone under /usr/bin/time on the development machine.
