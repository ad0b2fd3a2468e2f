source [file join [file dirname [info script]] synthetic.tcl]

proc case {name} {
    file join $synthetic::cases $name
}

# REAL NGSPICE OUTPUT

test read-1.1 {header names become the keys in order} -body {
    dict keys [oscmeas::read [case ngspice_pair.txt]]
} -result {time vda vdb core_en vce_qa vce_qb vce_tail_a vce_tail_b}

test read-1.2 {every row is read, negative numbers included} -body {
    set waves [oscmeas::read [case ngspice_pair.txt]]
    list [llength [dict get $waves time]] [llength [dict get $waves vdb]] \
        [lindex [dict get $waves time] end] [lindex [dict get $waves vdb] end]
} -result {608 608 3e-10 -0.0260662512}

test read-1.3 {a missing column is an error} -body {
    oscmeas::column [oscmeas::read [case ngspice_pair.txt]] vdc
} -returnCodes error -result {waveform column vdc missing}

# FILES THAT MUST FAIL

test read-2.1 {missing file} -body {
    oscmeas::read [case no_such_file.txt]
} -returnCodes error -match glob -result {*no_such_file.txt: not found}

test read-2.2 {empty file} -body {
    oscmeas::read [case empty.txt]
} -returnCodes error -match glob -result {*empty.txt: empty}

test read-2.3 {missing header} -body {
    oscmeas::read [case no_header.txt]
} -returnCodes error -match glob -result {*no_header.txt: header missing*}

test read-2.4 {row with a field dropped} -body {
    oscmeas::read [case short_row.txt]
} -returnCodes error -match glob -result {*short_row.txt line 21: 7 fields, header has 8}

test read-2.5 {garbled number} -body {
    oscmeas::read [case garbled.txt]
} -returnCodes error -match glob -result {*garbled.txt line 21: field "4.47818568e-O1" is not a finite number}

test read-2.6 {nan is not a number} -body {
    oscmeas::read [case nan_field.txt]
} -returnCodes error -match glob -result {*nan_field.txt line 21: field "nan" is not a finite number}

test read-2.7 {time going backwards} -body {
    oscmeas::read [case backwards.txt]
} -returnCodes error -match glob -result {*backwards.txt line 22: time 6.14000000e-12 does not increase}

test read-2.8 {too few rows} -body {
    oscmeas::read [case few_rows.txt]
} -returnCodes error -match glob -result {*few_rows.txt: 3 rows, at least 8 needed}

test read-2.9 {run cut off in the middle of a row} -body {
    oscmeas::read [case truncated.txt]
} -returnCodes error -match glob -result {*truncated.txt line 301: 4 fields, header has 8}

test read-2.10 {repeated time point} -setup {
    set path [synthetic::write repeated_time.txt [dict create time {0 1 2 2 3 4 5 6 7 8} vda {0 1 2 3 4 5 6 7 8 9}]]
} -body {
    oscmeas::read $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*line 5: time*does not increase}

cleanupTests
