# Three-state disable entries

Written by make reports/three_state.md from build/nldm/ of run 'make all reports on 2026-12-20', the run that wrote liberty/.
Each block is the output of bin/abmis disable for one corner.

```
sky130_fd_sc_hd__einvp_1 tt_025C_1v80 three_state_disable cell_rise at 0.0153 ns, 99.28 fF: table 1.509 ns, hand 1.464 ns (threshold 0.6938 V, pull-up 164.4 kohm), 3.1% apart, limit 25%
  cell_rise: 0 of 143 entries negative; least 0.05033 ns at 0.153 ns, 0.5 fF
  cell_fall: 0 of 143 entries negative; least 0.2393 ns at 0.0153 ns, 0.5 fF
```

```
sky130_fd_sc_hd__einvp_1 tt_025C_0v90 three_state_disable cell_rise at 0.3762 ns, 79.95 fF: table 26.11 ns, hand 25.2 ns (threshold 0.6938 V, pull-up 3105 kohm), 3.6% apart, limit 25%
  cell_rise: 25 of 64 entries negative; least -13.21 ns at 37.62 ns, 0.5 fF
  cell_fall: 0 of 64 entries negative; least 6.752 ns at 0.3762 ns, 0.5 fF
```

