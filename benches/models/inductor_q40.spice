* Off-chip series inductor, Q 40 at 915 MHz
.subckt inductor_q40 a b l=54n
L1 a mid {l}
R1 mid b {2*3.14159265*915e6*l/40}
.ends inductor_q40
