namespace eval ::abmis::report {
    namespace export thresholds truth method_a method_b findings_text axes closing nldm disable paths budget response
}

# Cell name without the library prefix
proc ::abmis::report::short {cell} {
    return [string map {sky130_fd_sc_hd__ {}} $cell]
}

# STAGE TIME

# Budget table
proc ::abmis::report::budget {stages} {
    puts "| stage | sessions | core-minutes |"
    puts "|---|---|---|"
    set total 0.0
    set sessions 0
    set events {}
    set incomplete {}
    foreach stage $stages {
        set tally [::abmis::session::minutes $stage]
        puts [format "| %s | %d | %.2f |" $stage [dict get $tally sessions] [dict get $tally minutes]]
        set total [expr {$total + [dict get $tally minutes]}]
        incr sessions [dict get $tally sessions]
        lappend events {*}[dict get $tally events]
        lappend incomplete {*}[dict get $tally incomplete]
    }
    puts [format "| total | %d | %.2f |" $sessions $total]
    puts ""
    puts "At most [::abmis::session::at_once $events] sessions ran at once, on [::abmis::session::cores] cores."
    foreach folder $incomplete {
        puts "Not counted: $folder holds no complete run."
    }
}

# THRESHOLDS AND SUPPLIES

proc ::abmis::report::thresholds {stage} {
    dict with stage {}
    set criterion [::abmis::config::value devices threshold]
    puts [format "constant-current thresholds at VDS = %g V, %g A per square (section %s), and n U_T a decade below" \
        [dict get $criterion vds] [dict get $criterion current_per_square] $section]
    set values {}
    foreach result $thresholds slope $slopes {
        puts [format "  %-14s %5.2f/%-5.2f  %.4f V  n U_T %.2f mV" [dict get $result device] \
            [dict get $result width] [dict get $result length] [dict get $result threshold] [expr {1e3 * [dict get $slope n_ut]}]]
        lappend values [dict get $result threshold]
    }
    puts [format "largest threshold %.4f V: near-threshold supply %s V (rounded up to %g V)" \
        [tcl::mathfunc::max {*}$values] $near [dict get $rule near_round]]
    puts [format "sub-threshold supply %s V (%g of %s V, rounded down to %g V)" \
        $sub [dict get $rule sub_share] $near [dict get $rule sub_round]]
    if {![llength $problems]} {
        puts "corners follow the rule"
    }
}

# TRUTH BENCH

proc ::abmis::report::truth {results} {
    puts "truth bench: per-device sigma of delvto read back, with its [format %.0f [expr {100 * [dict get [lindex [dict values $results] 0] level]}]]% interval"
    dict for {job entry} $results {
        set sessions [dict get $entry sessions]
        puts [format "  %-15s %5s/%-5s %5d devices in %2d %-8s  sigma %7.3f mV (%.3f to %.3f)  mean %7.3f mV" \
            [dict get $entry device] [dict get $entry width] [dict get $entry length] [dict get $entry count] \
            $sessions [expr {$sessions == 1 ? "session" : "sessions"}] [expr {1e3 * [dict get $entry sigma]}] \
            [expr {1e3 * [dict get $entry low]}] [expr {1e3 * [dict get $entry high]}] [expr {1e3 * [dict get $entry mean]}]]
    }
}

# METHOD A

proc ::abmis::report::millivolts {value} {
    return [format %.2f [expr {1e3 * $value}]]
}

proc ::abmis::report::interval_text {entry} {
    lassign [dict get $entry interval] low high
    return "[millivolts [dict get $entry value]] ([millivolts $low] to [millivolts $high])"
}

# Method A tables
proc ::abmis::report::method_a {result} {
    set settings [dict get $result settings]
    set paper [dict get $settings paper]
    set runs [dict get $result runs]
    set reference [dict get $settings reference_current]

    puts "## Sigma VT at [format %g [expr {1e9 * $reference}]] nA per square, base bias"
    puts ""
    puts "Pair and device sigma are the paper's, sigma(x) over gm/ID. The kit-referred sigma divides by kappa as well. Intervals are 68%, from the chi-squared distribution. The truth ratio is the kit-referred sigma over the truth bench's, with its [format %.1f [expr {100 * [dict get $settings truth_level]}]]% interval from the F distribution for the run's pairs and the bench's devices at that size."
    puts ""
    puts "| run | pairs | gm/ID (1/V) | kappa | pair sigma (mV) | device sigma (mV) | kit-referred sigma (mV) | truth devices | truth (mV) | truth ratio | interval | check |"
    puts "|---|---|---|---|---|---|---|---|---|---|---|---|"
    dict for {run entry} $runs {
        set truth [dict get $entry truth]
        puts [format "| %s | %d | %.2f | %.4f | %s | %s | %s | %d | %s | %.3f | %.3f to %.3f | %s |" $run [dict get $entry pairs] \
            [dict get $entry gm_id] [dict get $entry kappa] [interval_text [dict get $entry sigma_pair]] \
            [interval_text [dict get $entry sigma_device]] [interval_text [dict get $entry sigma_kit]] [dict get $truth count] \
            [millivolts [dict get $truth sigma]] [dict get $truth ratio] [dict get $truth low] [dict get $truth high] \
            [expr {[dict get $truth passed] ? "pass" : "MISS"}]]
    }

    puts ""
    puts "## gm/ID against ngspice"
    puts ""
    puts "Our gm/ID, the second-order log derivative of the nominal sweep, against ngspice's gm/id of the same sweep, at the reading point of each device's smallest size. The limit is [format %.0f [expr {100 * [dict get $settings gm_id_limit]}]]%."
    puts ""
    puts "| device | size | ours (1/V) | ngspice (1/V) | difference | check |"
    puts "|---|---|---|---|---|---|"
    foreach check [dict get $result gm_id] {
        puts [format "| %s | %s/%s | %.3f | %.3f | %.2f%% | %s |" [dict get $check device] [dict get $check width] \
            [dict get $check length] [dict get $check ours] [dict get $check spice] [expr {100 * [dict get $check difference]}] \
            [expr {[dict get $check passed] ? "pass" : "MISS"}]]
    }

    puts ""
    puts "## Current mismatch and delta"
    puts ""
    puts "sigma(x) is the working quantity. sigma(delta) is the paper's, which saturates as 2 tanh(x/2) once sigma(x) nears one. The low-pass corner I0 fits sigma(x) = sigma0 (1 + I/I0)^(-1/2) above the leakage floor, with a jackknife interval over [dict get $settings jackknife_groups] groups of pairs. The paper found I0 between [format %g [expr {1e6 * [dict get $paper corner_low]}]] and [format %g [expr {1e6 * [dict get $paper corner_high]}]] uA per square."
    puts ""
    puts "| run | sigma(x) | sigma(delta) | delta over x | sigma0 | I0 (uA per square) | I0 interval | corner inside the data |"
    puts "|---|---|---|---|---|---|---|---|"
    dict for {run entry} $runs {
        set fit [dict get $entry lowpass]
        puts [format "| %s | %.4f | %.4f | %.3f | %.4f | %.4g | %.4g to %.4g | %s |" $run [dict get $entry sigma_x] \
            [dict get $entry sigma_delta] [expr {[dict get $entry sigma_delta] / [dict get $entry sigma_x]}] \
            [dict get $fit sigma0] [expr {1e6 * [dict get $fit corner]}] [expr {1e6 * [dict get $fit low]}] \
            [expr {1e6 * [dict get $fit high]}] [expr {[dict get $fit at_edge] ? "no" : "yes"}]]
    }

    puts ""
    puts "## Geometric and arithmetic mean current"
    puts ""
    puts "The current per square is the geometric mean current of both devices of every pair over W/L, which is the median device's current and the mean that gm/ID uses. The arithmetic mean of the same currents exceeds it wherever sigma(x) is large. A reading on the arithmetic mean therefore sits at a lower gate voltage, where the median current is smaller. Both means come from the same sessions, and the arithmetic columns are for comparison only. The ratio of the means is taken at the reading point, and the gate shift is the arithmetic reading's gate voltage less the geometric one's."
    puts ""
    puts "| run | arithmetic over geometric mean | median current where the arithmetic mean reads [format %g [expr {1e9 * $reference}]] nA (nA per square) | gate shift (mV) | I0 geometric (uA per square) | I0 arithmetic (uA per square) | kit-referred sigma geometric (mV) | kit-referred sigma arithmetic (mV) |"
    puts "|---|---|---|---|---|---|---|---|"
    dict for {run entry} $runs {
        set arithmetic [dict get $entry arithmetic]
        puts [format "| %s | %.3f | %.4g | %.1f | %.4g | %.4g | %s | %s |" $run [dict get $arithmetic ratio] \
            [expr {1e9 * [dict get $arithmetic current]}] [expr {1e3 * ([dict get $arithmetic voltage] - [dict get $entry voltage])}] \
            [expr {1e6 * [dict get $entry lowpass corner]}] [expr {1e6 * [dict get $arithmetic corner]}] \
            [millivolts [dict get $entry sigma_kit value]] [millivolts [dict get $arithmetic sigma_kit]]]
    }

    puts ""
    puts "## Sigma VT against current per square"
    puts ""
    puts "Device sigma VT (mV), the paper's quantity, at each decade of current per square above the leakage floor, base bias."
    puts ""
    set decades {}
    dict for {run entry} $runs {
        foreach decade [dict get $entry decades] {
            dict set decades [dict get $decade current] 1
        }
    }
    set columns [lsort -real [dict keys $decades]]
    puts "| run | [join [lmap current $columns {format "%g A" $current}] { | }] |"
    puts "|---|[string repeat ---| [llength $columns]]"
    dict for {run entry} $runs {
        set cells [lmap current $columns {
            set text {}
            foreach decade [dict get $entry decades] {
                if {[dict get $decade current] == $current} {
                    set text [millivolts [dict get $decade sigma_device]]
                }
            }
            expr {$text eq {} ? "below floor" : $text}
        }]
        puts "| $run | [join $cells { | }] |"
    }

    puts ""
    puts "## Bias sets"
    puts ""
    puts "Ratios of sigma(x) at the reading point to the base bias, with jackknife errors, and the same ratio of device sigma VT. The paper saw hardly any drain dependence and a mean worsening of [format %.0f [expr {100 * ([dict get $paper body_ratio] - 1)}]]% with 1 V of substrate bias."
    puts ""
    puts "| run | VDS (V) | VSB (V) | kind | sigma(x) ratio | error | sigma VT ratio |"
    puts "|---|---|---|---|---|---|---|"
    dict for {run entry} $runs {
        foreach ratio [dict get $entry ratios] {
            puts [format "| %s | %g | %g | %s | %.3f | %.4f | %.3f |" $run [dict get $ratio vds] [dict get $ratio vsb] \
                [dict get $ratio kind] [dict get $ratio ratio] [dict get $ratio error] [dict get $ratio vt_ratio]]
        }
    }

    puts ""
    puts "## Area scaling"
    puts ""
    puts "Slope of ln(kit-referred sigma) against ln(WL) over the study runs at the reading point, with its jackknife error, and each size's departure from the fitted line. 1/sqrt(WL) is a slope of [dict get $paper area_slope]."
    puts ""
    puts "| device | slope | error | departures |"
    puts "|---|---|---|---|"
    dict for {device entry} [dict get $result devices] {
        set area [dict get $entry area]
        puts [format "| %s | %.3f | %.3f | %s |" $device [dict get $area slope] [dict get $area error] \
            [join [lmap departure [dict get $area departures] {format "%s %+.1f%%" [lindex $departure 0] [expr {100 * [lindex $departure 1]}]}] {, }]]
    }

    puts ""
    puts "## Same-sample extraction"
    puts ""
    puts "Each pair's threshold difference inferred from x at the reading point, against the difference of the delvto values read back from the same two instances, in units of the read-back spread. The histogram counts pairs by the size of that error."
    puts ""
    set edges $::abmis::methoda::extraction_edges
    set bins [list "below [lindex $edges 0]"]
    foreach low [lrange $edges 0 end-1] high [lrange $edges 1 end] {
        lappend bins "$low to $high"
    }
    lappend bins "[lindex $edges end] and above"
    puts "| run | read-back spread (mV) | mean error | RMS error | largest error | [join $bins { | }] |"
    puts "|---|---|---|---|---|[string repeat ---| [llength $bins]]"
    dict for {run entry} $runs {
        set extraction [dict get $entry extraction]
        puts [format "| %s | %s | %+.4f | %.4f | %.4f | %s |" $run [millivolts [dict get $extraction spread]] \
            [dict get $extraction mean] [dict get $extraction rms] [dict get $extraction largest] \
            [join [dict get $extraction histogram] { | }]]
    }
}

proc ::abmis::report::method_a_document {result} {
    puts "# Method A"
    puts ""
    puts "Written by bin/abmis report method_a from build/methoda/result.tcl and build/truth/sigmas.tcl of run '[::abmis::liberty::run_name]'. Every figure below comes from that run's ngspice sessions."
    puts ""
    method_a $result
}

# METHOD B

proc ::abmis::report::estimate_text {entry {low sigma_low} {high sigma_high}} {
    if {[dict exists $entry reason]} {
        return "none: [dict get $entry reason]"
    }
    return [format "%.2f (%.2f to %.2f)" [expr {1e3 * [dict get $entry sigma]}] [expr {1e3 * [dict get $entry $low]}] \
        [expr {1e3 * [dict get $entry $high]}]]
}

proc ::abmis::report::plain_text {plain key} {
    if {[dict exists $plain reason]} {
        return [dict get $plain reason]
    }
    return [format [expr {$key eq "mean" ? "%+.2f" : "%.2f"}] [expr {1e3 * [dict get $plain $key]}]]
}

proc ::abmis::report::factors_text {factors} {
    return [join [lmap factor $factors {format "%s %.3f" [dict get $factor name] [dict get $factor ratio]}] {, }]
}

proc ::abmis::report::percent {share} {
    return [format %.0f [expr {100 * $share}]]
}

proc ::abmis::report::sizing_heading {sizing} {
    lassign [dict get $sizing n_size] nw nl
    lassign [dict get $sizing p_size] pw pl
    set text [format "### %s: %s %s/%s and %s %s/%s" [dict get $sizing name] [dict get $sizing n] $nw $nl [dict get $sizing p] $pw $pl]
    if {[dict get $sizing kind] eq "isolating"} {
        append text ", isolating the [expr {[dict get $sizing small] eq "n" ? "nMOS" : "pMOS"}]"
    }
    return $text
}

proc ::abmis::report::method_b {result} {
    set settings [dict get $result settings]
    set level [dict get $settings finding_level]

    puts "## Structures"
    puts ""
    puts "Each sizing holds [dict get $settings samples] structures with mismatch on. The gain AV is the slope of the nominal stage-two curve g where its output equals its input, and the operating-point gain is -(gm_n + gm_p)/(gds_n + gds_p) of the nominal structure. Weights are |dV1/d delvto| of the stage-one devices. Each sample is referred to stage two's input through the inverse of g, u = g^-1(V2) - g^-1(V1), as section III of the paper implies. A sample is clipped when V2 lies within [percent [dict get $settings rail_share]]% of the supply from a rail, and the censored fit then bounds its u at g^-1 of the window edge less g^-1(V1). The sample sigma, the half-normal sigma and the mean of u are formed where fewer than [percent [dict get $settings clip_limit]]% of samples clip. Offsets are in mV, with 68% intervals. The sample sigma of dV, the paper's raw quantity, is printed beside them. The tables show the supplies [join [lmap {rating step} [dict get $settings report_steps] {format "%g V apart on the %g V sweeps" $step $rating}] { and }]. The inversion uses every supply."
    puts ""
    puts "Four mixed sizings pair the small and large size of each type. Two isolating sizings a structure pair the small device of one type with a large partner of the other type, ns_pxl the small nMOS and nxl_ps the small pMOS."
    foreach sizing [dict get $result sizings] {
        puts ""
        puts [sizing_heading $sizing]
        puts ""
        puts "| VDD (V) | AV | AV operating point | wn | wp | clipped | censored fit of u | central fraction of u | sample sigma of u | half-normal sigma of u | mean u | sample sigma of dV |"
        puts "|---|---|---|---|---|---|---|---|---|---|---|---|"
        foreach point [::abmis::methodb::report_points [dict get $sizing points] [dict get $settings report_steps [dict get $sizing rating]]] {
            set plain [dict get $point plain]
            puts [format "| %.3f | %.2f | %.2f | %.3f | %.3f | %.1f%% | %s | %s | %s | %s | %s | %.2f |" [dict get $point supply] \
                [dict get $point gain] [dict get $point gain_operating] [dict get $point weight_n1] [dict get $point weight_p1] \
                [expr {100 * [dict get $point clipped]}] [estimate_text [dict get $point censored]] \
                [estimate_text [dict get $point central] low high] [plain_text $plain sigma] [plain_text $plain half_normal] \
                [plain_text $plain mean] [expr {1e3 * [dict get $point sigma_dv]}]]
        }
    }

    puts ""
    puts "## Isolating sizings"
    puts ""
    puts "The partner's share of the offset variance is (w sigma)^2 of the partner over the sum of both types, from the nominal weights and the sample sigma of the delvto that each transistor of the sizing drew, read back after the run. The largest share over the usable supplies is shown, and the check holds it below [percent [dict get $settings partner_share]]%. The small device's sigma VT comes from the isolating sizing alone, with the partner held at zero, and is compared with the truth bench. The read-back sigma of the small device in the same structures is printed beside it."
    puts ""
    puts "| sizing | small device | partner | partner's largest share | at VDD (V) | method B (mV) | truth bench (mV) | z | read-back (mV) | factors |"
    puts "|---|---|---|---|---|---|---|---|---|---|"
    foreach entry [dict get $result comparison isolating] {
        set share none
        set supply none
        if {[dict exists $entry share]} {
            set share [format "%.2f%%" [expr {100 * [dict get $entry share]}]]
            set supply [format %.3f [dict get $entry share_supply]]
        }
        if {[dict exists $entry recovered]} {
            set recovered [estimate_text [dict get $entry recovered] low high]
        } else {
            set recovered "none: [dict get $entry reason]"
        }
        if {[dict exists $entry truth]} {
            set truth [format "%.2f +- %.2f (%d devices)" [expr {1e3 * [dict get $entry truth sigma]}] \
                [expr {1e3 * [dict get $entry truth error]}] [dict get $entry truth count]]
            set z [format %+.2f [dict get $entry comparison z]]
            set factors [factors_text [dict get $entry factors]]
        } else {
            set truth [expr {[dict exists $entry truth_reason] ? [dict get $entry truth_reason] : "not compared"}]
            set z -
            set factors -
        }
        puts [format "| %s | %s | %s | %s | %s | %s | %s | %s | %.2f | %s |" [dict get $entry name] [dict get $entry label] \
            [dict get $entry partner] $share $supply $recovered $truth $z [expr {1e3 * [dict get $entry readback]}] $factors]
    }

    puts ""
    puts "## Inversion"
    puts ""
    puts "Device sigma VT from the weighted non-negative least squares over every usable supply of the six sizings of a structure, with 68% profile intervals. An isolating sizing carries only its small device. A beta entry is the combined current-factor sigma of one sizing, sqrt(sigma_beta_n^2 + sigma_beta_p^2), in percent. A sigma driven to zero is reported as zero with its bound."
    puts ""
    puts "Section IV of the paper holds the beta term of equation (9) only above VDD = VT0n + VT0p + 1 V, an overdrive of [format %g [dict get $settings beta_overdrive]] V, where V2 leaves the rails and the square-law terms of equation (6) hold. A supply below it enters with the beta term held at zero, and a sizing none of whose usable supplies reaches it has no beta unknown."
    dict for {structure inversion} [dict get $result inversions] {
        puts ""
        set held [dict get $inversion beta_held]
        set reached [expr {[llength [dict get $inversion unknowns]] > [llength [lsearch -all -inline -not [dict get $inversion unknowns] "beta *"]]}]
        if {[dict size $held] && !$reached} {
            set greatest [tcl::mathfunc::max {*}[lmap value [dict values $held] {expr {$value eq {} ? -Inf : $value}}]]
            puts [format "Beta cannot be recovered on %s. Its usable supplies reach an overdrive of at most %.2f V, below the %g V that section IV asks, so the VT sigmas come from the beta term held at zero." \
                $structure $greatest [dict get $settings beta_overdrive]]
        } elseif {[dict size $held]} {
            puts "$structure recovers beta where its supplies pass the condition. [join [lmap {sizing overdrive} $held {format "%s reaches %.2f V of overdrive at most and keeps its beta at zero." $sizing $overdrive}] { }]"
        } else {
            puts "$structure passes the condition at every sizing, so beta is recovered beside the VT sigmas. The kit has no current-factor mismatch, so these beta sigmas measure the method's error."
        }
        puts ""
        if {[dict exists $inversion reason]} {
            puts "$structure: no inversion, [dict get $inversion reason]."
            continue
        }
        puts "$structure: [dict get $inversion rows] supplies for [llength [dict get $inversion unknowns]] unknowns."
        puts ""
        puts "| unknown | sigma | interval |"
        puts "|---|---|---|"
        dict for {label entry} [dict get $inversion sigmas] {
            lassign [expr {[string match "beta *" $label] ? {100 %} : {1e3 mV}}] scale unit
            puts [format "| %s | %.3f %s%s | %.3f to %.3f |" $label [expr {$scale * [dict get $entry sigma]}] $unit \
                [expr {[dict get $entry at_zero] ? " (zero)" : ""}] [expr {$scale * [dict get $entry low]}] [expr {$scale * [dict get $entry high]}]]
        }
    }

    puts ""
    puts "## Method A against method B"
    puts ""
    puts "Every supply of a sizing reads the same structures, so each mixed sizing is compared once, at its highest usable supply, and each recovered size once a structure. The prediction takes method A's kit-referred sigmas through equation (9), from the 1000-pair cell runs where they exist and the 200-pair study runs elsewhere, with standard errors sigma/sqrt(2(n - 1)). z is the difference over the combined standard error, where method B's error is the side of its 68% interval that faces method A. A comparison beyond $level standard errors is a finding."
    puts ""
    puts "The factors split the ratio of method B to method A. method A is its prediction over the truth bench's. draws is the sample sigma of the offsets that the read-back delvto of the same structures give through the weights and (|AV| + 1)/|AV|, over the truth bench's prediction. referral is the slope of u on that linear offset over the samples inside the window. censoring is method B's fit over the referral times the linear offsets' sigma. For a recovered size, draws is the read-back sigma of the size over the truth bench's, and inversion is method B's over the read-back sigma. The cause of a finding is the factor furthest from one."
    puts ""
    puts "| sizing | VDD (V) | clipped | method B (mV) | method A prediction (mV) | pairs | B over A | z | factors |"
    puts "|---|---|---|---|---|---|---|---|---|"
    set compared 0
    set beyond 0
    foreach entry [dict get $result comparison offsets] {
        if {![dict exists $entry predicted]} {
            set supply -
            set measured -
            if {[dict exists $entry supply]} {
                set supply [format %.3f [dict get $entry supply]]
                set measured [estimate_text [dict get $entry measured] low high]
            }
            puts "| [dict get $entry name] | $supply | - | $measured | none: [dict get $entry reason] | - | - | - | - |"
            continue
        }
        incr compared
        incr beyond [dict get $entry comparison finding]
        puts [format "| %s | %.3f | %.1f%% | %s | %.2f +- %.2f | %s | %.3f | %+.2f | %s |" [dict get $entry name] [dict get $entry supply] \
            [expr {100 * [dict get $entry clipped]}] [estimate_text [dict get $entry measured] low high] \
            [expr {1e3 * [dict get $entry predicted sigma]}] [expr {1e3 * [dict get $entry predicted error]}] \
            [join [dict get $entry pairs] { and }] [expr {[dict get $entry measured sigma] / [dict get $entry predicted sigma]}] \
            [dict get $entry comparison z] [factors_text [dict get $entry factors]]]
    }
    puts ""
    puts "| structure | size | method B (mV) | method A (mV) | pairs | z | factors |"
    puts "|---|---|---|---|---|---|---|"
    foreach entry [dict get $result comparison sizes] {
        if {![dict exists $entry method_a]} {
            puts "| [dict get $entry structure] | [dict get $entry label] | [estimate_text [dict get $entry recovered] low high] | none: [dict get $entry reason] | - | - | - |"
            continue
        }
        incr compared
        incr beyond [dict get $entry comparison finding]
        puts [format "| %s | %s | %s | %.2f +- %.2f | %d | %+.2f | %s |" [dict get $entry structure] [dict get $entry label] \
            [estimate_text [dict get $entry recovered] low high] [expr {1e3 * [dict get $entry method_a sigma]}] \
            [expr {1e3 * [dict get $entry method_a error]}] [dict get $entry method_a count] [dict get $entry comparison z] \
            [factors_text [dict get $entry factors]]]
    }
    foreach entry [dict get $result comparison isolating] {
        if {[dict exists $entry comparison]} {
            incr compared
            incr beyond [dict get $entry comparison finding]
        }
    }
    puts ""
    puts "$beyond of $compared comparisons with method A and the truth bench lie beyond $level standard errors. reports/findings.md lists them with their causes."
}

proc ::abmis::report::findings_text {comparison} {
    set level [dict get $comparison level]
    set lines [list "# Findings" "" \
        "Comparisons of method B with method A and the truth bench that lie beyond $level combined standard errors, from method B's analysis in run '[::abmis::liberty::run_name]'. Each names as its cause the factor of reports/method_b.md that lies furthest from one. They do not gate CI." ""]
    set findings [dict get $comparison findings]
    if {![llength $findings]} {
        lappend lines "None."
    }
    foreach finding $findings {
        lappend lines "- $finding"
    }
    return [join $lines \n]\n
}

proc ::abmis::report::method_b_document {result} {
    puts "# Method B"
    puts ""
    puts "Written by bin/abmis report method_b from build/methodb/result.tcl of run '[::abmis::liberty::run_name]'. Every figure below comes from that run's ngspice sessions."
    puts ""
    method_b $result
}

# CHARACTERISATION

proc ::abmis::report::axes {result} {
    puts "[dict get $result cell] axes at [dict get $result corner] ([dict get $result vdd] V)"
    puts [format "  fanout-of-four transition %.4g ns, largest useful load %.4g fF, slew axis to %.4g ns" \
        [expr {1e9 * [dict get $result axes transition]}] [expr {1e15 * [dict get $result axes largest_load]}] \
        [expr {1e9 * [lindex [dict get $result axes slews] end]}]]
    dict for {pin value} [dict get $result pins] {
        puts [format "  pin %-4s capacitance %.4f fF (rise %.4f, fall %.4f)" $pin \
            [expr {1e15 * [dict get $value capacitance]}] [expr {1e15 * [dict get $value rise]}] [expr {1e15 * [dict get $value fall]}]]
    }
}

proc ::abmis::report::closing {result} {
    set opening [dict get $result opening]
    foreach round [dict get $opening rounds] {
        puts [format "  opening round at %.4g ns: least transition at the lightest load %s" [expr {1e9 * [dict get $round slew]}] \
            [join [lmap {cell value} [dict get $round transitions] {format "%s %.4g ns" [short $cell] [expr {1e9 * $value}]}] {, }]]
    }
    foreach round [dict get $result rounds] {
        puts [format "  closing round at %.4g ns: largest transition at the largest load %s" [expr {1e9 * [dict get $round slew]}] \
            [join [lmap {cell value} [dict get $round transitions] {format "%s %.4g ns" [short $cell] [expr {1e9 * $value}]}] {, }]]
    }
    puts [format "opening slew of %s: %.4g ns; every slew axis starts at %.4g ns or below" [dict get $result corner] \
        [expr {1e9 * [dict get $opening reached]}] [expr {1e9 * [dict get $opening axis_start]}]]
    puts [format "closing slew of %s: %.4g ns; every slew axis reaches %.4g ns" [dict get $result corner] \
        [expr {1e9 * [dict get $result slew]}] [expr {1e9 * [dict get $result axis_end]}]]
    set limits [dict get $result limits]
    puts [format "max_transition of %s: %.4g ns, %.4g times the fanout-of-four transition %.4g ns of %s" [dict get $result corner] \
        [expr {1e9 * [dict get $limits max_transition]}] [dict get $limits multiple] [expr {1e9 * [dict get $limits slew]}] \
        [short [dict get $limits cell]]]
}

proc ::abmis::report::nldm {result} {
    set cell [dict get $result cell]
    set corner [dict get $result corner]
    puts [format "%s at %s (%s V): %d timing groups on a %d by %d grid, slews to %.4g ns, loads to %.4g fF" $cell $corner \
        [dict get $result vdd] [llength [dict get $result arcs]] [llength [dict get $result slews]] [llength [dict get $result loads]] \
        [expr {1e9 * [lindex [dict get $result slews] end]}] [expr {1e15 * [lindex [dict get $result loads] end]}]]
    dict for {output pin} [dict get [::abmis::config::cell $cell] outputs] {
        puts [format "  %s: max_capacitance %.4g fF, where its transition reaches max_transition %.4g ns at an input slew of %.4g ns" \
            $output [expr {1e15 * [::abmis::nldm::max_capacitance $result $output]}] \
            [expr {1e9 * [dict get $result limits max_transition]}] [expr {1e9 * [dict get $result limits slew]}]]
    }
    lassign [disable_axis $result] disable_slews disable_rounds
    if {$disable_slews ne "none"} {
        puts [format "  disable tables: %d slews after %d rounds" $disable_slews $disable_rounds]
    }
    set steps [dict get $result steps]
    puts [format "  step check at %.4g ns: %d steps against %d, at most %.3f%% apart (%s of %s %s at %.4g fF)" \
        [expr {1e9 * [dict get $steps slew]}] [dict get $steps steps] [dict get $steps fine_steps] \
        [expr {100 * [dict get $steps difference]}] [dict get $steps quantity] [dict get $steps arc] [dict get $steps edge] \
        [expr {1e15 * [dict get $steps load]}]]
}

# POINT CHECK

proc ::abmis::report::points {result} {
    puts [format "points of %s against transistor runs; a miss lies past %.0f%% and %.3g ps" [dict get $result file] \
        [expr {100 * [dict get $result limit]}] [expr {1e12 * [dict get $result floor]}]]
    puts "| point | cell | corner | group | table | slew (ns) | load (fF) | steps | library (ns) | run (ns) | error (%) | multiple of the bound | verdict |"
    puts "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach point [dict get $result points] {
        set verdict [expr {[dict get $point missed] ? "miss" : "pass"}]
        if {[dict get $point listed]} {
            append verdict ", listed"
        }
        puts [format "| %s | %s | %s | %s | %s | %.4g | %.4g | %d | %.4g | %.4g | %+.2f | %.2f | %s |" [dict get $point name] \
            [short [dict get $point cell]] [dict get $point corner] [dict get $point arc] [dict get $point table] \
            [expr {1e9 * [dict get $point slew]}] [expr {1e15 * [dict get $point load]}] [dict get $point steps] \
            [expr {1e9 * [dict get $point table_value]}] [expr {1e9 * [dict get $point simulated]}] \
            [expr {100 * [dict get $point error]}] [dict get $point multiple] $verdict]
    }
}

# THREE-STATE DISABLE CHECK

proc ::abmis::report::disable {outcome} {
    puts [format "%s %s three_state_disable cell_rise at %.4g ns, %.4g fF: run %.4g ns, hand %.4g ns (threshold %.4f V, pull-up %.4g kohm), %.1f%% apart, limit %.0f%%" \
        [dict get $outcome cell] [dict get $outcome corner] [expr {1e9 * [dict get $outcome slew]}] [expr {1e15 * [dict get $outcome load]}] \
        [expr {1e9 * [dict get $outcome run]}] [expr {1e9 * [dict get $outcome hand]}] [dict get $outcome threshold] \
        [expr {1e-3 * [dict get $outcome pull]}] [expr {100 * [dict get $outcome error]}] [expr {100 * [dict get $outcome limit]}]]
    puts [format "  table entry at %.4g ns, measured at %.4g fF and repeated along the load axis: %.4g ns" \
        [expr {1e9 * [dict get $outcome slew]}] [expr {1e15 * [dict get $outcome table_load]}] [expr {1e9 * [dict get $outcome table]}]]
    dict for {name sign} [dict get $outcome signs] {
        lassign [dict get $sign least] value slew load
        puts [format "  %s: %d of %d entries negative; least %.4g ns at %.4g ns, %.4g fF" $name [dict get $sign negative] \
            [dict get $sign entries] [expr {1e9 * $value}] [expr {1e9 * $slew}] [expr {1e15 * $load}]]
    }
}

# FULL BUILD

# Run folder cost
proc ::abmis::report::folder_cost {stage unit} {
    return [::abmis::session::folder_cost [::abmis::session::folder $stage $unit]]
}

proc ::abmis::report::folder_span {stage unit} {
    return [::abmis::session::folder_span [::abmis::session::folder $stage $unit]]
}

proc ::abmis::report::full_build {corners cells} {
    puts "# Full build"
    puts ""
    puts "Written by bin/abmis report full_build from build/axes, build/closing and build/nldm of run '[::abmis::liberty::run_name]', the run that wrote liberty/."
    puts ""
    puts "## Opening and closing slews"
    puts ""
    puts "The opening slew comes from the runs of every cell at its lightest load, and the closing slew from those at its largest load. The latest axis start and the largest table transition are read from the final tables of the corner. max_transition is the corner's design rule on every pin."
    puts ""
    puts "| corner | opening slew (ns) | rounds | latest axis start (ns) | closing slew (ns) | rounds | slew axes reach (ns) | largest table transition (ns) | max_transition (ns) |"
    puts "|---|---|---|---|---|---|---|---|---|"
    set built [dict create]
    foreach corner $corners {
        dict set built $corner [built_cells $corner $cells]
    }
    foreach corner $corners {
        set closing [::abmis::nldm::load_closing $corner]
        set results [lmap cell [dict get $built $corner] {::abmis::nldm::load_result $corner $cell}]
        lassign [::abmis::liberty::largest_transition $results] reached
        set start [tcl::mathfunc::max {*}[lmap result $results {lindex [dict get $result slews] 0}]]
        puts [format "| %s | %.4g | %d | %.4g | %.4g | %d | %.4g | %.4g | %.4g |" $corner \
            [expr {1e9 * [dict get $closing opening reached]}] [llength [dict get $closing opening rounds]] [expr {1e9 * $start}] \
            [expr {1e9 * [dict get $closing slew]}] [llength [dict get $closing rounds]] [expr {1e9 * [dict get $closing axis_end]}] \
            [expr {1e9 * $reached}] [expr {1e9 * [dict get $closing limits max_transition]}]]
    }
    puts ""
    puts "## Cells"
    puts ""
    set counts [lmap corner $corners {
        set steps [dict get [::abmis::nldm::load_result $corner [lindex $cells 0]] steps]
        set text [format "%d against %d at %s" [dict get $steps steps] [dict get $steps fine_steps] $corner]
        foreach cell [lrange [dict get $built $corner] 1 end] {
            set own [dict get [::abmis::nldm::load_result $corner $cell] steps]
            if {[dict get $own steps] != [dict get $steps steps]} {
                append text [format " (%s %d against %d)" [short $cell] [dict get $own steps] [dict get $own fine_steps]]
            }
        }
        set text
    }]
    puts "The final grid is slews by loads after the between-point rounds. Disable tables take a slew axis of their own, refined in rounds of their own from the final one at the middles of its intervals, at the zero crossing of any interval that changes sign and where the delay equals half of the enable's full ramp. The step check is the largest difference of a delay or transition over every group between the corner's steps an edge and a finer run, at the smallest and the largest slew, [join $counts {, }]. A difference within [format %.3g [expr {1e12 * [::abmis::nldm::step_floor [::abmis::nldm::settings]]}]] ps counts as none, so a cell whose every difference lies within it shows 0. Sessions and core-minutes count the axes and table runs of the cell. The table wall time runs from the start of the cell's first table job to the end of its last, and it includes the waits for a free session while other cells of the build held the cores."
    puts ""
    set sessions 0
    set minutes 0.0
    puts "| cell | corner | groups | FO4 transition (ns) | largest load (fF) | final grid | rounds | disable slews | disable rounds | pairs left out | step check (%) | sessions | core-minutes | table wall (min) |"
    puts "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    set absent {}
    foreach corner $corners {
        foreach cell $cells {
            if {$cell ni [dict get $built $corner]} {
                lappend absent "[short $cell] at $corner"
                lassign [folder_cost axes $corner/$cell] axes_sessions axes_minutes
                incr sessions $axes_sessions
                set minutes [expr {$minutes + $axes_minutes}]
                continue
            }
            set result [::abmis::nldm::load_result $corner $cell]
            lassign [folder_cost axes $corner/$cell] axes_sessions axes_minutes
            lassign [folder_cost nldm $corner/$cell] table_sessions table_minutes
            set left [::abmis::liberty::excluded_pairs $result]
            lassign [disable_axis $result] disable_slews disable_rounds
            puts [format "| %s | %s | %d | %.4g | %.4g | %d by %d | %d | %s | %s | %s | %.3f | %d | %.2f | %.1f |" \
                [short $cell] $corner [llength [dict get $result arcs]] \
                [expr {1e9 * [dict get $result axes transition]}] [expr {1e15 * [dict get $result axes largest_load]}] \
                [llength [dict get $result slews]] [llength [dict get $result loads]] [llength [dict get $result rounds]] \
                $disable_slews $disable_rounds \
                [expr {[llength $left] ? [join $left {, }] : "none"}] [expr {100 * [dict get $result steps difference]}] \
                [expr {$axes_sessions + $table_sessions}] [expr {$axes_minutes + $table_minutes}] [folder_span nldm $corner/$cell]]
            incr sessions [expr {$axes_sessions + $table_sessions}]
            set minutes [expr {$minutes + $axes_minutes + $table_minutes}]
        }
        lassign [folder_cost closing $corner] closing_sessions closing_minutes
        incr sessions $closing_sessions
        set minutes [expr {$minutes + $closing_minutes}]
    }
    puts ""
    if {[llength $absent]} {
        puts "[join $absent {, }] [expr {[llength $absent] > 1 ? "have" : "has"}] no tables, and signoff/pending lists [expr {[llength $absent] > 1 ? "them" : "it"}] as left out of the library. The total below counts the axes runs, which the closing slews read."
        puts ""
    }
    puts [format "With the closing runs of every corner, the build ran %d sessions for %.1f core-minutes." $sessions $minutes]
}

# Slews and rounds of the disable tables, or none
proc ::abmis::report::disable_axis {result} {
    set rounds [dict get $result disable_rounds]
    if {![llength $rounds]} {
        return {none none}
    }
    return [list [llength [dict get [lindex $rounds end] slews]] [llength $rounds]]
}

# Cells with tables at a corner. A cell without them must stand on
# signoff/pending as left out of the corner's library.
proc ::abmis::report::built_cells {corner cells} {
    set left_out {}
    set built {}
    foreach cell $cells {
        if {![file exists [::abmis::nldm::result_file $corner $cell]]} {
            if {![llength $left_out]} {
                set left_out [::abmis::liberty::left_out $corner]
            }
            if {$cell in $left_out} {
                continue
            }
        }
        lappend built $cell
    }
    return $built
}

# KIT TABLES

proc ::abmis::report::reference_file {corner} {
    return [file join $::abmis::root build signoff abmis models reference.$corner.csv]
}

# Median of |own / kit - 1| for each cell, in percent, from the entries
# that signoff's reference check wrote when it compared the library with
# the kit's tables
proc ::abmis::report::kit_errors {file} {
    set lines [split [string trimright [::abmis::read_file $file] \n] \n]
    set columns {cell arc timing_type table index own_ps kit_ps}
    if {[split [lindex $lines 0] ,] ne $columns} {
        return -code error "abmis: report: $file: the header is not [join $columns ,]"
    }
    set errors [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        lassign $fields cell - - - - own kit
        if {[llength $fields] != [llength $columns] || ![string is double -strict $own] || ![string is double -strict $kit]
                || $kit == 0} {
            return -code error "abmis: report: $file line $number: '$line' is no entry"
        }
        dict lappend errors $cell [expr {100.0 * abs(double($own) / $kit - 1.0)}]
    }
    if {![dict size $errors]} {
        return -code error "abmis: report: $file holds no entry"
    }
    set medians [dict create]
    dict for {cell values} $errors {
        dict set medians $cell [list [llength $values] [::math::statistics::median $values]]
    }
    return $medians
}

proc ::abmis::report::kit_tables {corners} {
    puts "## Kit tables"
    puts ""
    puts "signoff's reference check compares the library with the kit's tables of the same corner and gates the median error of all entries. The table splits that median by cell, from the entries the check wrote to build/signoff/abmis/models."
    foreach corner $corners {
        puts ""
        puts "| cell | corner | entries | median error (%) |"
        puts "|---|---|---|---|"
        dict for {cell figures} [kit_errors [reference_file $corner]] {
            lassign $figures count median
            puts [format "| %s | %s | %d | %.2f |" [short $cell] $corner $count $median]
        }
    }
}

# TIMED PATHS

proc ::abmis::report::paths {result} {
    puts [format "timed paths at %s: OpenSTA on the merged library against ngspice on the kit's netlist, input transition %.4g ns, limit %.0f%%" \
        [dict get $result corner] [expr {1e9 * [dict get $result transition]}] [expr {100 * [dict get $result limit]}]]
    foreach path [dict get $result paths] {
        set line [format "  %-10s input %-4s output %-4s OpenSTA %9.4g ns  ngspice %9.4g ns  %+6.2f%% (limit %.0f%%)" \
            [dict get $path chain] [dict get $path edge] [dict get $path output] [expr {1e9 * [dict get $path sta]}] \
            [expr {1e9 * [dict get $path ngspice]}] [expr {100 * [dict get $path error]}] [expr {100 * [dict get $path limit]}]]
        if {[dict exists $path error_without]} {
            append line [format ", %+.2f%% without the three-state output capacitance" [expr {100 * [dict get $path error_without]}]]
        }
        puts $line
    }
    if {[dict exists $result three_state_bound]} {
        puts [format "  chains through a three-state output are held to %.0f%%: %s" \
            [expr {100 * [dict get $result three_state_bound limit]}] [dict get $result three_state_bound reason]]
    }
    dict for {name cells} [dict get $result left_out] {
        puts "  chain $name is not timed at [dict get $result corner]: its library leaves out [join $cells {, }], as signoff/pending lists"
    }
    puts [format "  worst path error at %s: %.2f%%" [dict get $result corner] [expr {100 * [dict get $result worst]}]]
}

proc ::abmis::report::paths_document {corners} {
    puts "# Timed paths and mapping"
    puts ""
    puts "Written by bin/abmis report paths from build/paths and build/mapping of run '[::abmis::liberty::run_name]'. OpenSTA times each chain on the committed merged library of its corner, and ngspice runs the same chain from the kit's cell netlist with the same input ramp. The last column times the chains through einvp_1 again on a scratch copy of the library without Z's pin capacitance."
    puts ""
    puts "## Chains"
    puts ""
    puts "Each stage names its cell, the pin the chain enters and the side inputs tied, with any extra load or wire capacitance on its output net."
    puts ""
    puts "| chain | input edges | stages |"
    puts "|---|---|---|"
    dict for {name chain} [dict get [::abmis::paths::settings] chains] {
        set stages [lmap stage [dict get $chain stages] {
            set text "[short [dict get $stage cell]] [dict get $stage pin]"
            if {[llength [dict get $stage ties]]} {
                append text " ([join [lmap {pin value} [dict get $stage ties] {string cat $pin = $value}] { }])"
            }
            if {[dict get $stage load] > 0} {
                append text [format " %.3g fF load" [expr {1e15 * [dict get $stage load]}]]
            }
            if {[dict get $stage wire] > 0} {
                append text [format " %.3g fF wire" [expr {1e15 * [dict get $stage wire]}]]
            }
            set text
        }]
        puts "| $name | [join [dict get $chain edges] { and }] | [join $stages {, }] |"
    }

    set bounds {}
    foreach corner $corners {
        set result [::abmis::config::read_result [::abmis::paths::result_file $corner] result "timed paths of $corner" "paths $corner"]
        puts ""
        puts "## $corner"
        puts ""
        puts [format "Input transition %.4g ns." [expr {1e9 * [dict get $result transition]}]]
        puts ""
        puts "| chain | input edge | output edge | OpenSTA (ns) | ngspice (ns) | error | limit | error without Z capacitance |"
        puts "|---|---|---|---|---|---|---|---|"
        foreach path [dict get $result paths] {
            set without -
            if {[dict exists $path error_without]} {
                set without [format %+.2f%% [expr {100 * [dict get $path error_without]}]]
            }
            puts [format "| %s | %s | %s | %.4g | %.4g | %+.2f%% | %.0f%% | %s |" [dict get $path chain] [dict get $path edge] \
                [dict get $path output] [expr {1e9 * [dict get $path sta]}] [expr {1e9 * [dict get $path ngspice]}] \
                [expr {100 * [dict get $path error]}] [expr {100 * [dict get $path limit]}] $without]
        }
        puts ""
        puts [format "The worst path error at %s is %.2f%%." $corner [expr {100 * [dict get $result worst]}]]
        dict for {name cells} [dict get $result left_out] {
            puts "Chain $name is not timed at $corner, since the corner's library leaves out [join [lmap cell $cells {short $cell}] {, }], which signoff/pending lists."
        }
        if {[dict exists $result three_state_bound]} {
            lappend bounds [dict get $result three_state_bound]
        }
    }

    puts ""
    puts "## Three-state chains"
    puts ""
    if {![llength [lsort -unique $bounds]]} {
        puts "Every chain is held to the specification's limit."
    }
    foreach bound [lsort -unique $bounds] {
        puts [format "Chains through a three-state output are held to %.0f%%. %s" [expr {100 * [dict get $bound limit]}] [dict get $bound reason]]
    }

    puts ""
    puts "## Mapping"
    puts ""
    puts "Yosys maps synth/adder.v onto the committed library of each corner and proves the mapped netlist equal to the RTL."
    puts ""
    puts "| corner | [join [lmap cell [dict keys [::abmis::config::value cells cells]] {short $cell}] { | }] | area (um2) | proof |"
    puts "|---|[string repeat ---| [llength [dict keys [::abmis::config::value cells cells]]]]---|---|"
    foreach corner $corners {
        set mapped [::abmis::config::read_result [::abmis::mapping::result_file $corner] result "mapping of $corner" "mapping $corner"]
        if {[dict exists $mapped left_out]} {
            puts "| $corner | [join [lmap cell [dict keys [::abmis::config::value cells cells]] {expr {$cell in [dict get $mapped left_out] ? {left out} : {-}}}] { | }] | - | not mapped: the library leaves out [join [lmap cell [dict get $mapped left_out] {short $cell}] {, }], which signoff/pending lists |"
            continue
        }
        set counts [lmap cell [dict keys [::abmis::config::value cells cells]] {
            expr {[dict exists $mapped cells $cell] ? [dict get $mapped cells $cell] : 0}
        }]
        puts [format "| %s | %s | %.4f | %s |" $corner [join $counts { | }] [dict get $mapped area] [dict get $mapped equivalence]]
    }
}

# RESPONSE CURVES

proc ::abmis::report::response {result} {
    set template [dict get $result template]
    puts [format "%s response at %s (%s V): %d device groups, %d points, steps at %s sigma" [dict get $result cell] \
        [dict get $result corner] [dict get $result vdd] [llength [dict get $result groups]] [llength [dict get $result points]] \
        [join [dict get $result nodes] {, }]]
    if {[dict exists $result selection]} {
        puts "  pin pair [dict get $result selection pair] at template point [dict get $result selection point] only"
    }
    puts [format "  sigma template: slews %s ns, loads %s fF" [join [lmap value [dict get $template slews] {format %.4g [expr {1e9 * $value}]}] {, }] \
        [join [lmap value [dict get $template loads] {format %.4g [expr {1e15 * $value}]}] {, }]]
    foreach sign [dict get $result signs] {
        puts [format "  a delvto step moves the threshold of %s %s/%s by %+.2f mV from %.4f V: sign %+d" [dict get $sign device] \
            [dict get $sign width] [dict get $sign length] [expr {1e3 * [dict get $sign shift]}] [dict get $sign threshold] [dict get $sign sign]]
    }
    puts [format "  %-6s %-14s %-10s %-22s %10s %5s %10s  %s" group device W/L members "sigma (mV)" sign "n U_T (mV)" "nominal delvto (mV)"]
    foreach group [dict get $result groups] {
        set nominal -
        if {[dict exists $group nominal_delvto]} {
            set nominal [join [lmap value [dict values [dict get $group nominal_delvto]] {format %.3f [expr {1e3 * $value}]}] {, }]
        }
        puts [format "  %-6s %-14s %-10s %-22s %10.3f %+5d %10.2f  %s" [dict get $group name] [dict get $group device] \
            [dict get $group width]/[dict get $group length] [join [dict get $group members] { }] [expr {1e3 * [dict get $group sigma]}] \
            [dict get $group sign] [expr {1e3 * [dict get $group n_ut]}] $nominal]
    }
    set check [dict get $result steps_check]
    puts [format "  step check at %.4g ns and %.4g fF, against that point alone in the same window: %d steps against %d, at most %.3f%% apart, limit %.2f%% (%s of %s %s, %s)" \
        [expr {1e9 * [dict get $check slew]}] [expr {1e15 * [dict get $check load]}] [dict get $check steps] [dict get $check fine_steps] \
        [expr {100 * [dict get $check difference]}] [expr {100 * [dict get $check limit]}] [dict get $check quantity] \
        [dict get $check arc] [dict get $check edge] [dict get $check copy]]
    response_curves $result
}

# The three groups that move each arc's delay most, at its validation point
# or else its first point, as ln(d/d0) at every node, or as the change in
# ps where a delay is not positive
proc ::abmis::report::response_curves {result} {
    set points [dict get $result points]
    set shown {}
    foreach point [concat [lsearch -all -inline -glob $points "* role validation *"] $points] {
        set key [list [dict get $point arc] [dict get $point edge]]
        if {$key in $shown} {
            continue
        }
        lappend shown $key
        set d0 [dict get $point delay]
        set changes {}
        dict for {group curves} [dict get $point steps] {
            set delays [dict get $curves delay]
            set logarithmic [expr {$d0 > 0 && [tcl::mathfunc::min {*}$delays] > 0 && [dict get $point timing_type] ne "three_state_disable"}]
            set values [lmap delay $delays {expr {$logarithmic ? log($delay / $d0) : 1e12 * ($delay - $d0)}}]
            lappend changes [list $group [expr {abs([lindex $values end] - [lindex $values 0])}] $values $logarithmic]
        }
        set text {}
        foreach change [lrange [lsort -real -decreasing -index 1 $changes] 0 2] {
            lassign $change group spread values logarithmic
            lappend text "$group [join [lmap value $values {format [expr {$logarithmic ? "%+.3f" : "%+.2f ps"}] $value}] { }]"
        }
        puts [format "  %s %s at %.4g ns, %.4g fF (%s): delay %.4g ns; %s" [dict get $point arc] [dict get $point edge] \
            [expr {1e9 * [dict get $point slew]}] [expr {1e15 * [dict get $point load]}] [dict get $point role] [expr {1e9 * $d0}] \
            [join $text {; }]]
    }
}

# DIRECT MONTE CARLO

proc ::abmis::report::direct {result} {
    puts [format "%s direct Monte Carlo at %s (%s V): %d copies a point, kit mismatch on, %d steps an edge" \
        [dict get $result cell] [dict get $result corner] [dict get $result vdd] [dict get $result copies] [dict get $result steps]]
    foreach point [dict get $result points] {
        set line [format "  %-38s %-4s %-7s %.4g ns, %.4g fF:" [dict get $point arc] [dict get $point edge] [dict get $point kind] \
            [expr {1e9 * [dict get $point slew]}] [expr {1e15 * [dict get $point load]}]]
        foreach quantity {delays transitions} {
            if {![dict exists $point $quantity]} {
                continue
            }
            set values [dict get $point $quantity]
            append line [format " %s mean %.4g ns, sigma %.4g ns;" [string range $quantity 0 end-1] \
                [expr {1e9 * [::math::statistics::mean $values]}] [expr {1e9 * [::abmis::stats::sigma $values]}]]
        }
        puts [string trimright $line {;}]
    }

    # Read-back shifts pooled over points
    set pooled [dict create]
    foreach point [dict get $result points] {
        dict for {member values} [dict get $point shifts] {
            dict lappend pooled $member {*}$values
        }
    }
    puts "  read-back delvto shift from nominal, every copy of every point:"
    dict for {member values} $pooled {
        puts [format "    %-4s nominal %8.3f mV  shift mean %7.3f mV  sigma %7.3f mV" $member \
            [expr {1e3 * [dict get $result nominal $member]}] [expr {1e3 * [::math::statistics::mean $values]}] \
            [expr {1e3 * [::abmis::stats::sigma $values]}]]
    }
}

# DELAY SIGMA

proc ::abmis::report::picoseconds {value} {
    return [format %.4g [expr {1e12 * $value}]]
}

# Least and greatest of a table, scaled
proc ::abmis::report::span {grid scale format} {
    set values [concat {*}$grid]
    return "[format $format [expr {$scale * [tcl::mathfunc::min {*}$values]}]] to [format $format [expr {$scale * [tcl::mathfunc::max {*}$values]}]]"
}

proc ::abmis::report::sigma {result} {
    puts [format "delay sigma of %s at %s (%s V): %d by %d template, %d draws a group in bins of %g sigma from seed %s; bound %.2f%% at %d copies and the %g%% level" \
        [dict get $result cell] [dict get $result corner] [dict get $result vdd] [llength [dict get $result template slews]] \
        [llength [dict get $result template loads]] [dict get $result draws] [dict get $result bin_width] [dict get $result seed] \
        [expr {100 * [dict get $result bound]}] [dict get $result copies] [expr {100 * [dict get $result level]}]]
    foreach group [dict get $result groups] {
        puts [format "  group %s: %s %s/%s, %d %s, step sigma %.3f mV, method A %.3f mV, truth bench %.3f mV" [dict get $group name] \
            [dict get $group device] [dict get $group width] [dict get $group length] [llength [dict get $group members]] \
            [expr {[llength [dict get $group members]] == 1 ? "member" : "members"}] [expr {1e3 * [dict get $group step]}] \
            [expr {1e3 * [dict get $group prediction]}] [expr {1e3 * [dict get $group truth]}]]
    }

    # Tables
    puts "tables: sampled moments on the template, first-order sigma from the inner nodes beside them"
    dict for {arc tables} [dict get $result tables] {
        dict for {name table} $tables {
            set ratios [lmap sampled [concat {*}[dict get $table [expr {[dict exists $table sigma_ln] ? "sigma_ln" : "values"}]]] \
                first [concat {*}[dict get $table first_order]] {expr {$first > 0 ? $sampled / $first : Inf}}]
            set line [format "  %s %s: sigma %s ps" $arc $name [span [dict get $table values] 1e12 %.4g]]
            if {[dict exists $table sigma_ln]} {
                append line [format ", sigma_ln %s against first order %s" [span [dict get $table sigma_ln] 1 %.4f] \
                    [span [dict get $table first_order] 1 %.4f]]
            } else {
                append line [format " in d against first order %s ps" [span [dict get $table first_order] 1e12 %.4g]]
            }
            set curvature [tcl::mathfunc::max {*}[concat {*}[dict get $table curvature]]]
            append line [format " (sampled over first order %s), mean shift %s ps, largest curvature %s" [span [list $ratios] 1 %.3f] \
                [span [dict get $table mean_shift] 1e12 %+.4g] \
                [expr {[dict exists $table sigma_ln] ? [format %.4f $curvature] : [format "%.4g ps" [expr {1e12 * $curvature}]]}]]
            if {[dict exists $table skewness]} {
                append line [format ", skewness %s" [span [dict get $table skewness] 1 %.3f]]
            } else {
                append line ", skewness left out: [dict get $table skewness_reason]"
            }
            puts $line
        }
    }

    # Arcs
    puts "arcs: written sigma against the control-variate Monte Carlo sigma_MC = s_MC x sigma_truth/s_draws, limit 1 +- [format %.4f [dict get $result bound]]"
    foreach entry [dict get $result arcs] {
        set line [format "  %s %s %s (%s point at %.4g ns, %.4g fF): written %s ps, sigma_MC %s ps (ratio %.3f)" \
            [dict get $entry arc] [dict get $entry edge] [dict get $entry quantity] [dict get $entry kind] \
            [expr {1e9 * [dict get $entry slew]}] [expr {1e15 * [dict get $entry load]}] [picoseconds [dict get $entry written]] \
            [picoseconds [dict get $entry sigma_mc]] [dict get $entry ratio]]
        if {[dict get $entry ratio_ln] ne {}} {
            append line [format ", ln %.4f against %.4f (ratio %.3f)" [dict get $entry written_ln] [dict get $entry sigma_mc_ln] \
                [dict get $entry ratio_ln]]
        }
        append line [format ", s_MC %s ps (%s to %s), s_draws/s_MC %.3f, correlation %.4f, mean shift written %s ps against Monte Carlo %s ps (control variate %s ps): %s" \
            [picoseconds [dict get $entry s_mc]] [picoseconds [dict get $entry s_mc_low]] [picoseconds [dict get $entry s_mc_high]] \
            [expr {[dict get $entry s_draws] / [dict get $entry s_mc]}] [dict get $entry correlation] \
            [format %+.4g [expr {1e12 * [dict get $entry mean_shift]}]] [format %+.4g [expr {1e12 * [dict get $entry mean_shift_mc]}]] \
            [format %+.4g [expr {1e12 * [dict get $entry mean_shift_cv]}]] [expr {[dict get $entry passed] ? "pass" : "MISS"}]]
        puts $line
    }

    # Classes
    dict for {class gate} [dict get $result classes] {
        set worst [dict get $gate worst]
        set noise [dict get $gate noise]
        puts [format "  class %s: mean ln(written/sigma_MC) %+.4f over %d arcs, limit +-%.4f: %s; worst %s %s %s at ratio %.3f" $class \
            [dict get $gate mean_ln] [dict get $gate arcs] [dict get $gate limit] [expr {[dict get $gate passed] ? "pass" : "MISS"}] \
            [dict get $worst arc] [dict get $worst edge] [dict get $worst quantity] [dict get $worst ratio]]
        puts [format "    noise at one sigma: method A %.2f%% at %d pairs, truth bench %.2f%% at %d devices, control variate %.2f%%, together %.2f%%, so the bound lies %.1f of them out" \
            [expr {100 * [dict get $noise method_a]}] [dict get $noise pairs] [expr {100 * [dict get $noise truth]}] [dict get $noise devices] \
            [expr {100 * [dict get $noise control]}] [expr {100 * [dict get $noise total]}] [dict get $noise margin]]
    }
    if {![llength [dict get $result missed]]} {
        puts "every arc passes the arc gate"
    }
    foreach miss [dict get $result missed] {
        set ratios [lmap {quantity pair} [dict get $miss ratios] {
            string cat $quantity " " [format %.3f [dict get $pair ratio]] \
                [expr {[dict get $pair ratio_ln] eq {} ? "" : [format " (ln %.3f)" [dict get $pair ratio_ln]]}]
        }]
        puts "arc gate missed by [dict get $miss arc] [dict get $miss edge] at ratios [join $ratios {, }]; its ocv tables [join [dict get $miss tables] { and }] are left out"
    }
}

# Committed delay-sigma report of the full build
proc ::abmis::report::sigma_document {corners cells} {
    puts "# Delay sigma"
    puts ""
    puts "Written by bin/abmis report sigma from build/sigma, build/response and build/direct of run '[::abmis::liberty::run_name]'. Every figure below comes from that run's ngspice sessions. The written sigma is read from each cell's 4 by 4 sigma table by bilinear interpolation, as OpenSTA reads it, and sigma_MC is the direct Monte Carlo's control-variate sigma."
    set results {}
    foreach corner $corners {
        foreach cell $cells {
            lappend results [::abmis::sigma::load_result $corner $cell]
        }
    }
    if {![llength $results]} {
        return -code error "abmis report sigma: no cell and corner named"
    }

    puts ""
    puts "## Class gates"
    puts ""
    puts [format "The mean of ln(written/sigma_MC) over a class's arcs must lie within +-ln(1 + %.4f). A miss fails CI." [dict get [lindex $results 0] bound]]
    puts ""
    puts "| cell | corner | class | arcs | mean ln(written/sigma_MC) | limit | verdict |"
    puts "|---|---|---|---|---|---|---|"
    foreach result $results {
        dict for {class gate} [dict get $result classes] {
            puts [format "| %s | %s | %s | %d | %+.4f | %.4f | %s |" [short [dict get $result cell]] [dict get $result corner] $class \
                [dict get $gate arcs] [dict get $gate mean_ln] [dict get $gate limit] [expr {[dict get $gate passed] ? "pass" : "MISS"}]]
        }
    }

    puts ""
    puts "## Arc gates"
    puts ""
    puts "Each arc's written sigma over sigma_MC must lie within 1 +- the bound, for the delay and for ln(delay), disable arcs for the delay only. s_draws/s_MC near one and a correlation near one show that the model follows the Monte Carlo copy by copy."
    puts ""
    puts "| cell | arc | edge | quantity | point | written (ps) | sigma_MC (ps) | ratio | ratio of ln | s_draws/s_MC | correlation | mean shift, model and Monte Carlo (ps) | verdict |"
    puts "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach result $results {
        foreach entry [dict get $result arcs] {
            puts [format "| %s | %s | %s | %s | %s at %.4g ns, %.4g fF | %s | %s | %.3f | %s | %.3f | %.4f | %+.4g, %+.4g | %s |" \
                [short [dict get $result cell]] [dict get $entry arc] [dict get $entry edge] [dict get $entry quantity] \
                [dict get $entry kind] [expr {1e9 * [dict get $entry slew]}] [expr {1e15 * [dict get $entry load]}] \
                [picoseconds [dict get $entry written]] [picoseconds [dict get $entry sigma_mc]] [dict get $entry ratio] \
                [expr {[dict get $entry ratio_ln] eq {} ? "-" : [format %.3f [dict get $entry ratio_ln]]}] \
                [expr {[dict get $entry s_draws] / [dict get $entry s_mc]}] [dict get $entry correlation] \
                [expr {1e12 * [dict get $entry mean_shift]}] [expr {1e12 * [dict get $entry mean_shift_mc]}] \
                [expr {[dict get $entry passed] ? "pass" : "MISS"}]]
        }
    }
    set missed [concat {*}[lmap result $results {
        lmap miss [dict get $result missed] {list [short [dict get $result cell]] [dict get $result corner] $miss}
    }]]
    puts ""
    if {![llength $missed]} {
        puts "Every arc passes its arc gate."
    } else {
        puts "These arcs miss their arc gate. Each keeps its NLDM tables, loses the ocv tables of its edge, and stands on signoff/pending with its ratios."
        puts ""
        foreach item $missed {
            lassign $item cell corner miss
            set ratios [lmap {quantity pair} [dict get $miss ratios] {
                string cat $quantity " " [format %.3f [dict get $pair ratio]] \
                    [expr {[dict get $pair ratio_ln] eq {} ? "" : [format " (ln %.3f)" [dict get $pair ratio_ln]]}]
            }]
            puts "- $cell $corner [dict get $miss arc] [dict get $miss edge]: [join $ratios {, }]"
        }
    }

    puts ""
    puts "## Where the curves bend"
    puts ""
    puts "The sampled sigma of ln(delay) over the first-order sigma from the inner nodes, across each table's 16 points, and the largest group curvature per sigma squared. A ratio away from one marks a curve that bends away from first order. Skewness is kept where every curvature lies below 1/12."
    puts ""
    puts "| cell | corner | table | sampled over first order | largest curvature | skewness |"
    puts "|---|---|---|---|---|---|"
    foreach result $results {
        dict for {arc tables} [dict get $result tables] {
            dict for {name table} $tables {
                set sampled [concat {*}[dict get $table [expr {[dict exists $table sigma_ln] ? "sigma_ln" : "values"}]]]
                set ratios [lmap value $sampled first [concat {*}[dict get $table first_order]] {
                    if {$first <= 0} continue
                    expr {$value / $first}
                }]
                set curvature [tcl::mathfunc::max {*}[concat {*}[dict get $table curvature]]]
                puts [format "| %s | %s | %s %s | %s | %s | %s |" [short [dict get $result cell]] [dict get $result corner] $arc $name \
                    [span [list $ratios] 1 %.3f] \
                    [expr {[dict exists $table sigma_ln] ? [format %.4f $curvature] : [format "%.4g ps" [expr {1e12 * $curvature}]]}] \
                    [expr {[dict exists $table skewness] ? [span [dict get $table skewness] 1 %.3f] : "left out"}]]
            }
        }
    }
}

# Cost of one pin pair at one template point, and the cell's whole
# response projected from it
proc ::abmis::report::response_cost {corner cell pair point} {
    set selection [dict create pair $pair point $point]
    set file [::abmis::response::result_file $corner $cell $selection]
    set result [::abmis::config::read_result $file result "response of $cell $pair at point $point" \
        "response $cell $corner -pair $pair -point $point"]
    set here [::abmis::session::folder response $corner/[file rootname [file tail $file]]]
    set parts [::abmis::response::part_minutes $here]
    set measured [llength [lsearch -all -index 1 [lmap entry [dict get $result points] {list x [dict get $entry role]}] template]]
    if {!$measured} {
        return -code error "abmis report: $file holds no template point"
    }
    set edges 0
    foreach arc [::abmis::arcs::derive [::abmis::config::cell $cell]] {
        incr edges [llength [dict get $arc cases]]
    }
    set template [expr {[::abmis::config::value sigma template_size] ** 2}]
    set total [expr {$edges * ($template + 1)}]
    set curves [expr {[dict get $parts curves] / $measured * $total}]
    set whole [expr {$curves + [dict get $parts "step check"] + [dict get $parts sign]}]
    puts "## Cost of [short $cell]'s response"
    puts ""
    puts [format "The response of %s %s at template point %s of %s took %.2f core-minutes of curves for %d edges, %.2f for the step check and %.2f for the sign session, retried sessions included. The cell has %d timing-group edges, each at %d template points and one validation point, so its whole response at %s would take about %.0f core-minutes, or %.0f minutes on 8 cores against the plan's 60, before any device group is dropped by the variance survey." \
        [short $cell] $pair $point $corner [dict get $parts curves] $measured [dict get $parts "step check"] [dict get $parts sign] \
        $edges $template $corner $whole [expr {$whole / 8.0}]]
}
