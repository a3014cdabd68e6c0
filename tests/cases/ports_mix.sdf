// SDF written for tests/sta_ports.rs over tests/cases/ports_mix.v: each construct the
// delay calculator's SDF writer may use, with distinct invented delays (ns) so every annotation
// can be told apart. u1/x1 (xor2_1): COND with the Liberty sdf_cond (spaces or none) and
// posedge/negedge to reach one arc of a group, CONDELSE for the unconditioned groups;
// u1/g1: IOPATH without COND (every group A->Y); u1/i1: (min::max); u2: COND on B only and
// CONDELSE on C only (the other arcs keep their Liberty delays); u3: (min:typ:max);
// u4[0]: an escaped instance name.
(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "mix")
 (DIVIDER /)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__xor2_1")
  (INSTANCE u1/x1)
  (DELAY
   (ABSOLUTE
    (COND B == 1'b1 (IOPATH (posedge A) X (0.301) (0.302)))
    (COND B == 1'b1 (IOPATH (negedge A) X (0.303) (0.304)))
    (COND B==1'b0 (IOPATH A X (0.305:0.306:0.307) (0.308::0.309)))
    (CONDELSE (IOPATH (posedge A) X (0.311) (0.312)))
    (CONDELSE (IOPATH (negedge A) X (0.313) (0.314)))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__nand3_1")
  (INSTANCE u1/g1)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.201) (0.202))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__inv_2")
  (INSTANCE u1/i1)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.111::0.112) (0.113::0.114))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__nand3_1")
  (INSTANCE u2)
  (DELAY
   (ABSOLUTE
    (COND A == 1'b1 && C == 1'b1 (IOPATH B Y (0.401) (0.402)))
    (CONDELSE (IOPATH C Y (0.403) (0.404)))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__inv_2")
  (INSTANCE u3)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.05:0.06:0.07) (0.08:0.09:0.10))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__inv_2")
  (INSTANCE u4\[0\])
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.021) (0.022))
   )
  )
 )
)
