source [file join [file dirname [file normalize [info script]]] setup.tcl]

# POINT ROWS

proc point_file {text} {
    return [makeFile $text points.tcl]
}

set good_row {cell sky130_fd_sc_hd__einvp_1 corner tt_025C_0v90 arc {TE->Z three_state_disable when A} table cell_rise slew 2.786e-9 load 5e-16}

test rows-good {a whole row is read by its name} -body {
    set rows [::abmis::points::rows [point_file [list set points [list einvp.disable $good_row]]]]
    list [dict keys $rows] [dict get $rows einvp.disable slew]
} -cleanup {
    removeFile points.tcl
} -result {einvp.disable 2.786e-9}

test rows-missing-field {a row without its load fails naming it} -body {
    ::abmis::points::rows [point_file [list set points [list einvp.disable [dict remove $good_row load]]]]
} -cleanup {
    removeFile points.tcl
} -returnCodes error -match glob -result "*einvp.disable has no load"

test rows-garbled-slew {a slew that is no number, or 0, fails} -body {
    list [catch {::abmis::points::rows [point_file [list set points [list a [dict replace $good_row slew 2.7x]]]]} first] $first \
        [catch {::abmis::points::rows [point_file [list set points [list a [dict replace $good_row slew 0]]]]} second] $second
} -cleanup {
    removeFile points.tcl
} -match glob -result {1 {*a has the slew '2.7x', not a number above 0} 1 {*a has the slew '0', not a number above 0}}

test rows-table {a table name outside the four timing tables fails} -body {
    ::abmis::points::rows [point_file [list set points [list a [dict replace $good_row table ocv_sigma_cell_rise]]]]
} -cleanup {
    removeFile points.tcl
} -returnCodes error -match glob -result "*a names the table 'ocv_sigma_cell_rise'"

test rows-name {a name with a space fails} -body {
    ::abmis::points::rows [point_file [list set points [list {two words} $good_row]]]
} -cleanup {
    removeFile points.tcl
} -returnCodes error -match glob -result "*'two words' is no point name*"

test rows-none {a file without points, or with an empty list, fails} -body {
    list [catch {::abmis::points::rows [point_file {set rows {}}]} first] $first \
        [catch {::abmis::points::rows [point_file {set points {}}]} second] $second
} -cleanup {
    removeFile points.tcl
} -match glob -result {1 {*sets no points} 1 {*no list of names and rows}}

# VERDICT

test verdict-relative {past 5% and 2 ps misses, just inside 5% passes, in either sense} -body {
    lmap read {105.01e-12 104.99e-12 94.99e-12 95.01e-12} {dict get [::abmis::points::verdict $read 100e-12 0.05 2e-12] missed}
} -result {1 0 1 0}

test verdict-floor {at a zero crossing 2.1 ps misses and 1.9 ps passes, in either sense} -body {
    lmap read {2.1e-12 1.9e-12 -2.1e-12 -1.9e-12} {dict get [::abmis::points::verdict $read 0 0.05 2e-12] missed}
} -result {1 0 1 0}

# The bound at -0.1746 ns is 5% of it, 8.73 ps, and the table lies 35.1 ps
# above, 4.02 times the bound.
test verdict-hand {the multiple is the difference over the larger limit, and the error keeps its sign} -body {
    set outcome [::abmis::points::verdict -0.1395e-9 -0.1746e-9 0.05 2e-12]
    list [format %.2f [dict get $outcome multiple]] [format %.4f [dict get $outcome error]] [dict get $outcome missed]
} -result {4.02 0.2010 1}

test verdict-garbled {a garbled run value fails} -body {
    ::abmis::points::verdict 1e-9 NaN 0.05 2e-12
} -returnCodes error -match glob -result "*not a finite number"

# LIBRARY READING

# A small library in ns and pF. The combinational table's entries all
# differ and follow no single bilinear function.
set library_text {/* small: a header comment
   over two lines */
library ("small") {
    time_unit : "1ns";
    capacitive_load_unit (1.0000000000, "pf");
    cell ("unit_cell") {
        pin ("Z") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                when : "TE";
                cell_rise ("del_1_3_3") {
                    index_1 ("0.1000000000, 0.2000000000, 0.4000000000");
                    index_2 ("0.0010000000, 0.0030000000, 0.0040000000");
                    values ("2.0, 5.0, 7.0", \
                        "3.0, 8.0, 11.0", \
                        "6.0, 13.0, 20.0");
                }
            }
            timing () {
                related_pin : "TE";
                timing_type : "three_state_disable";
                cell_rise ("del_1_2_2") {
                    index_1 ("0.1000000000, 0.4000000000");
                    index_2 ("0.0010000000, 0.0040000000");
                    values ("0.3, 0.3", \
                        "-0.2, -0.2");
                }
            }
        }
    }
}
}

proc library_file {text} {
    return [makeFile $text small.lib]
}

test read-table-units {index and values come back in seconds and farads} -body {
    set table [::abmis::liberty::read_table [library_file $library_text] unit_cell Z A combinational TE cell_rise]
    concat [dict get $table slews] [dict get $table loads] [lindex [dict get $table values] 2]
} -cleanup {
    removeFile small.lib
} -match close -result {1e-10 2e-10 4e-10 1e-15 3e-15 4e-15 6e-9 1.3e-8 2e-8}

# In the last interval of both axes, at a quarter of the slew interval and
# half the load interval: 0.75 (0.5 * 8 + 0.5 * 11) + 0.25 (0.5 * 13 + 0.5 * 20) ns
test read-table-last-interval {a point off the grid in the last interval of both axes reads bilinearly} -body {
    set table [::abmis::liberty::read_table [library_file $library_text] unit_cell Z A combinational TE cell_rise]
    ::abmis::nldm::interpolate [dict get $table slews] [dict get $table loads] [dict get $table values] 2.5e-10 3.5e-15
} -cleanup {
    removeFile small.lib
} -match close -result [expr {1e-9 * (0.75 * (0.5 * 8 + 0.5 * 11) + 0.25 * (0.5 * 13 + 0.5 * 20))}]

test read-table-disable {a disable group is found without when} -body {
    concat {*}[dict get [::abmis::liberty::read_table [library_file $library_text] unit_cell Z TE three_state_disable {} cell_rise] values]
} -cleanup {
    removeFile small.lib
} -match close -result {3e-10 3e-10 -2e-10 -2e-10}

test read-table-missing {a group or table the library lacks fails naming it} -body {
    set file [library_file $library_text]
    list [catch {::abmis::liberty::read_table $file unit_cell Z A combinational !TE cell_rise} group] $group \
        [catch {::abmis::liberty::read_table $file unit_cell Z A combinational TE cell_fall} table] $table
} -cleanup {
    removeFile small.lib
} -match glob -result {1 {*has no combinational group of unit_cell A->Z when '!TE'} 1 {*has no cell_fall table in the combinational group*}}

# The values statement starts on line 16 and runs over three lines.
test read-table-garbled {a garbled value fails with the line its statement starts on} -body {
    ::abmis::liberty::read_table [library_file [string map {"3.0, 8.0" "3.0, 8.x"} $library_text]] unit_cell Z A combinational TE cell_rise
} -cleanup {
    removeFile small.lib
} -returnCodes error -match glob -result "*small.lib line 16: '8.x' is not a number"

test statements-lines {comments go, continued lines join, and each statement keeps its first line} -body {
    ::abmis::liberty::statements "/* one\n two */ a : 1;\nb (\"x\", \\\n  \"y\"); /* three */\n\nc : 2;"
} -result {2 {a : 1;} 3 {b ("x",  "y");} 6 {c : 2;}}

test read-table-open-comment {a library that ends inside a comment fails} -body {
    ::abmis::liberty::read_table [library_file "$library_text\n/* left open"] unit_cell Z A combinational TE cell_rise
} -cleanup {
    removeFile small.lib
} -returnCodes error -match glob -result "*small.lib ends inside a comment"

test read-table-unclosed {a library that ends inside a group fails} -body {
    ::abmis::liberty::read_table [library_file [string range [string trimright $library_text] 0 end-1]] unit_cell Z A combinational TE cell_rise
} -cleanup {
    removeFile small.lib
} -returnCodes error -match glob -result "*ends inside the group library"

test read-table-units-missing {a library without a time unit fails} -body {
    ::abmis::liberty::read_table [library_file [string map {{time_unit : "1ns";} {}} $library_text]] unit_cell Z A combinational TE cell_rise
} -cleanup {
    removeFile small.lib
} -returnCodes error -match glob -result "*gives no time_unit"

test read-table-twice {two groups that both match fail} -body {
    set start [string first "            timing () \{" $library_text]
    set end [string first "            timing () \{" $library_text [expr {$start + 1}]]
    set block [string range $library_text $start [expr {$end - 1}]]
    set doubled [string range $library_text 0 [expr {$start - 1}]]$block[string range $library_text $start end]
    ::abmis::liberty::read_table [library_file $doubled] unit_cell Z A combinational TE cell_rise
} -cleanup {
    removeFile small.lib
} -returnCodes error -match glob -result "*holds two combinational groups of unit_cell A->Z when 'TE'"

test read-table-committed {the committed library of tt_025C_0v90 gives einvp_1's disable cell_rise at its first grid point} -body {
    set file [::abmis::liberty::committed_file tt_025C_0v90]
    set table [::abmis::liberty::read_table $file sky130_fd_sc_hd__einvp_1 Z TE three_state_disable {} cell_rise]
    set slew [lindex [dict get $table slews] 0]
    set load [lindex [dict get $table loads] 0]
    expr {[::abmis::nldm::interpolate [dict get $table slews] [dict get $table loads] [dict get $table values] $slew $load]
        == [lindex [dict get $table values] 0 0]}
} -result 1

cleanupTests
