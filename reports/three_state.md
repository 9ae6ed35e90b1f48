# Three-state disable entries

Written by make reports/three_state.md from build/nldm/ of run 'full build on 8 cores, 2026-12-22, commits b6b4f28 to 3823a86', the run that wrote liberty/.
Each block is the output of bin/abmis disable for one corner.

```
sky130_fd_sc_hd__einvp_1 tt_025C_1v80 three_state_disable cell_rise at 0.004279 ns, 98.26 fF: run 1.487 ns, hand 1.436 ns (threshold 0.6938 V, pull-up 163.2 kohm), 3.6% apart, limit 25%
  table entry at 0.004279 ns, measured at 0.5 fF and repeated along the load axis: 0.08041 ns
  cell_rise: 0 of 252 entries negative; least 0.04988 ns at 0.2134 ns, 0.5 fF
  cell_fall: 0 of 252 entries negative; least 0.2247 ns at 0.004279 ns, 0.5 fF
```

```
sky130_fd_sc_hd__einvp_1 tt_025C_0v90 three_state_disable cell_rise at 0.03541 ns, 80.89 fF: run 26.16 ns, hand 25.19 ns (threshold 0.6938 V, pull-up 3052 kohm), 3.8% apart, limit 25%
  table entry at 0.03541 ns, measured at 0.5 fF and repeated along the load axis: 1.402 ns
  cell_rise: 117 of 195 entries negative; least -29.49 ns at 79.96 ns, 0.5 fF
  cell_fall: 0 of 195 entries negative; least 6.344 ns at 0.03541 ns, 0.5 fF
```

```
sky130_fd_sc_hd__einvp_1 tt_025C_0v60 three_state_disable cell_rise at 3.281 ns, 72.23 fF: run 2384 ns, hand 2306 ns (threshold 0.6938 V, pull-up 3.082e+05 kohm), 3.4% apart, limit 25%
  table entry at 3.281 ns, measured at 0.5 fF and repeated along the load axis: 116.8 ns
  cell_rise: 140 of 266 entries negative; least -2508 ns at 6061 ns, 0.5 fF
  cell_fall: 0 of 266 entries negative; least 404.1 ns at 3.281 ns, 0.5 fF
```

