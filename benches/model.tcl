lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require kumra::bench
package require kumra::model
package require kumra::trim

set fitTemps {-20 0 27 60 90 125}
set checkTemps {-10 15 40 75 100 115}
set nodes {v(xdut.xbias.va) v(xdut.xbias.vb) v(xdut.xbias.ve)}
set meters {vout0#branch vout1#branch vout2#branch vout3#branch}

proc timed_sweep {session temps names} {
    set start [clock microseconds]
    set rows {}
    foreach temp $temps {
        lappend rows [kumra::ngspice::operate $session $temp $names]
    }
    return [list $rows [expr {([clock microseconds] - $start) * 1e-6}]]
}

kumra::bench::main {
    set folder [kumra::bench::environment SIGNOFF_DIR]
    set vdd [kumra::bench::environment SIGNOFF_VDD]
    set osdi [file normalize [file join $kumra::bench::root build model kumra.osdi]]
    if {![file exists $osdi]} {
        error "no compiled model at $osdi (make model)"
    }

    # block runs of the transistors at the run's corner
    kumra::bench::begin
    set session $kumra::bench::session
    kumra::bench::supply $kumra::model::vnom $kumra::model::tnom 16
    set sweep [dict create]
    foreach temp $fitTemps {
        set values [kumra::ngspice::operate $session $temp [concat $meters $nodes]]
        dict set sweep $temp $values
    }

    # ends of the range over the same temperatures, for the code's own leakage
    set ends [dict create]
    foreach code {0 31} {
        kumra::bench::supply $kumra::model::vnom $kumra::model::tnom $code
        foreach temp $fitTemps {
            dict set ends $code $temp [kumra::model::mean [kumra::ngspice::operate $session $temp $meters]]
        }
    }
    kumra::bench::supply $kumra::model::vnom $kumra::model::tnom 16
    set codes {}
    foreach code {8 16 24} {
        lappend codes [kumra::model::mean [kumra::bench::currents $code]]
    }

    set supply {}
    foreach level {1.62 1.98} {
        kumra::bench::supply $level $kumra::model::tnom 16
        lappend supply $level [kumra::model::mean [kumra::bench::currents 16]]
    }

    kumra::bench::supply $kumra::model::vnom $kumra::model::tnom 16
    set output {}
    foreach shift {0 0.4} {
        kumra::ngspice::setup $session [dict create shift $shift]
        lassign [kumra::ngspice::operate $session $kumra::model::tnom {vout0#branch v(out0)}] current voltage
        lappend output $voltage $current
    }
    kumra::ngspice::setup $session [dict create shift 0]

    # check against temperatures the fit did not use, at the run's supply
    set checkCodes {0 16 31}
    set transistors [dict create]
    set transistorTime 0.0
    foreach code $checkCodes {
        kumra::bench::supply $vdd $kumra::model::tnom $code
        lassign [timed_sweep $session $checkTemps $meters] rows seconds
        dict set transistors $code $rows
        set transistorTime [expr {$transistorTime + $seconds}]
    }
    kumra::bench::finish

    set parameters [kumra::model::fit [dict create sweep $sweep codes $codes supply $supply output $output ends $ends]]
    set card [kumra::model::card fitted $parameters]
    set channel [open [file join $folder kumra_model.spice] w]
    puts $channel "* kumra model card fitted at corner [kumra::bench::environment SIGNOFF_CORNER] by benches/model.tcl"
    puts $channel $card
    close $channel

    # the model on the same sweep
    set deck [kumra::bench::deck [file join $folder kumra_model.sp] \
        [list $card "n1 vdd 0 trim0 trim1 trim2 trim3 trim4 out0 out1 out2 out3 fitted"]]
    set model [kumra::ngspice::start $deck [file join $folder model.log] [list "osdi $osdi"]]
    set modelTime 0.0
    set errors {}
    foreach code $checkCodes {
        kumra::ngspice::setup $model [dict merge [dict create vdd $vdd] [kumra::bench::bits $code]]
        lassign [timed_sweep $model $checkTemps $meters] predicted seconds
        set modelTime [expr {$modelTime + $seconds}]
        lappend errors [kumra::model::worst $predicted [dict get $transistors $code]]
    }

    # drift of every code over temperature at both supply ends, against its own 27 C, 1.8 V value
    set temps {}
    for {set celsius -20} {$celsius <= 125} {incr celsius 5} {
        lappend temps $celsius
    }
    set rise -Inf
    set fall Inf
    for {set code 0} {$code < 32} {incr code} {
        kumra::ngspice::setup $model [dict merge [dict create vdd $kumra::model::vnom] [kumra::bench::bits $code]]
        set reference [kumra::ngspice::operate $model $kumra::model::tnom $meters]
        foreach level {1.62 1.98} {
            kumra::ngspice::setup $model [dict create vdd $level]
            lassign [timed_sweep $model $temps $meters] rows
            lassign [kumra::trim::deviation $reference $rows] up down
            set rise [expr {max($rise, $up)}]
            set fall [expr {min($fall, $down)}]
        }
    }
    kumra::ngspice::stop $model

    kumra::bench::figure err_max_pct [tcl::mathfunc::max {*}$errors]
    foreach code $checkCodes error $errors {
        kumra::bench::figure err_code${code}_pct $error
    }
    kumra::bench::figure drift_max_pct $rise
    kumra::bench::figure drift_min_pct $fall
    kumra::bench::figure speedup [expr {$transistorTime / max($modelTime, 1e-6)}]
    kumra::bench::figure transistor_s $transistorTime
    kumra::bench::figure model_s $modelTime
    kumra::bench::figure param_iptat_na [expr {1e9 * [dict get $parameters iptat]}]
    kumra::bench::figure param_ictat_na [expr {1e9 * [dict get $parameters ictat]}]
    kumra::bench::figure param_leak_on_pa [expr {1e12 * [dict get $parameters leak_on]}]
    kumra::bench::figure param_leak_off_pa [expr {1e12 * [dict get $parameters leak_off]}]
    foreach key {kptat kvbe tcr1 tcr2 base ksw ksup kout vout_ref} {
        kumra::bench::figure param_$key [dict get $parameters $key]
    }
}
