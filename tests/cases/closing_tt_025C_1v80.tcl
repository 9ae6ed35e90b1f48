# A closing slew of tt_025C_1v80, from reports/full_build.md
set result {corner tt_025C_1v80 vdd 1.80 slew 2.592e-9 reached 2.592e-9 rounds {} axis_end 2.7216e-9}
