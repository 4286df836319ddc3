# Budgets measured

`make bench` (`python -m altrow.bench`) runs each stage of the flow as a child process and prints
its wall time and two memory figures beside the plan's budget. The largest process is the greatest
resident set of any one process in the stage's tree, from the stage's own rusage: every process
the stage waited for counts, whichever ended first. The tree at once adds up the resident sets of
every process in the tree, read from /proc every 0.2 s, and keeps the greatest sum; a process that
lives less than 0.2 s can be missed. A slow figure is printed, not failed; a stage that is
missing, fails, or gives no memory figure makes the run exit non-zero with the stage named.

| stage | command | budget (8 cores) |
|---|---|---|
| build | `make build` | `make` with 24 cells, layout and LEF: under 60 s |
| block | `make block` | one block: under 10 min (the stage builds two) |
| lib | `make lib TEMPLATES=src CORNERS=tt_027C_1v80` | one template at one corner: under 10 min |
| test | `make test` | part of `.ci/run`: under 60 min on 8 cores, 110 min on 2 |
| signoff src, signoff hv | `signoff run signoff/altr_<template>.toml -D set=ci` | part of `.ci/run` |

Both runs were made in a fresh clone beside the project, since `make lib` writes `lib/` again.

## Results

Run 1: `make bench` on all eight cores, in a fresh clone at commit 10163e3, with nothing else
running. Run 2: `taskset -c 0,1 make bench` on two cores, in a fresh clone at commit 1aad2eb, with
a helper's simulations on other cores. Times in s, memory in GB.

| stage | run 1, 8 cores | memory | run 2, 2 cores | memory | budget on 8 cores |
|---|---|---|---|---|---|
| build | 7 | 0.07 | 20 | 0.07 | 60 |
| block (two blocks) | 14 | 0.52 | 33 | 0.51 | 600 a block |
| lib (src, tt_027C_1v80) | 307 | 0.67 | 1182 | 0.67 | 600 |
| test | 65 | 0.25 | 52 | 0.25 | |
| signoff src | 96 | 0.51 | 239 | 0.51 | |
| signoff hv | 171 | 0.51 | 386 | 0.51 | |
| make check's stages | 353 | | 730 | | 3600 (8 cores), 6600 (2 cores) |

Run 3: `make bench` on all eight cores again, in a fresh clone at commit f6a2c02, with nothing
else running, once the tree's sum was added.

| stage | time (s) | largest process (GB) | tree at once (GB) | budget |
|---|---|---|---|---|
| build | 5 | 0.07 | 0.44 | 60 s |
| block (two blocks) | 9 | 0.52 | 0.73 | 600 s a block |
| lib (src, tt_027C_1v80) | 316 | 0.67 | 3.64 | 600 s |
| test | 69 | 0.25 | 0.45 | |
| signoff src | 100 | 0.51 | 2.91 | |
| signoff hv | 195 | 0.51 | 2.59 | |
| make check's stages | 378 | | | 3600 s |

The test stage of run 2 is shorter because commit 1aad2eb had fewer tests. In both clones
`make lib` wrote `lib/src/altr_src__tt_027C_1v80.lib` and the src Verilog again byte for byte
the same as the committed files.

Run 4: `make bench` on all eight cores, in a fresh clone at commit 4f14d2f, with all 24 cell views
drawn and nothing else running.

| stage | time (s) | largest process (GB) | tree at once (GB) | budget |
|---|---|---|---|---|
| build (24 cell views) | 9 | 0.07 | 0.45 | 60 s |
| block (two blocks) | 13 | 0.53 | 1.09 | 600 s a block |
| lib (src, tt_027C_1v80, 12 cells) | 389 | 0.64 | 4.51 | 600 s |
| test | 90 | 0.26 | 0.46 | |
| signoff src | 148 | 0.51 | 2.55 | |
| signoff hv | 295 | 0.51 | 2.76 | |
| make check's stages | 556 | | | 3600 s |

Run 5: `taskset -c 0,1 make bench` on two cores, in a fresh clone at commit 4f14d2f, with all 24
cell views drawn and nothing else running.

| stage | time (s) | largest process (GB) | tree at once (GB) | budget |
|---|---|---|---|---|
| build (24 cell views) | 22 | 0.07 | 0.19 | 60 s (on 8 cores) |
| block (two blocks) | 41 | 0.51 | 0.72 | 600 s a block (on 8 cores) |
| lib (src, tt_027C_1v80, 12 cells) | 1280 | 0.64 | 1.23 | 600 s (on 8 cores) |
| test | 138 | 0.26 | 0.46 | |
| signoff src | 331 | 0.51 | 1.06 | |
| signoff hv | 543 | 0.51 | 0.96 | |
| make check's stages | 1075 | | | 6600 s on 2 cores |

Run 6: `python -m altrow.bench --stages build lib` on all eight cores, in a fresh clone at commit
5acc23e, with setup and hold searched to under 1 ps and nothing else running. `make lib` wrote the
src tt Liberty and Verilog byte for byte the same as the committed files.

| stage | time (s) | largest process (GB) | tree at once (GB) | budget |
|---|---|---|---|---|
| build (24 cell views) | 10 | 0.07 | 0.45 | 60 s |
| lib (src, tt_027C_1v80, 12 cells) | 490 | 0.78 | 4.83 | 600 s |

## What the figures say

Every stage is within its budget on 8 cores. `lib` is the slowest stage by far: 307 s on 8 cores
against 600, and 1182 s on two. make check's stages take 353 s on 8 cores against the 60 minutes
of `.ci/run`, and 730 s on two against 110 minutes.
With all 24 cell views drawn (run 4) the build takes 9 s against 60, `lib` 389 s against 600,
and make check's stages 556 s against 3600. With setup and hold searched to under 1 ps (run 6), `lib` takes 490 s
against 600. On two cores (run 5) make check's stages take 1075 s against 110 minutes.

Memory stays under the budget of 8 GB at any time: the most any stage held at once was 4.83 GB,
in `make lib` with its eight workers side by side (run 6), and no single process passed 0.78 GB.
