# Compact path decks against the whole netlist

Breakdown variants are named stress scenarios applied to sky130 devices, not a claim about sky130 silicon.

Written outside CI by `cargo run --release --example compact_vs_whole` (`examples/compact_vs_whole.rs`) at commit a4805ee. CI does not simulate the whole netlists: it only reads this committed report, whose rows `tests/signoff_synth.rs::compact_deck_equals_the_whole_netlist_as_reported` checks against the bound for every path it chooses.

Each synthesized case's chosen paths (`tests/signoff_synth.rs`) run in ngspice twice, the compact deck (the instances that drive or load a net switching with the path's input, the rest held at their levels, their loads outside the deck as pin caps) and the whole netlist (every instance, the same window). Bound: 0.5 %.

| case | path | input edge | compact (ns) | whole (ns) | difference | of the bound |
|---|---|---|---|---|---|---|
| magcmp8 | b[7] -> gt | rise | 0.46552 | 0.46553 | -0.001 % | 0.00 |
| magcmp8 | b[7] -> gt | fall | 0.55428 | 0.55588 | -0.288 % | 0.58 |
| alu8 | b[1] -> zero | rise | 0.79578 | 0.79572 | +0.007 % | 0.01 |
| alu8 | b[1] -> zero | fall | 1.23009 | 1.22929 | +0.065 % | 0.13 |
| sub_cmp_sel16 | b[2] -> y[1] | rise | 2.03250 | 2.03448 | -0.097 % | 0.19 |
| sub_cmp_sel16 | b[2] -> y[1] | fall | 1.53686 | 1.53844 | -0.103 % | 0.21 |
| sub_cmp_sel16 | a[2] -> y[1] | rise | 1.55715 | 1.55896 | -0.116 % | 0.23 |
| sub_cmp_sel16 | a[2] -> y[1] | fall | 1.97015 | 1.97354 | -0.172 % | 0.34 |

Worst 0.58 of the bound.
