# Three-state disable entries

Written by make reports/three_state.md from build/nldm/ of run 'full build of issue 9 on 8 cores, 2026-12-20', the run that wrote liberty/.
Each block is the output of bin/abmis disable for one corner.

```
sky130_fd_sc_hd__einvp_1 tt_025C_1v80 three_state_disable cell_rise at 0.0153 ns, 97.61 fF: table 1.485 ns, hand 1.44 ns (threshold 0.6938 V, pull-up 164.3 kohm), 3.1% apart, limit 25%
  cell_rise: 0 of 216 entries negative; least 0.05021 ns at 0.2041 ns, 0.5 fF
  cell_fall: 0 of 216 entries negative; least 0.2393 ns at 0.0153 ns, 0.5 fF
```

```
sky130_fd_sc_hd__einvp_1 tt_025C_0v90 three_state_disable cell_rise at 0.3762 ns, 79.58 fF: table 25.97 ns, hand 25.06 ns (threshold 0.6938 V, pull-up 3102 kohm), 3.6% apart, limit 25%
  cell_rise: 61 of 132 entries negative; least -29.07 ns at 79.22 ns, 0.5 fF
  cell_fall: 0 of 132 entries negative; least 6.753 ns at 0.3762 ns, 0.5 fF
```

