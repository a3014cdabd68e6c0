# The accurate mode's remedies, case by case

Written by `tests/signoff_synth.rs`: |error| against ngspice of every committed path case (`tests/cases/paths.tsv`) and every synthesized path, per input edge, timed with no remedy (`sta`), each remedy alone, and the `accurate` mode. A remedy is kept in the `accurate` mode when no case's error (its larger edge) goes up and some case's goes down: `live_slews` and `causal_inputs` are; `state_caps` (a load pin whose cell's other inputs are constant takes the capacitance characterisation measured in that state, where it measured one: sensitised states only) raises rca4's and is not.

| case | input edge | sta | live_slews | causal_inputs | state_caps | accurate |
|---|---|---|---|---|---|---|
| synth.magcmp8 | rise | 72.395 % | 72.132 % | 3.928 % | 72.363 % | 3.283 % |
| synth.magcmp8 | fall | 8.601 % | 8.086 % | 8.601 % | 8.601 % | 8.086 % |
| synth.alu8 | rise | 95.454 % | 93.410 % | 6.097 % | 95.292 % | 3.860 % |
| synth.alu8 | fall | 4.434 % | 0.236 % | 4.434 % | 4.381 % | 0.236 % |
| synth.sub_cmp_sel16 | rise | 2.674 % | 1.586 % | 2.674 % | 2.631 % | 1.586 % |
| synth.sub_cmp_sel16 | fall | 3.028 % | 1.930 % | 3.028 % | 3.028 % | 1.930 % |
| inv_chain11 | rise | 0.333 % | 0.333 % | 0.333 % | 0.333 % | 0.333 % |
| inv_chain11 | fall | 0.404 % | 0.404 % | 0.404 % | 0.404 % | 0.404 % |
| mixed8 | rise | 1.766 % | 0.165 % | 1.766 % | 1.539 % | 0.165 % |
| mixed8 | fall | 2.255 % | 1.525 % | 2.255 % | 2.201 % | 1.525 % |
| rca4 | rise | 0.414 % | 0.688 % | 0.414 % | 3.975 % | 0.688 % |
| rca4 | fall | 1.558 % | 1.482 % | 1.558 % | 0.095 % | 1.482 % |
| xor_parity | rise | 0.019 % | 1.632 % | 0.019 % | 0.081 % | 1.632 % |
| xor_parity | fall | 7.351 % | 0.575 % | 7.351 % | 7.027 % | 0.575 % |
| when_pick | rise | 7.766 % | 2.395 % | 7.766 % | 7.766 % | 2.395 % |
| when_pick | fall | 9.101 % | 1.295 % | 9.101 % | 9.101 % | 1.295 % |
| inv_chain11_p1 | rise | 2.235 % | 2.235 % | 2.235 % | 2.235 % | 2.235 % |
| inv_chain11_p1 | fall | 0.101 % | 0.101 % | 0.101 % | 0.101 % | 0.101 % |
| mixed8_p1 | rise | 2.072 % | 0.147 % | 2.072 % | 1.865 % | 0.147 % |
| mixed8_p1 | fall | 2.103 % | 1.409 % | 2.103 % | 2.046 % | 1.409 % |
| mixed8_p1_nor | rise | 3.229 % | 1.265 % | 3.229 % | 2.998 % | 1.265 % |
| mixed8_p1_nor | fall | 6.907 % | 6.144 % | 6.907 % | 6.851 % | 6.144 % |
