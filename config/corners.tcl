# Corners: name {process vdd temperature role sigma}
set corners {
    tt_025C_1v80 {process tt vdd 1.80 temperature 25 role kit sigma 0}
    tt_025C_0v90 {process tt vdd 0.90 temperature 25 role near_threshold sigma 1}
    tt_025C_0v60 {process tt vdd 0.60 temperature 25 role sub_threshold sigma 1}
}

# The kit ships no Liberty below 1.28 V.
set unlike_kit {near_threshold sub_threshold}
