# DC transfer: the full job

Breakdown variants are named stress scenarios applied to sky130 devices, not a claim about sky130 silicon.

- `meltcalc dc --cell all --level all`: the eight cells fresh and at the six levels on their default devices, 56 variants, 357 arc states (outside CI)
- cold on 8 cores: 2196 ngspice runs, 1255.0 core-s CPU, 493 s elapsed (the machine also ran the test suite); every curve has both unity-gain points, its up and down sweeps agree within 15 uV (a21oi_2 N1 on X1), its points lie within 5 mV of each other, and its largest gain is 12 875 (fa_1 A -> SUM when !B&CIN)
- `tests/signoff_dc.rs` checks that the CI sample's rows (inv_2 fresh and the six levels, nand3_1 fresh and P1, xor2_1 fresh and N1) stand here as the sample gives them; every curve of the job is in the job's `dc.csv` and `dc_curves/`

| cell | variant | arc states | highest VOL (V) | lowest VOH (V) | lowest NML (V) | lowest NMH (V) | curves without unity gain |
|---|---|---|---|---|---|---|---|
| inv_2 | fresh | 1 | 0.0000 (A -> Y) | 1.8000 (A -> Y) | 0.6959 (A -> Y) | 0.9242 (A -> Y) | 0 |
| inv_2 | P1 on X0 | 1 | 0.1220 (A -> Y) | 1.7570 (A -> Y) | 0.5739 (A -> Y) | 0.8753 (A -> Y) | 0 |
| inv_2 | P2 on X0 | 1 | 0.6213 (A -> Y) | 1.7038 (A -> Y) | 0.0399 (A -> Y) | 0.8159 (A -> Y) | 0 |
| inv_2 | P3 on X0 | 1 | 0.5774 (A -> Y) | 1.4942 (A -> Y) | -0.0139 (A -> Y) | 0.6206 (A -> Y) | 0 |
| inv_2 | N1 on X1 | 1 | 0.0367 (A -> Y) | 1.3814 (A -> Y) | 0.6535 (A -> Y) | 0.5041 (A -> Y) | 0 |
| inv_2 | N2 on X1 | 1 | 0.0355 (A -> Y) | 1.1062 (A -> Y) | 0.6760 (A -> Y) | 0.2193 (A -> Y) | 0 |
| inv_2 | N3 on X1 | 1 | 0.0278 (A -> Y) | 0.9219 (A -> Y) | 0.6986 (A -> Y) | 0.0374 (A -> Y) | 0 |
| nand3_1 | fresh | 3 | 0.0000 (A -> Y when B&C) | 1.8000 (A -> Y when B&C) | 0.7075 (A -> Y when B&C) | 0.9113 (A -> Y when B&C) | 0 |
| nand3_1 | P1 on X3 | 3 | 0.3686 (A -> Y when B&C) | 1.7208 (A -> Y when B&C) | 0.3381 (A -> Y when B&C) | 0.7422 (C -> Y when A&B) | 0 |
| nand3_1 | P2 on X3 | 3 | 1.0719 (A -> Y when B&C) | 1.6166 (A -> Y when B&C) | -0.4433 (A -> Y when B&C) | 0.7574 (A -> Y when B&C) | 0 |
| nand3_1 | P3 on X3 | 3 | 1.2188 (A -> Y when B&C) | 1.2470 (A -> Y when B&C) | -0.5375 (A -> Y when B&C) | 0.4196 (A -> Y when B&C) | 0 |
| nand3_1 | N1 on X0 | 3 | 0.1612 (A -> Y when B&C) | 1.2445 (A -> Y when B&C) | 0.5473 (A -> Y when B&C) | 0.3530 (A -> Y when B&C) | 0 |
| nand3_1 | N2 on X0 | 3 | 0.1764 (A -> Y when B&C) | 0.9756 (A -> Y when B&C) | 0.5451 (C -> Y when A&B) | 0.0627 (A -> Y when B&C) | 0 |
| nand3_1 | N3 on X0 | 3 | 0.1433 (A -> Y when B&C) | 0.7842 (A -> Y when B&C) | 0.5782 (C -> Y when A&B) | -0.1235 (A -> Y when B&C) | 0 |
| nor2_4 | fresh | 2 | 0.0000 (A -> Y when !B) | 1.8000 (A -> Y when !B) | 0.6842 (B -> Y when !A) | 0.9376 (B -> Y when !A) | 0 |
| nor2_4 | P1 on X1 | 2 | 0.0686 (A -> Y when !B) | 1.7572 (A -> Y when !B) | 0.6201 (A -> Y when !B) | 0.8948 (B -> Y when !A) | 0 |
| nor2_4 | P2 on X1 | 2 | 0.3977 (A -> Y when !B) | 1.7046 (A -> Y when !B) | 0.2789 (A -> Y when !B) | 0.7949 (A -> Y when !B) | 0 |
| nor2_4 | P3 on X1 | 2 | 0.3131 (A -> Y when !B) | 1.5012 (A -> Y when !B) | 0.3095 (A -> Y when !B) | 0.5390 (A -> Y when !B) | 0 |
| nor2_4 | N1 on X2 | 2 | 0.0006 (A -> Y when !B) | 1.5062 (A -> Y when !B) | 0.5843 (B -> Y when !A) | 0.6540 (A -> Y when !B) | 0 |
| nor2_4 | N2 on X2 | 2 | 0.0018 (A -> Y when !B) | 1.2445 (A -> Y when !B) | 0.4672 (B -> Y when !A) | 0.3925 (A -> Y when !B) | 0 |
| nor2_4 | N3 on X2 | 2 | 0.0014 (A -> Y when !B) | 1.0773 (A -> Y when !B) | 0.3891 (B -> Y when !A) | 0.2275 (A -> Y when !B) | 0 |
| a21oi_2 | fresh | 5 | 0.0000 (A1 -> Y when A2&!B1) | 1.8000 (A1 -> Y when A2&!B1) | 0.6842 (B1 -> Y when A1&!A2) | 0.9314 (B1 -> Y when !A1&!A2) | 0 |
| a21oi_2 | P1 on X10 | 5 | 0.1979 (A1 -> Y when A2&!B1) | 1.7213 (A1 -> Y when A2&!B1) | 0.4975 (A1 -> Y when A2&!B1) | 0.7099 (B1 -> Y when A1&!A2) | 0 |
| a21oi_2 | P2 on X10 | 5 | 0.7877 (A1 -> Y when A2&!B1) | 1.6194 (A1 -> Y when A2&!B1) | -0.1204 (A1 -> Y when A2&!B1) | 0.7408 (A2 -> Y when A1&!B1) | 0 |
| a21oi_2 | P3 on X10 | 5 | 0.8230 (A1 -> Y when A2&!B1) | 1.2623 (A1 -> Y when A2&!B1) | -0.2200 (A1 -> Y when A2&!B1) | 0.4133 (B1 -> Y when !A1&A2) | 0 |
| a21oi_2 | N1 on X1 | 5 | 0.0020 (A1 -> Y when A2&!B1) | 1.3814 (A1 -> Y when A2&!B1) | 0.5285 (B1 -> Y when !A1&A2) | 0.5239 (A1 -> Y when A2&!B1) | 0 |
| a21oi_2 | N2 on X1 | 5 | 0.0062 (A1 -> Y when A2&!B1) | 1.1062 (A1 -> Y when A2&!B1) | 0.4032 (B1 -> Y when !A1&A2) | 0.2490 (A1 -> Y when A2&!B1) | 0 |
| a21oi_2 | N3 on X1 | 5 | 0.0051 (A1 -> Y when A2&!B1) | 0.9219 (A1 -> Y when A2&!B1) | 0.3072 (B1 -> Y when !A1&A2) | 0.0691 (A1 -> Y when A2&!B1) | 0 |
| o2bb2ai_1 | fresh | 12 | 0.0000 (A1_N -> Y when A2_N&B1&!B2) | 1.8000 (A1_N -> Y when A2_N&!B1&B2) | 0.7078 (B2 -> Y when A1_N&!A2_N&!B1) | 0.9359 (B2 -> Y when !A1_N&!A2_N&!B1) | 0 |
| o2bb2ai_1 | P1 on X9 | 12 | 0.2312 (B1 -> Y when !A1_N&!A2_N&!B2) | 1.7275 (A1_N -> Y when A2_N&!B1&B2) | 0.4767 (B2 -> Y when !A1_N&!A2_N&!B1) | 0.6989 (B2 -> Y when !A1_N&!A2_N&!B1) | 0 |
| o2bb2ai_1 | P2 on X9 | 12 | 0.7988 (B1 -> Y when !A1_N&!A2_N&!B2) | 1.6235 (A1_N -> Y when A2_N&!B1&B2) | -0.0888 (B2 -> Y when !A1_N&!A2_N&!B1) | 0.6006 (B1 -> Y when !A1_N&!A2_N&!B2) | 0 |
| o2bb2ai_1 | P3 on X9 | 12 | 0.9415 (B1 -> Y when !A1_N&!A2_N&!B2) | 1.2417 (A1_N -> Y when A2_N&!B1&B2) | -0.1674 (B2 -> Y when !A1_N&!A2_N&!B1) | 0.2832 (A1_N -> Y when A2_N&B1&B2) | 0 |
| o2bb2ai_1 | N1 on X1 | 12 | 0.1200 (A1_N -> Y when A2_N&!B1&B2) | 1.1123 (B1 -> Y when !A1_N&!A2_N&!B2) | 0.5892 (B2 -> Y when !A1_N&A2_N&!B1) | 0.2453 (B2 -> Y when !A1_N&!A2_N&!B1) | 0 |
| o2bb2ai_1 | N2 on X1 | 12 | 0.1265 (A1_N -> Y when A2_N&!B1&B2) | 0.8580 (B1 -> Y when !A1_N&!A2_N&!B2) | 0.6011 (B2 -> Y when !A1_N&!A2_N&!B1) | -0.0291 (B2 -> Y when !A1_N&!A2_N&!B1) | 0 |
| o2bb2ai_1 | N3 on X1 | 12 | 0.1014 (A1_N -> Y when A2_N&!B1&B2) | 0.6630 (B1 -> Y when !A1_N&!A2_N&!B2) | 0.6379 (B2 -> Y when !A1_N&A2_N&!B1) | -0.2193 (B2 -> Y when !A1_N&!A2_N&!B1) | 0 |
| mux2i_1 | fresh | 6 | 0.0000 (A1 -> Y when !A0&S) | 1.8000 (A0 -> Y when !A1&!S) | 0.6895 (A0 -> Y when A1&!S) | 0.9313 (A0 -> Y when !A1&!S) | 0 |
| mux2i_1 | P1 on X9 | 6 | 0.3019 (A0 -> Y when !A1&!S) | 1.6632 (A0 -> Y when !A1&!S) | 0.3877 (A1 -> Y when A0&S) | 0.7453 (A1 -> Y when A0&S) | 0 |
| mux2i_1 | P2 on X9 | 6 | 0.9866 (A0 -> Y when !A1&!S) | 1.4723 (A0 -> Y when !A1&!S) | -0.3674 (A0 -> Y when A1&!S) | 0.6047 (A1 -> Y when !A0&S) | 0 |
| mux2i_1 | P3 on X9 | 6 | 1.1057 (A0 -> Y when !A1&!S) | 0.9158 (A0 -> Y when A1&!S) | -0.3846 (A0 -> Y when A1&!S) | 0.0796 (A1 -> Y when !A0&S) | 0 |
| mux2i_1 | N1 on X2 | 6 | 0.1200 (A0 -> Y when !A1&!S) | 1.1123 (A0 -> Y when !A1&!S) | 0.5696 (A1 -> Y when A0&S) | 0.2396 (A0 -> Y when !A1&!S) | 0 |
| mux2i_1 | N2 on X2 | 6 | 0.1265 (A0 -> Y when !A1&!S) | 0.8580 (A0 -> Y when !A1&!S) | 0.5631 (A1 -> Y when A0&S) | -0.0385 (A0 -> Y when !A1&!S) | 0 |
| mux2i_1 | N3 on X2 | 6 | 0.1014 (A0 -> Y when !A1&!S) | 0.6630 (A0 -> Y when !A1&!S) | 0.5881 (A1 -> Y when A0&S) | -0.2278 (A0 -> Y when !A1&!S) | 0 |
| xor2_1 | fresh | 4 | 0.0000 (A -> X when B) | 1.8000 (A -> X when !B) | 0.6935 (B -> X when A) | 0.9424 (B -> X when A) | 0 |
| xor2_1 | P1 on X9 | 4 | 0.2027 (A -> X when B) | 1.7903 (A -> X when B) | 0.5090 (A -> X when B) | 0.8155 (B -> X when A) | 0 |
| xor2_1 | P2 on X9 | 4 | 0.8462 (A -> X when B) | 1.7038 (A -> X when B) | -0.1307 (A -> X when B) | 0.4008 (B -> X when A) | 0 |
| xor2_1 | P3 on X9 | 4 | 0.9085 (A -> X when B) | 1.4078 (A -> X when B) | -0.2190 (A -> X when B) | 0.3660 (B -> X when A) | 0 |
| xor2_1 | N1 on X4 | 4 | 0.0033 (A -> X when B) | 1.2445 (A -> X when B) | 0.6903 (B -> X when A) | 0.3908 (A -> X when B) | 0 |
| xor2_1 | N2 on X4 | 4 | 0.0108 (A -> X when B) | 0.9756 (A -> X when B) | 0.6828 (B -> X when A) | 0.1226 (A -> X when B) | 0 |
| xor2_1 | N3 on X4 | 4 | 0.0089 (A -> X when B) | 0.7842 (A -> X when B) | 0.6847 (B -> X when A) | -0.0592 (A -> X when B) | 0 |
| fa_1 | fresh | 18 | 0.0000 (A -> COUT when !B&CIN) | 1.8000 (A -> COUT when !B&CIN) | 0.7530 (CIN -> SUM when !A&!B) | 1.0028 (CIN -> SUM when A&B) | 0 |
| fa_1 | P1 on X24 | 18 | 0.0598 (B -> COUT when A&!CIN) | 1.7309 (A -> COUT when !B&CIN) | 0.6345 (B -> COUT when !A&CIN) | 0.9071 (B -> COUT when A&!CIN) | 0 |
| fa_1 | P2 on X24 | 18 | 0.5225 (A -> COUT when !B&CIN) | 1.6263 (A -> COUT when !B&CIN) | 0.2059 (B -> COUT when !A&CIN) | 0.6441 (CIN -> COUT when A&!B) | 0 |
| fa_1 | P3 on X24 | 18 | 0.7006 (A -> COUT when !B&CIN) | 1.2226 (A -> COUT when !B&CIN) | 0.0601 (B -> COUT when !A&CIN) | 0.2788 (A -> COUT when !B&CIN) | 0 |
| fa_1 | N1 on X25 | 18 | 0.0291 (B -> COUT when A&!CIN) | 1.3859 (A -> COUT when !B&CIN) | 0.7026 (B -> COUT when !A&CIN) | 0.5091 (B -> COUT when A&!CIN) | 0 |
| fa_1 | N2 on X25 | 18 | 0.0405 (A -> COUT when !B&CIN) | 1.1677 (A -> COUT when !B&CIN) | 0.6182 (B -> COUT when !A&CIN) | 0.3142 (B -> COUT when A&!CIN) | 0 |
| fa_1 | N3 on X25 | 18 | 0.0337 (A -> COUT when !B&CIN) | 0.9889 (A -> COUT when !B&CIN) | 0.6414 (B -> COUT when !A&CIN) | 0.1486 (B -> COUT when A&!CIN) | 0 |

