# tests of the real-number model on written fits with known answers
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here check.tcl]
source [file join $root model model_fit.tcl]

set work [file join $root build model_test]
file delete -force $work
file mkdir $work
exec iverilog -g2012 -Pkahtra_model_tb.STEP=2.5e-6 -o $work/model.vvp \
    [file join $root model kahtra_model.sv] [file join $root model kahtra_model_tb.sv]

# runs the model at 100 Hz on a fit; returns its log, or an error
proc model_run {fit vdd vout} {
    global work here
    file copy -force [file join $here cases $fit] [file join $work fit.txt]
    set here_now [pwd]
    cd $work
    set failed [catch {exec vvp -n model.vvp +vdd=$vdd +fin=100 +vout=$vout +halfcycles=2 > model.log 2>@1} message]
    cd $here_now
    if {$failed} {
        error $message
    }
    return [file join $work model.log]
}

# a pump of R_OUT = k / (f C) = 1e12 ohm draws almost nothing, so the rail holds
# the peak and I_OUT = (5 * 0.6 - 1.0) / 1e12 = 2 pA over the second half-cycle
set iout [log_figure [model_run model_fit_known.txt 0.6 1.0] iout_ua]
check known_output [expr {abs($iout - 2e-6) < 0.01 * 2e-6}] "iout_ua $iout"
set iout [log_figure [model_run model_fit_known.txt 0.6 1.5] iout_ua]
check known_output_higher_vout [expr {abs($iout - 1.5e-6) < 0.01 * 1.5e-6}] "iout_ua $iout"
set iout [log_figure [model_run model_fit_faster.txt 0.6 1.0] iout_ua]
check twice_the_clock [expr {abs($iout - 4e-6) < 0.01 * 4e-6}] "iout_ua $iout"
set peak [log_figure [model_run model_fit_known.txt 0.6 1.0] rail_peak_v]
check rail_holds_the_peak [expr {abs($peak - 0.6) < 0.002}] "rail_peak_v $peak"

# k against the rail: interpolated between its points, held below the lowest
set iout [log_figure [model_run model_fit_k_table.txt 0.6 1.0] iout_ua]
check k_interpolated [expr {abs($iout - 2e-6 / 1.5) < 0.01 * 2e-6 / 1.5}] "iout_ua $iout"
set iout [log_figure [model_run model_fit_k_table.txt 0.45 1.0] iout_ua]
check k_held_below_lowest_point [expr {abs($iout - 1.25e-6) < 0.01 * 1.25e-6}] "iout_ua $iout"

# the lockout at V_OUT / 2 stops the pump on a 0.45 V rail, not on a 0.6 V one
set iout [log_figure [model_run model_fit_lockout.txt 0.45 1.0] iout_ua]
check lockout_stops_the_pump [expr {$iout == 0}] "iout_ua $iout"
set iout [log_figure [model_run model_fit_lockout.txt 0.6 1.0] iout_ua]
check lockout_lets_it_run [expr {abs($iout - 2e-6) < 0.01 * 2e-6}] "iout_ua $iout"

# a ring that never starts delivers nothing
set iout [log_figure [model_run model_fit_nostart.txt 0.6 1.0] iout_ua]
check no_start_gives_zero [expr {$iout == 0}] "iout_ua $iout"

# broken fits stop the model
check garbled_fit_fails [catch {model_run model_fit_garbled.txt 0.6 1.0}] "a garbled fit ran"
check fit_without_bridge_fails [catch {model_run model_fit_nobridge.txt 0.6 1.0}] "a fit without the bridge ran"
check negative_k_fails [catch {model_run model_fit_negative_k.txt 0.6 1.0}] "a k table with a negative point ran"
check fit_without_lockout_fails [catch {model_run model_fit_nolockout.txt 0.6 1.0}] "a fit without the lockout ran"
check missing_fit_fails [catch {
    file delete [file join $work fit.txt]
    cd $work
    exec vvp -n model.vvp +vdd=0.6 +fin=100 +vout=1.0 +halfcycles=2
}] "the model ran without a fit"
cd $here

finish
