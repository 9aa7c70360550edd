set top reset_register
set design [file join [file dirname [file normalize [info script]]] $top.v]
set storage_types {t:$_*FF* t:$_DLATCH* t:$_SR_* t:$*dff* t:$*dlatch* t:$sr t:$ff}

proc fail {message} {
    puts stderr "map.tcl: $message"
    exit 1
}

# Most yosys errors end the process with their own ERROR line, and only command errors reach this catch.
proc run {message args} {
    if {[catch {yosys {*}$args}]} {
        fail $message
    }
}

proc selected {option selection} {
    return [yosys tee -q -s result.string select $option {*}$selection]
}

proc count {selection} {
    return [lindex [selected -count $selection] 0]
}

# command line
if {$::argc < 3} {
    fail "usage: yosys -c synth/map.tcl -- LIBERTY NETLIST CELL... \[-unused CELL...\]"
}
lassign $::argv liberty netlist
set cells [lrange $::argv 2 end]
set split [lsearch -exact $cells -unused]
if {$split < 0} {
    set expected_cells $cells
    set unused_cells {}
} else {
    set expected_cells [lrange $cells 0 [expr {$split - 1}]]
    set unused_cells [lrange $cells [expr {$split + 1}] end]
}

# library cells
if {![file isfile $liberty]} {
    fail "Liberty file $liberty not found"
}

# yosys ends the process on a Liberty syntax error, so a child yosys parses the file first to report it here.
if {[catch {exec yosys -q -p "read_liberty -lib \"$liberty\"" 2>@1} output]} {
    regsub {\s*child process exited abnormally$} $output {} output
    fail "cannot read Liberty file $liberty: [string trim $output]"
}
yosys read_liberty -lib $liberty
set library_cells {}
foreach name [split [selected -list =A:blackbox] "\n"] {
    if {$name ne "" && [string first / $name] < 0} {
        lappend library_cells $name
    }
}
foreach cell [concat $expected_cells $unused_cells] {
    if {$cell ni $library_cells} {
        fail "$liberty has no cell $cell"
    }
}

# generic synthesis
run "cannot read $design" read_verilog $design
run "synthesis of $top failed" synth -flatten -top $top

# flip-flop mapping
run "dfflibmap cannot map the flip-flops of $top onto $liberty" dfflibmap -liberty $liberty

# remaining logic
run "abc failed on the logic of $top" abc -g AND,NAND,OR,NOR,XOR,XNOR,MUX
run "opt_clean failed" opt_clean

# unmapped storage
set unmapped [count $storage_types]
if {$unmapped > 0} {
    fail "$unmapped flip-flops or latches of $top left unmapped"
}

# cells outside the library
set foreign_selection {t:* t:$* %d}
foreach cell $library_cells {
    lappend foreign_selection t:$cell %d
}
set foreign [count $foreign_selection]
if {$foreign > 0} {
    fail "$foreign instances in $top are neither library cells nor generic gates"
}

# expected cells
foreach cell $expected_cells {
    if {[count [list t:$cell]] == 0} {
        fail "no instance of $cell in the mapped $top"
    }
}

# cells left unused
# dfflibmap skips a cell whose next_state selects between two pins, such as a scan flip-flop's,
# so an instance of such a cell means that Yosys has changed how it maps.
foreach cell $unused_cells {
    set used [count [list t:$cell]]
    if {$used > 0} {
        fail "$used instances of $cell in the mapped $top, which dfflibmap was expected to leave unused"
    }
}

# mapped netlist
run "cannot write $netlist" write_verilog -noattr $netlist
