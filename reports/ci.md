# CI time (P14)

Breakdown variants are named stress scenarios applied to sky130 devices, not a claim about sky130 silicon.

The specification (P14): CI ends within 60 minutes on a 2-core machine; the project keeps it near 30 minutes so later
work has room. No test can time CI itself, so this short report holds the measured times. Each row names its run: the
command is `.ci/run` on a clean clone beside `shared/` with an empty HOME (`git clone . ../x && cd ../x && env -i
PATH="$PATH" HOME="$(mktemp -d)" CI=true bash .ci/run`, under `taskset` where the cores column says so), the build
included, on the commit in the first column; the toolchain is rustup's where the note says so, else Debian's cargo
and rustc 1.85.1. The figures were read off each run's output and copied into the stop notes of the landing.

| when (head) | cores | CI time | note |
|---|---|---|---|
| issues 45-50 (39bc378, the final code: cf407cc and the review commits) | 2 (`taskset -c 0,1`) | 2737 s (45 min 37 s); tests 2737 s as .ci/run counts them | 46 test binaries green; rustup's cargo 1.95; the largest binaries: faults.rs 907 s, cli.rs 759 s, signoff_reference.rs 214 s, step.rs 193 s, signoff_damaged.rs 123 s, signoff_tools.rs 89 s, signoff_cases.rs 74 s |
| issues 45-50 (39bc378, the final code) | 8 | 1052 s (17 min 32 s); tests 1052 s as .ci/run counts them | 46 test binaries green; rustup's cargo 1.95; the largest binaries: faults.rs 284 s, cli.rs 250 s, signoff_tools 78 s, step 73 s, signoff_reference 73 s, signoff_damaged 55 s |
| issues 45-50 (cf407cc, before the review commits) | 2 (`taskset -c 0,1`) | 2883 s (48 min 03 s); tests 2883 s as .ci/run counts them | 46 test binaries green; rustup's cargo 1.95; build 2 min 21 s as cargo reports it; the largest binaries: faults.rs 942 s, cli.rs 767 s, signoff_reference 253 s, step 218 s, signoff_damaged 130 s, signoff_tools 97 s, signoff_cases 75 s |
| issues 45-50 (cf407cc, before the review commits) | 8 | 1168 s (19 min 28 s); tests 1168 s as .ci/run counts them | 46 test binaries green; rustup's cargo 1.95; the largest binaries: faults.rs 331 s, cli.rs 282 s, signoff_tools 84 s, signoff_reference 81 s, step 75 s, signoff_damaged 62 s |
| issues 45-50 (742983f: the six mends, before the documents' merge was mended) | 2 (`taskset -c 0,1`) | 3207 s (53 min 27 s); tests 3207 s as .ci/run counts them | 45 of 46 test binaries green: tests/checklist.rs failed on merge markers left in UNMET.md, README.md and PROOF.md (mended in 8a1ee26 and bb5c383, documents only); rustup's cargo 1.95; the largest binaries: faults.rs 1046 s, cli.rs 846 s (the eight cells and the damaged sample now characterised on threads of their own over one pool, `tests/common::par_map`), signoff_reference 291 s, signoff_damaged 149 s, signoff_tools 104 s, signoff_cases 90 s (the cases of issues 45 and 46 added) |
| issues 45-50 (742983f) | 6 (`taskset -c 2-7`, beside the 2-core run above for its first 21 minutes) | 1269 s (21 min 09 s) | the same one failure (checklist) |
| before issues 45-50 (733e935), per binary | 2 (`taskset -c 0,1`; `cargo test --release --no-fail-fast -- --nocapture` with an empty HOME, each line of its output timed, not `.ci/run`; helpers' runs on the other cores) | 3484 s (58 min 04 s) | build 495 s; cli.rs 1080 s, faults.rs 911 s (its code-fault copies 400 s of it, beside the damaged sample, whose characterisation its last test waits for), signoff_reference 239 s, step 219 s, signoff_damaged 132 s, signoff_tools 99 s, path_cases 65 s, signoff_cases 57 s |
| issues 38-42 (0e9a8e6, the code of 12f1122) | 2 (`taskset -c 0,1`) | 3540 s (59 min 00 s); tests 3540 s as .ci/run counts them | 46 test binaries green, 370 tests; rustup's cargo 1.95; the last 2-core run, the final code |
| issues 38-42 (12f1122, the final code: 6d0db45 plus the fresh cells' in-path test) | 8 | 1397 s (23 min 18 s); tests 1397 s as .ci/run counts them | 46 test binaries green, 370 tests; rustup's cargo 1.95 |
| issues 38-42 (6d0db45: 05e7b54 plus the in-path pin-current check and documents) | 8 | 1344 s (22 min 24 s); tests 1344 s as .ci/run counts them | 46 test binaries green, 369 tests; rustup's cargo 1.95; faults.rs 375 s, cli.rs 283 s, step 120 s, signoff_reference 106 s; the figures README.md and PROOF.md quote for the checks added by these issues were read off this run's log |
| issues 38-42 (05e7b54) | 2 (`taskset -c 0,1`) | 3493 s (58 min 13 s); tests 3493 s as .ci/run counts them | 46 test binaries green, 369 tests; rustup's cargo 1.95; the largest binaries: faults.rs 1115 s (the nine data faults and the thirteen code-fault patches, each built into a copy of the sources and run: 232 s of builds and runs, the copy's unpatched synthesized-path run 198 s, whose decks signoff_synth then finds in the cache), the eight cells in cli.rs 950 s, step 311 s, signoff_reference 276 s (the main job's variant report against the reference, 12 runs, added), signoff_damaged 165 s (the in-path check of the sample's three variants, added), signoff_cases 67 s (the shared cases, added). Within the specification's 60 min, past the project's 30-minute aim |
| issue 26 (c119da7, the code of 8999ed1 and its documents) | 2 (`taskset -c 0,1`) | 3034 s (50 min 34 s); tests 3034 s as .ci/run counts them | 44 test binaries green; rustup's cargo 1.95; the same figures as 8999ed1; the largest binaries: the eight cells in cli.rs 988 s, faults.rs 739 s, signoff_reference 297 s, step 226 s, signoff_synth 204 s |
| issue 26 (8999ed1) | 8 | 1034 s (17 min 14 s); tests 1034 s as .ci/run counts them | 44 test binaries green (42 test files, the library, the binary); rustup's cargo 1.95; the figures README.md and PROOF.md quote were read off this run's log |
| issue 26 (3d51fb8) | 8 | 1159 s (19 min 19 s); tests 1159 s as .ci/run counts them | 44 test binaries green; the same figures as 8999ed1 (which adds one printed line) |
| issue 20 (a4805ee) | 2 (`taskset -c 0,1`) | 3002 s (50 min 02 s); tests 3002 s as .ci/run counts them | 42 test binaries green (40 test files); rustup's cargo 1.95. The synthesized paths (signoff_synth) 199 s: 4 compact path decks 235 core-s, 84 stage-alone decks 282 core-s. The machine was loaded: binaries this issue did not touch took up to 1.5x their issue-8 time (the eight cells in cli.rs 1038 s, 836 s in a run of the same code an hour earlier, 687 s at issue 8; faults.rs 754 s against 566 s), and one CPU-bound process runs 3.1 to 4.8 s on different cores of the machine at the same moment |
| issue 20 (8e73ac1, the review commit) | 8 | 1356 s (22 min 36 s) | 42 test binaries green; the same loaded machine |
| issue 20 (e26d2e4, a4805ee + rustfmt) | 8 | 1252 s (20 min 52 s) | 42 test binaries green; signoff_synth 157 s (compact decks 305 core-s, stage-alone decks 378 core-s); the same loaded machine (cli.rs 292 s) |
| issue 8 (31d531d) | 2 (`taskset -c 0,1`) | 2034 s (33 min 54 s); tests 2034 s as .ci/run counts them | 39 test binaries green; the DC transfer in every characterisation (6 to 7 runs per state), signoff_dc 20 s (11 reference `.op` decks of the full model library), reference_dc 9 s, liberty_voltage 3 s; the eight cells in cli.rs 687 s, faults.rs 566 s (410 s at issue 21: the DC faults and its characterisations' DC rounds) |
| issue 8 (31d531d) | 8 | 753 s (12 min 33 s) | 39 test binaries green |
| issue 21 (ae8f688) | 2 (`taskset -c 0,1`) | 1797 s (29 min 57 s); tests 1798 s as .ci/run counts them | 37 test binaries green; rustup's cargo 1.95 (RUSTUP_HOME set by .ci/run); the reference deck (70 runs of the full model library) 201 s, the step check 207 s, the eight cells in cli.rs 640 s |
| issue 21 (ae8f688) | 8 | 484 s (8 min 04 s) | 37 test binaries green |
| issue 7 landed (65d7b4d) | 2 (`taskset -c 6,7`) | 1814 s (30.2 min) | 31 test binaries green, UNMET.md empty |
| issue 7 landed (65d7b4d) | as landed | 629 s (10.5 min) | the landing's own CI record; its note does not give the cores |
| issue 6 landed (39282e5) | 8 | 494 s (8.2 min) | 29 test binaries |
| issue 5 (334aaae) | 2 (`taskset -c 0,1`) | 23 min 52 s | 1080 s of the tests' 1432 s were the eight cells' characterisation |
| issue 5 landed | 8 | 6 min 57 s | 22 test binaries |

Latest on 2 cores: 45 min 37 s (issues 45-50, 39bc378); before it 48 min 03 s at cf407cc, 53 min 27 s at 742983f, 59 min 00 s (issues 38-42, 0e9a8e6); worst measured: 59 min 00 s (0e9a8e6) and 58 min 13 s (05e7b54) against the specification's 60 min; 50 min 34 s at issue 26 (c119da7), past the 30 minutes
the project aims at so that later work has room (the eight cells' whole characterisation in cli.rs and the faults are
most of it); 50 min 02 s at issue 20, 33 min 54 s at issue 8, 30.2 min at issue 7, 29 min 57 s at issue 21.
