# CI time (P14)

The brief (P14): CI ends within 60 minutes on a 2-core machine. No test can time CI itself, so this short report
holds the measured times, taken from the stop notes of each landing (`issues stops`). Each is `.ci/run` on a clean
clone beside `shared/`, with an empty HOME (Debian's cargo and rustc 1.85.1), the build included.

| when (head) | cores | CI time | note |
|---|---|---|---|
| issue 21 (ae8f688) | 2 (`taskset -c 0,1`) | 1797 s (29 min 57 s); tests 1798 s as .ci/run counts them | 37 test binaries green; rustup's cargo 1.95 via RUSTUP_HOME=/root/.rustup; the reference deck (70 runs of the full model library) 201 s, the step check 207 s, the eight cells in cli.rs 640 s |
| issue 21 (ae8f688) | 8 | 484 s (8 min 04 s) | 37 test binaries green |
| issue 7 landed (65d7b4d) | 2 (`taskset -c 6,7`) | 1814 s (30.2 min) | 31 test binaries green, UNMET.md empty |
| issue 7 landed (65d7b4d) | as landed | 629 s (10.5 min) | the landing's own CI record; its note does not give the cores |
| issue 6 landed (39282e5) | 8 | 494 s (8.2 min) | 29 test binaries |
| issue 5 (334aaae) | 2 (`taskset -c 0,1`) | 23 min 52 s | 1080 s of the tests' 1432 s were the eight cells' characterisation |
| issue 5 landed | 8 | 6 min 57 s | 22 test binaries |

Worst measured on 2 cores: 30.2 min (issue 7) against the 60 min bound; with issue 21's reference decks, 29 min 57 s
(its toolchain moved from Debian's rustc 1.85.1 to rustup's 1.95).
