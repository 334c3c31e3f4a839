# runs the stock flow on the counter in build/flow and prints its three figures
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow report.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

if {[info exists env(FLOW_HOME)]} {
    set flow_home $env(FLOW_HOME)
} else {
    set flow_home /opt/orfs/flow
}
if {![file isfile $flow_home/Makefile]} {
    fail "no OpenROAD-flow-scripts in $flow_home"
}

# a stale report must never stand in for this run
set work [file join $root build flow]
file delete -force $work
file mkdir $work
cd $work

# yosys-abc hangs with a long TMPDIR
set env(TMPDIR) /tmp
set make [list make -f $flow_home/Makefile DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work]

set start [clock seconds]
if {[catch {exec {*}$make finish >& make.log}]} {
    fail "the flow stopped; see [file join $work make.log]"
}
set seconds [expr {[clock seconds] - $start}]

# the flow's own Liberty and result paths for the check
if {[catch {exec {*}$make -s print-SLOW_LIB_FILES print-FAST_LIB_FILES print-RESULTS_DIR \
        print-SDC_FILE} printed]} {
    fail "can't read the flow's settings: $printed"
}
foreach line [split $printed \n] {
    if {[regexp {^(\w+): (.*)$} $line -> name value]} {
        set env($name) [string trim $value]
    }
}
foreach name {SLOW_LIB_FILES FAST_LIB_FILES RESULTS_DIR SDC_FILE} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "the flow gave no $name"
    }
}
set env(CHECK_DIR) [file join $work check]
file mkdir $env(CHECK_DIR)
if {[catch {exec openroad -no_init -exit [file join $root flow check.tcl] \
        >& [file join $env(CHECK_DIR) check.log]}]} {
    fail "the check of 6_final.odb stopped; see [file join $env(CHECK_DIR) check.log]"
}

if {[catch {flowreport::figures $env(CHECK_DIR)} figures]} {
    fail $figures
}
puts "flow finished in $seconds s"
foreach {name value} $figures {
    puts "$name = $value"
}
