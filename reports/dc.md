# DC transfer: the CI sample

Breakdown variants are named stress scenarios applied to sky130 devices, not a claim about sky130 silicon.

- ngspice: ngspice-45 : Circuit level simulation program

Every curve is played back by the independent reference (`verify::reference::dc`: its own `.op` deck, the kit's full model library) at 10 inputs from a fixed seed between the sweep's points, at both rails, and around VIL and VIH: the slope of two `.op` runs 5 mV either side of the written point (and of points 15 mV away), and of two runs 0.5 mV either side, each read as the position where it reaches unity. `worst playback` is the largest difference over the curve, VOL, VOH, NML, NMH and the fine stencil's positions; `5 mV stencil` the position by the brief's stencil (both bound 15 mV, P6). On xor2_1's states whose gain climbs to hundreds within a few mV the 5 mV stencil reads a slope well above the derivative, so its unity point lies up to 14 mV from the written one while the fine stencil's lies within 0.4 mV. `tests/signoff_dc.rs` computes this page and fails when it differs.

| cell | variant | arc | VOL (V) | VOH (V) | VIL (V) | VIH (V) | NML (V) | NMH (V) | max gain | worst playback (mV) | 5 mV stencil (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_2 | fresh | A -> Y | 0.0000 | 1.8000 | 0.6959 | 0.8758 | 0.6959 | 0.9242 | 18.49 | 0.010 (vil_fine) | 0.282 (vih) |
| inv_2 | P1 on X0 | A -> Y | 0.1220 | 1.7570 | 0.6959 | 0.8817 | 0.5739 | 0.8753 | 18.45 | 0.003 (vih_fine) | 0.279 (vih) |
| inv_2 | P2 on X0 | A -> Y | 0.6213 | 1.7038 | 0.6612 | 0.8879 | 0.0399 | 0.8159 | 17.98 | 0.012 (curve) | 0.159 (vil) |
| inv_2 | P3 on X0 | A -> Y | 0.5774 | 1.4942 | 0.5635 | 0.8737 | -0.0139 | 0.6206 | 5.98 | 0.006 (curve) | 0.090 (vih) |
| inv_2 | N1 on X1 | A -> Y | 0.0367 | 1.3814 | 0.6903 | 0.8773 | 0.6535 | 0.5041 | 18.27 | 0.003 (vih_fine) | 0.282 (vih) |
| inv_2 | N2 on X1 | A -> Y | 0.0355 | 1.1062 | 0.7115 | 0.8869 | 0.6760 | 0.2193 | 18.19 | 0.003 (vih_fine) | 0.269 (vih) |
| inv_2 | N3 on X1 | A -> Y | 0.0278 | 0.9219 | 0.7264 | 0.8845 | 0.6986 | 0.0374 | 18.03 | 0.003 (vih_fine) | 0.272 (vih) |
| nand3_1 | fresh | A -> Y when B&C | 0.0000 | 1.8000 | 0.7075 | 0.8887 | 0.7075 | 0.9113 | 18.34 | 0.003 (vih_fine) | 0.261 (vih) |
| nand3_1 | fresh | B -> Y when A&C | 0.0000 | 1.8000 | 0.7238 | 0.8847 | 0.7238 | 0.9153 | 32.25 | 0.006 (curve) | 0.246 (vih) |
| nand3_1 | fresh | C -> Y when A&B | 0.0000 | 1.8000 | 0.7214 | 0.8804 | 0.7214 | 0.9196 | 35.16 | 0.020 (curve) | 0.230 (vih) |
| nand3_1 | P1 on X3 | A -> Y when B&C | 0.3686 | 1.7208 | 0.7067 | 0.8997 | 0.3381 | 0.8211 | 18.31 | 0.003 (curve) | 0.251 (vih) |
| nand3_1 | P1 on X3 | B -> Y when A&C | 0.3686 | 1.8000 | 0.7238 | 1.0499 | 0.3552 | 0.7501 | 19.68 | 0.003 (curve) | 0.172 (vil) |
| nand3_1 | P1 on X3 | C -> Y when A&B | 0.3686 | 1.8000 | 0.7214 | 1.0578 | 0.3529 | 0.7422 | 21.09 | 0.005 (curve) | 0.179 (vil) |
| xor2_1 | fresh | A -> X when !B | 0.0000 | 1.8000 | 0.7804 | 0.7985 | 0.7804 | 1.0015 | 526.63 | 0.231 (vih_fine) | 10.469 (vih) |
| xor2_1 | fresh | A -> X when B | 0.0000 | 1.8000 | 0.7116 | 0.8539 | 0.7116 | 0.9461 | 90.33 | 0.008 (curve) | 0.307 (vih) |
| xor2_1 | fresh | B -> X when !A | 0.0000 | 1.8000 | 0.7727 | 0.7981 | 0.7727 | 1.0019 | 342.50 | 0.101 (vih_fine) | 6.677 (vih) |
| xor2_1 | fresh | B -> X when A | 0.0000 | 1.8000 | 0.6935 | 0.8576 | 0.6935 | 0.9424 | 30.10 | 0.005 (curve) | 0.323 (vih) |
| xor2_1 | N1 on X4 | A -> X when !B | 0.0000 | 1.8000 | 0.7829 | 0.7992 | 0.7829 | 1.0008 | 533.80 | 0.257 (vih_fine) | 11.173 (vih) |
| xor2_1 | N1 on X4 | A -> X when B | 0.0033 | 1.2445 | 0.7035 | 0.8537 | 0.7002 | 0.3908 | 66.17 | 0.003 (curve) | 0.307 (vih) |
| xor2_1 | N1 on X4 | B -> X when !A | 0.0000 | 1.2445 | 0.7935 | 0.8069 | 0.7935 | 0.4376 | 293.27 | 0.346 (vil_fine) | 14.116 (vil) |
| xor2_1 | N1 on X4 | B -> X when A | 0.0033 | 1.8000 | 0.6935 | 0.8629 | 0.6903 | 0.9371 | 27.37 | 0.003 (vih_fine) | 0.327 (vih) |

![inv_2 A -> Y, fresh and the six levels](dc/inv_2__A_Y.svg)
