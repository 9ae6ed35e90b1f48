# Three-state disable entries

Written by make reports/three_state.md from build/nldm/ of run 'full build on 8 cores, 2026-12-21, commits 1e5c356 to 5c4b09b', the run that wrote liberty/.
Each block is the output of bin/abmis disable for one corner.

```
sky130_fd_sc_hd__einvp_1 tt_025C_1v80 three_state_disable cell_rise at 0.004279 ns, 97.61 fF: run 1.488 ns, hand 1.438 ns (threshold 0.6938 V, pull-up 164.3 kohm), 3.5% apart, limit 25%
  table entry at 0.004279 ns, measured at 0.5 fF and repeated along the load axis: 0.08099 ns
  cell_rise: 0 of 252 entries negative; least 0.05033 ns at 0.2122 ns, 0.5 fF
  cell_fall: 0 of 252 entries negative; least 0.2262 ns at 0.004279 ns, 0.5 fF
```

```
sky130_fd_sc_hd__einvp_1 tt_025C_0v90 three_state_disable cell_rise at 0.03529 ns, 79.58 fF: run 26.2 ns, hand 25.22 ns (threshold 0.6938 V, pull-up 3102 kohm), 3.9% apart, limit 25%
  table entry at 0.03529 ns, measured at 0.5 fF and repeated along the load axis: 1.426 ns
  cell_rise: 78 of 143 entries negative; least -29.07 ns at 79.22 ns, 0.5 fF
  cell_fall: 0 of 143 entries negative; least 6.446 ns at 0.03529 ns, 0.5 fF
```

