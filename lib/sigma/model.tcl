namespace eval ::abmis::model {
    namespace path ::abmis
    namespace export curve node_values evaluate slope curvature equivalent_shift stream normals sample \
        group_moments moments first_order skewness_rule interpolate

    # Histogram bin, in sampling sigmas
    variable bin_width 0.01

    # A normal deviate from two 32-bit uniforms lies within 6.75 sigma, and
    # the equivalent shift of parallel members lies between their least and
    # greatest shift, so a histogram of this reach holds every draw.
    variable reach 7.0

    # Normals drawn at a time
    variable chunk 20000
}

# LINEAR SYSTEMS

# Gaussian elimination with partial pivoting
proc ::abmis::model::solve {matrix vector} {
    set count [llength $vector]
    for {set column 0} {$column < $count} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $count} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $matrix $pivot $column] == 0} {
            return -code error "abmis: model: the system of [llength $vector] nodes is singular at column $column"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $count} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / double([lindex $matrix $column $column])}]
            for {set other $column} {$other < $count} {incr other} {
                lset matrix $row $other [expr {[lindex $matrix $row $other] - $factor * [lindex $matrix $column $other]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set solution [lrepeat $count 0.0]
    for {set row [expr {$count - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set other [expr {$row + 1}]} {$other < $count} {incr other} {
            set sum [expr {$sum - [lindex $matrix $row $other] * [lindex $solution $other]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $solution
}

# Coefficients from the constant up of the polynomial through the points
proc ::abmis::model::polynomial {nodes values} {
    set matrix [lmap node $nodes {
        lmap power [range [llength $nodes]] {expr {double($node) ** $power}}
    }]
    return [solve $matrix $values]
}

# CURVES

# Curve values at the nodes, ln d(z) - ln d0, or d(z) - d0 for a curve in
# the delay itself, with the node at zero put in its place
proc ::abmis::model::node_values {nodes values nominal linear label} {
    finite [concat $values [list $nominal]] $label
    if {[llength $values] != [llength $nodes]} {
        return -code error "abmis: $label: [llength $values] values for the [llength $nodes] nodes [join $nodes {, }]"
    }
    set points [list [list 0.0 0.0]]
    foreach node $nodes value $values {
        if {$linear} {
            lappend points [list $node [expr {$value - $nominal}]]
            continue
        }
        if {$value <= 0 || $nominal <= 0} {
            return -code error "abmis: $label: a delay of [expr {$value <= 0 ? $value : $nominal}] s has no logarithm"
        }
        lappend points [list $node [expr {log($value) - log($nominal)}]]
    }
    set points [lsort -real -index 0 $points]
    return [list [lmap point $points {lindex $point 0}] [lmap point $points {lindex $point 1}]]
}

# The quartic through five nodes inside the outer ones, and beyond each
# outer node the quadratic through the three nodes on that side
proc ::abmis::model::curve {nodes values} {
    finite $nodes "curve nodes"
    finite $values "curve values"
    if {[llength $nodes] != 5 || [llength $values] != 5} {
        return -code error "abmis: model: a curve takes five nodes and five values, not [llength $nodes] and [llength $values]"
    }
    lassign $nodes outer_low inner_low middle inner_high outer_high
    if {!($outer_low < $inner_low && $inner_low < $middle && $middle < $inner_high && $inner_high < $outer_high)} {
        return -code error "abmis: model: the curve nodes [join $nodes {, }] do not rise"
    }
    return [dict create low $outer_low high $outer_high \
        inside [polynomial $nodes $values] \
        below [polynomial [lrange $nodes 0 2] [lrange $values 0 2]] \
        above [polynomial [lrange $nodes 2 4] [lrange $values 2 4]]]
}

proc ::abmis::model::evaluate {curve z} {
    if {$z < [dict get $curve low]} {
        lassign [dict get $curve below] b0 b1 b2
        return [expr {$b0 + $z * ($b1 + $z * $b2)}]
    }
    if {$z > [dict get $curve high]} {
        lassign [dict get $curve above] b0 b1 b2
        return [expr {$b0 + $z * ($b1 + $z * $b2)}]
    }
    lassign [dict get $curve inside] c0 c1 c2 c3 c4
    return [expr {$c0 + $z * ($c1 + $z * ($c2 + $z * ($c3 + $z * $c4)))}]
}

# Inner nodes of five
proc ::abmis::model::inner {nodes values} {
    return [list [lindex $nodes 1] [lindex $values 1] [lindex $nodes 2] [lindex $values 2] [lindex $nodes 3] [lindex $values 3]]
}

# First-order slope from the inner nodes, per step sigma
proc ::abmis::model::slope {nodes values} {
    lassign [inner $nodes $values] low f_low - - high f_high
    return [expr {($f_high - $f_low) / ($high - $low)}]
}

# Curvature from the inner nodes, per step sigma squared. The inner nodes
# lie symmetric about zero, where this is the coefficient c of f = b z +
# c z^2.
proc ::abmis::model::curvature {nodes values} {
    lassign [inner $nodes $values] low f_low middle f_middle high f_high
    set step [expr {0.5 * ($high - $low)}]
    if {abs($high + $low - 2.0 * $middle) > 1e-9 * $step} {
        return -code error "abmis: model: the inner nodes [format %g $low] and [format %g $high] do not lie symmetric about [format %g $middle]"
    }
    return [expr {($f_high + $f_low - 2.0 * $f_middle) / (2.0 * $step * $step)}]
}

# EQUIVALENT SHIFT

# The shift of one member that carries the current of n parallel members
# in weak inversion. sign is +1 where a positive delvto raises the
# threshold's magnitude, so the member whose shift times sign is lowest
# conducts most and pulls the equivalent towards its own shift.
proc ::abmis::model::equivalent_shift {shifts sign n_ut} {
    finite $shifts "equivalent shift"
    if {[llength $shifts] == 1} {
        return [expr {double([lindex $shifts 0])}]
    }
    if {$sign ni {1 -1}} {
        return -code error "abmis: model: sign $sign of parallel members is neither 1 nor -1"
    }
    if {![string is double -strict $n_ut] || !($n_ut > 0)} {
        return -code error "abmis: model: n U_T of '$n_ut' V is not above 0"
    }
    set scale [expr {$sign * double($n_ut)}]
    set exponents [lmap shift $shifts {expr {-$shift / $scale}}]
    set largest [tcl::mathfunc::max {*}$exponents]
    set sum 0.0
    foreach exponent $exponents {
        set sum [expr {$sum + exp($exponent - $largest)}]
    }
    return [expr {-$scale * ($largest + log($sum / [llength $shifts]))}]
}

# RANDOM STREAMS

# Start of a xoshiro128** stream for one seed and index, from four steps of
# splitmix64
proc ::abmis::model::stream {seed index} {
    foreach {value label} [list $seed seed $index "stream index"] {
        if {![string is entier -strict $value] || $value < 0 || $value >= 2 ** 31} {
            return -code error "abmis: model: $label '$value' is not a whole number from 0 to [expr {2 ** 31 - 1}]"
        }
    }
    set mask 0xFFFFFFFFFFFFFFFF
    set x [expr {($seed << 32) | $index}]
    set state {}
    foreach word {0 1 2 3} {
        set x [expr {($x + 0x9E3779B97F4A7C15) & $mask}]
        set z [expr {(($x ^ ($x >> 30)) * 0xBF58476D1CE4E5B9) & $mask}]
        set z [expr {(($z ^ ($z >> 27)) * 0x94D049BB133111EB) & $mask}]
        lappend state [expr {($z ^ ($z >> 31)) & 0xFFFFFFFF}]
    }
    return $state
}

# Standard normal deviates by the Box-Muller transform from two steps of
# xoshiro128**, or with a bin width their counts in bins about zero. The
# multiplications by 5 and 9 are shifts and adds, because Tcl multiplies
# words past 31 bits in arbitrary precision, ten times slower, and the two
# steps are written out, because a loop over them doubles the cost.
proc ::abmis::model::normals {name count {width 0}} {
    variable reach
    upvar 1 $name state
    lassign $state s0 s1 s2 s3
    set values {}
    set turn [expr {2.0 * acos(-1.0)}]
    set unit [expr {1.0 / 4294967296.0}]
    set scale [expr {$width > 0 ? 1.0 / $width : 1.0}]
    set offset [expr {$width > 0 ? int(ceil($reach / $width)) : 0}]
    set counts [expr {$width > 0 ? [lrepeat [expr {2 * $offset + 1}] 0] : {}}]
    for {set drawn 0} {$drawn < $count} {incr drawn 2} {
        set r [expr {(($s1 << 2) + $s1) & 0xFFFFFFFF}]
        set r [expr {(($r << 7) | ($r >> 25)) & 0xFFFFFFFF}]
        set first [expr {(($r << 3) + $r) & 0xFFFFFFFF}]
        set t [expr {($s1 << 9) & 0xFFFFFFFF}]
        set s2 [expr {$s2 ^ $s0}]
        set s3 [expr {$s3 ^ $s1}]
        set s1 [expr {$s1 ^ $s2}]
        set s0 [expr {$s0 ^ $s3}]
        set s2 [expr {$s2 ^ $t}]
        set s3 [expr {(($s3 << 11) | ($s3 >> 21)) & 0xFFFFFFFF}]

        set r [expr {(($s1 << 2) + $s1) & 0xFFFFFFFF}]
        set r [expr {(($r << 7) | ($r >> 25)) & 0xFFFFFFFF}]
        set second [expr {(($r << 3) + $r) & 0xFFFFFFFF}]
        set t [expr {($s1 << 9) & 0xFFFFFFFF}]
        set s2 [expr {$s2 ^ $s0}]
        set s3 [expr {$s3 ^ $s1}]
        set s1 [expr {$s1 ^ $s2}]
        set s0 [expr {$s0 ^ $s3}]
        set s2 [expr {$s2 ^ $t}]
        set s3 [expr {(($s3 << 11) | ($s3 >> 21)) & 0xFFFFFFFF}]

        set radius [expr {sqrt(-2.0 * log(($first + 0.5) * $unit)) * $scale}]
        set angle [expr {$turn * $second * $unit}]
        if {$width > 0} {
            set bin [expr {round($radius * cos($angle)) + $offset}]
            lset counts $bin [expr {[lindex $counts $bin] + 1}]
            if {$drawn + 1 < $count} {
                set bin [expr {round($radius * sin($angle)) + $offset}]
                lset counts $bin [expr {[lindex $counts $bin] + 1}]
            }
        } else {
            lappend values [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]
        }
    }
    set state [list $s0 $s1 $s2 $s3]
    if {$width > 0} {
        return $counts
    }
    return [lrange $values 0 [expr {$count - 1}]]
}

# SAMPLING

# Draws of one group's shift for each named sampling sigma, as shifts z in
# the group's step sigmas with their weights. Every member draws its own
# normal shift, the same normals serve every sigma, and a group of
# parallel members is read at its equivalent shift. The draws are counted
# in bins of width sampling sigmas, or kept one by one at width 0.
proc ::abmis::model::sample {group sigmas count seed index {width {}}} {
    variable bin_width
    variable reach
    variable chunk
    if {$width eq {}} {
        set width $bin_width
    }
    if {![string is entier -strict $count] || $count < 2} {
        return -code error "abmis: model: $count draws; at least two are needed"
    }
    if {![string is double -strict $width] || $width < 0} {
        return -code error "abmis: model: bin width '$width' is not a number of at least 0"
    }
    set name [dict get $group name]
    set step [dict get $group sigma]
    ::abmis::stats::positive [list $step] "group $name step sigma"
    ::abmis::stats::positive [dict values $sigmas] "group $name sampling sigmas"
    set members [llength [dict get $group members]]
    if {$members < 1} {
        return -code error "abmis: model: group $name has no members"
    }
    set state [stream $seed $index]
    set offset [expr {$width > 0 ? int(ceil($reach / $width)) : 0}]

    # A single member's normals serve every sigma
    if {$members == 1} {
        set drawn [normals state $count $width]
        foreach key [dict keys $sigmas] {
            set tallies($key) $drawn
        }
    } else {
        set sign [dict get $group sign]
        set n_ut [dict get $group n_ut]
        if {$sign ni {1 -1} || ![string is double -strict $n_ut] || !($n_ut > 0)} {
            return -code error "abmis: model: group $name of parallel members has sign '$sign' and n U_T '$n_ut'"
        }
        foreach key [dict keys $sigmas] {
            set tallies($key) [expr {$width > 0 ? [lrepeat [expr {2 * $offset + 1}] 0] : {}}]

            # Each member's current goes as exp(-rate u) for a normal u, which
            # stays finite while rate times the reach stays below 700.
            set rate($key) [expr {[dict get $sigmas $key] / ($sign * $n_ut)}]
            if {abs($rate($key)) * $reach > 700} {
                return -code error "abmis: model: group $name has a sigma of [dict get $sigmas $key] V against n U_T of $n_ut V,\
                    too far apart to weigh its members"
            }
        }
        set left $count
        while {$left > 0} {
            set now [expr {min($left, $chunk)}]
            set draws [normals state [expr {$now * $members}]]
            incr left -$now
            foreach key [dict keys $sigmas] {
                set factor $rate($key)
                set sum 0.0
                set member 0
                foreach draw $draws {
                    set sum [expr {$sum + exp(-$factor * $draw)}]
                    if {[incr member] == $members} {
                        set shift [expr {-log($sum / $members) / $factor}]
                        if {$width > 0} {
                            set bin [expr {round($shift / $width) + $offset}]
                            lset tallies($key) $bin [expr {[lindex $tallies($key) $bin] + 1}]
                        } else {
                            lappend tallies($key) $shift
                        }
                        set sum 0.0
                        set member 0
                    }
                }
            }
        }
    }

    # Distributions in step sigmas
    set result [dict create]
    dict for {key sigma} $sigmas {
        set ratio [expr {double($sigma) / $step}]
        set source $tallies($key)
        set zs {}
        set weights {}
        if {$width == 0} {
            set zs [lmap shift $source {expr {$shift * $ratio}}]
            set weights [lrepeat $count [expr {1.0 / $count}]]
        } else {
            set bin 0
            foreach tally $source {
                if {$tally} {
                    lappend zs [expr {($bin - $offset) * $width * $ratio}]
                    lappend weights [expr {double($tally) / $count}]
                }
                incr bin
            }
        }
        dict set result $key [dict create z $zs weights $weights ratio $ratio members $members]
    }
    return $result
}

# MOMENTS

# Mean and central moments of one group's curve over its distribution,
# and for a curve of ln d the means of exp(k f) for k = 1 to 3. The curve
# is written out here, since this loop runs for every bin, group, table
# point and table.
proc ::abmis::model::group_moments {curve distribution linear} {
    set low [dict get $curve low]
    set high [dict get $curve high]
    lassign [dict get $curve below] l0 l1 l2
    lassign [dict get $curve above] h0 h1 h2
    lassign [dict get $curve inside] c0 c1 c2 c3 c4
    set s1 0.0
    set s2 0.0
    set s3 0.0
    set e1 0.0
    set e2 0.0
    set e3 0.0
    foreach z [dict get $distribution z] weight [dict get $distribution weights] {
        if {$z < $low} {
            set f [expr {$l0 + $z * ($l1 + $z * $l2)}]
        } elseif {$z > $high} {
            set f [expr {$h0 + $z * ($h1 + $z * $h2)}]
        } else {
            set f [expr {$c0 + $z * ($c1 + $z * ($c2 + $z * ($c3 + $z * $c4)))}]
        }
        set part [expr {$weight * $f}]
        set s1 [expr {$s1 + $part}]
        set s2 [expr {$s2 + $part * $f}]
        set s3 [expr {$s3 + $part * $f * $f}]
        if {!$linear} {
            set e [expr {exp($f)}]
            set part [expr {$weight * $e}]
            set e1 [expr {$e1 + $part}]
            set e2 [expr {$e2 + $part * $e}]
            set e3 [expr {$e3 + $part * $e * $e}]
        }
    }
    set moments [dict create mean $s1 second [expr {$s2 - $s1 * $s1}] third [expr {$s3 - 3.0 * $s1 * $s2 + 2.0 * $s1 ** 3}]]
    if {!$linear} {
        dict set moments exp [list $e1 $e2 $e3]
    }
    return $moments
}

# Moments of a delay from its independent groups. Curves that add in ln d
# give E[d^k] = d0^k prod E[exp(k f)], and curves that add in d add their
# cumulants.
proc ::abmis::model::moments {nominal parts linear} {
    set mean 0.0
    set second 0.0
    set third 0.0
    set products {1.0 1.0 1.0}
    foreach part $parts {
        set mean [expr {$mean + [dict get $part mean]}]
        set second [expr {$second + [dict get $part second]}]
        set third [expr {$third + [dict get $part third]}]
        if {!$linear} {
            set products [lmap product $products e [dict get $part exp] {expr {$product * $e}}]
        }
    }
    if {$linear} {
        set skewness [expr {$second > 0 ? $third / $second ** 1.5 : 0.0}]
        return [dict create sigma [expr {sqrt($second)}] mean_shift $mean skewness $skewness]
    }

    # Ratios to the cube and square of E[d], which stay near one
    lassign $products p1 p2 p3
    set square [expr {$p2 / ($p1 * $p1) - 1.0}]
    set cube [expr {$p3 / ($p1 * $p1 * $p1) - 3.0 * $p2 / ($p1 * $p1) + 2.0}]
    set expected [expr {$nominal * $p1}]
    set skewness [expr {$square > 0 ? $cube / $square ** 1.5 : 0.0}]
    return [dict create sigma [expr {abs($expected) * sqrt(max($square, 0.0))}] sigma_ln [expr {sqrt($second)}] \
        mean_shift [expr {$expected - $nominal}] skewness $skewness]
}

# First-order sigma: each group's inner slope times its sampling sigma in
# step sigmas, over sqrt(n) for n parallel members, whose equivalent
# shift follows their mean to first order
proc ::abmis::model::first_order {slopes ratios members} {
    set sum 0.0
    foreach slope $slopes ratio $ratios count $members {
        set sum [expr {$sum + ($slope * $ratio) ** 2 / $count}]
    }
    return [expr {sqrt($sum)}]
}

# The skewness of d from samples has finite variance only while the third
# moment of exp(c z^2) has a finite second moment, for c below 1/12.
proc ::abmis::model::skewness_rule {curvatures limit} {
    finite $curvatures "skewness rule curvatures"
    foreach curvature $curvatures {
        if {!($curvature < $limit)} {
            return 0
        }
    }
    return 1
}

# SIGMA TABLES

# Bilinear interpolation in the index values, as OpenSTA reads a table
proc ::abmis::model::interpolate {slews loads values slew load} {
    finite [list $slew $load] "sigma table point"
    if {[llength $values] != [llength $slews]} {
        return -code error "abmis: sigma table: [llength $values] rows for [llength $slews] slews"
    }
    foreach row $values index [range [llength $values]] {
        if {[llength $row] != [llength $loads]} {
            return -code error "abmis: sigma table: row [expr {$index + 1}] has [llength $row] values for [llength $loads] loads"
        }
        finite $row "sigma table row [expr {$index + 1}]"
    }
    lassign [bracket $slews $slew slew] row low_weight
    lassign [bracket $loads $load load] column left_weight
    set a [lindex $values $row $column]
    set b [lindex $values $row $column+1]
    set c [lindex $values $row+1 $column]
    set d [lindex $values $row+1 $column+1]
    return [expr {$low_weight * ($left_weight * $a + (1.0 - $left_weight) * $b)
        + (1.0 - $low_weight) * ($left_weight * $c + (1.0 - $left_weight) * $d)}]
}

# Interval of an index and the weight of its lower end
proc ::abmis::model::bracket {axis value label} {
    finite $axis "sigma table ${label}s"
    set last [expr {[llength $axis] - 1}]
    if {$last < 1} {
        return -code error "abmis: sigma table: the $label axis has [llength $axis] values, at least two are needed"
    }
    set tolerance [expr {1e-9 * max(abs([lindex $axis 0]), abs([lindex $axis end]))}]
    if {$value < [lindex $axis 0] - $tolerance || $value > [lindex $axis end] + $tolerance} {
        return -code error "abmis: sigma table: $label $value lies outside the axis [lindex $axis 0] to [lindex $axis end]"
    }
    for {set index 0} {$index < $last - 1 && $value > [lindex $axis $index+1]} {incr index} {}
    set low [lindex $axis $index]
    set high [lindex $axis $index+1]
    if {!($high > $low)} {
        return -code error "abmis: sigma table: the $label axis does not rise at $low, $high"
    }
    return [list $index [expr {min(1.0, max(0.0, ($high - $value) / double($high - $low)))}]]
}
