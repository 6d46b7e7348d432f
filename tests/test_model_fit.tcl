package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] cases.tcl]
package require kumra::model

# block runs from known parameters
proc synthetic {case} {
    set p [dict get $case parameters]
    set va27 [dict get $case va27]
    set share [expr {[dict get $p iptat] / ([dict get $p iptat] + [dict get $p ictat])}]
    set drop27 [expr {$share / (1.0 - $share) * $va27 / $kumra::model::ratio}]
    set sweep [dict create]
    set ends [dict create]
    foreach temp [dict get $case temps] {
        set dt [expr {$temp - 27.0}]
        set rho [expr {1.0 + [dict get $p tcr1] * $dt + [dict get $p tcr2] * $dt * $dt}]
        set core [expr {([dict get $p iptat] * (1.0 + [dict get $p kptat] * $dt)
            + [dict get $p ictat] * (1.0 - [dict get $p kvbe] * $dt)) / $rho}]
        set va [expr {$va27 * (1.0 - [dict get $p kvbe] * $dt)}]
        set vb [expr {$va + 0.001}]
        set ve [expr {$vb - $drop27 * (1.0 + [dict get $p kptat] * $dt)}]
        set row [lmap gain [dict get $case gains] {expr {$gain * $core}}]
        dict set sweep $temp [concat $row $va $vb $ve]

        # other codes with the model's own code terms
        set mean [expr {$core * [tcl::mathop::+ {*}[dict get $case gains]] / 4.0}]
        set switched [expr {1.0 + [dict get $p ksw] * $dt}]
        foreach code {0 31} {
            set scale [expr {([dict get $p base] + $code * $switched) / ([dict get $p base] + 16.0 * $switched)}]
            set leak [expr {[kumra::model::shape $temp] * ([dict get $p leak_on] * ($code - 16)
                + [dict get $p leak_off] * ([kumra::model::off_bits $code] - 4))}]
            dict set ends $code $temp [expr {$mean * $scale + $leak}]
        }
    }
    set nominal [expr {[dict get $p iptat] + [dict get $p ictat]}]
    set lsb [expr {$nominal / ([dict get $p base] + 16.0)}]
    set codes [list [expr {$nominal - 8 * $lsb}] $nominal [expr {$nominal + 8 * $lsb}]]
    set ksup [dict get $p ksup]
    set supply [list 1.62 [expr {$nominal * (1.0 - 0.18 * $ksup)}] 1.98 [expr {$nominal * (1.0 + 0.18 * $ksup)}]]
    set iref [expr {1.01 * $nominal}]
    set vref [dict get $p vout_ref]
    set output [list $vref $iref [expr {$vref - 0.4}] [expr {$iref * (1.0 - 0.4 * [dict get $p kout])}]]
    return [dict create sweep $sweep codes $codes supply $supply output $output ends $ends]
}

set case [cases::load model_runs.case]
set runs [synthetic $case]
set fitted [kumra::model::fit $runs]

foreach key {iptat ictat kptat kvbe tcr1 tcr2 base ksup kout vout_ref} {
    test fit-$key "fit recovers $key" -body {
        cases::near [dict get $case parameters $key] [dict get $fitted $key] 1e-6
    } -result 1
}

# the code terms are fitted to first order, so they come back less exactly
foreach {key tolerance} {ksw 1e-3 leak_on 1e-2 leak_off 1e-3} {
    test fit-$key "fit recovers $key" -body {
        cases::near [dict get $case parameters $key] [dict get $fitted $key] $tolerance
    } -result 1
}

test fit-gains "fit recovers each output's gain" -body {
    set mean [expr {[tcl::mathop::+ {*}[dict get $case gains]] / 4.0}]
    lmap gain [dict get $case gains] key {gain0 gain1 gain2 gain3} {
        cases::near [expr {$gain / $mean}] [dict get $fitted $key] 1e-9
    }
} -result {1 1 1 1}

# parts with known answers
test split-known "PTAT share from the R1 drop and VA" -body {
    cases::near 0.626168224 [kumra::model::split 0.6 0.06] 1e-8
} -result 1

test split-order "VA and the drop are not interchangeable" -body {
    cases::near 0.626168224 [kumra::model::split 0.06 0.6] 1e-3
} -result 0

test slope-known "relative slope with the reference held" -body {
    cases::near 0.01 [kumra::model::slope {-10 10 20} {1.8 2.2 2.4} 2.0] 1e-9
} -result 1

test slope-falling "a falling value gives a negative slope" -body {
    cases::near -0.0035 [kumra::model::slope {-47 33 98} [lmap dt {-47 33 98} {expr {0.6 * (1 - 0.0035 * $dt)}}] 0.6] 1e-9
} -result 1

test quadratic-known "both coefficients of a parabola through the origin" -body {
    set xs {-40 -10 20 50 80}
    set ys [lmap x $xs {expr {0.003 * $x - 0.0001 * $x * $x}}]
    lassign [kumra::model::quadratic $xs $ys] a b
    list [cases::near 0.003 $a 1e-9] [cases::near -0.0001 $b 1e-9]
} -result {1 1}

test units-known "LSB and base units from codes 8, 16 and 24" -body {
    set lsb [expr {100e-9 / 54.0}]
    lassign [kumra::model::units [expr {46 * $lsb}] 100e-9 [expr {62 * $lsb}]] got base
    list [cases::near $lsb $got 1e-9] [cases::near 38.0 $base 1e-9]
} -result {1 1}

test solve-known "three coefficients of an exact fit" -body {
    set rows {}
    set ys {}
    foreach x {-2 -1 0 1 2 3} {
        lappend rows [list 1.0 $x [expr {$x * $x * $x}]]
        lappend ys [expr {0.5 - 2.0 * $x + 0.25 * $x * $x * $x}]
    }
    lmap expected {0.5 -2.0 0.25} got [kumra::model::solve $rows $ys] {cases::near $expected $got 1e-9}
} -result {1 1 1}

test solve-order "coefficients follow their columns" -body {
    set rows {{1.0 0.0} {0.0 1.0} {1.0 1.0}}
    lmap expected {3.0 -1.0} got [kumra::model::solve $rows {3.0 -1.0 2.0}] {cases::near $expected $got 1e-9}
} -result {1 1}

test solve-singular "two equal columns fail" -body {
    kumra::model::solve {{1.0 1.0} {2.0 2.0} {3.0 3.0}} {1.0 2.0 3.0}
} -returnCodes error -match glob -result {*do not fix every coefficient*}

test shape-reference "junction shape is 1 at its reference and rises with temperature" -body {
    list [cases::near 1.0 [kumra::model::shape 125] 1e-12] \
        [expr {[kumra::model::shape 150] > 3.0 * [kumra::model::shape 125]}] \
        [expr {[kumra::model::shape 27] < 1e-4}]
} -result {1 1 1}

test shape-known "junction shape at 100 C" -body {
    cases::near [expr {(373.15 / 398.15) ** 3 * exp(1.12 / 8.617333e-5 * (1.0 / 398.15 - 1.0 / 373.15))}] \
        [kumra::model::shape 100] 1e-12
} -result 1

test off-bits-known "off switches of codes 0, 16, 21 and 31" -body {
    lmap code {0 16 21 31} {kumra::model::off_bits $code}
} -result {5 4 2 0}

test off-bits-range "a code outside 0 to 31 fails" -body {
    kumra::model::off_bits 32
} -returnCodes error -match glob -result {*outside 0 to 31*}

test fit-no-ends "block runs without the other codes fail" -body {
    kumra::model::fit [dict remove $runs ends]
} -returnCodes error -result {block runs lack ends}

test fit-ends-garbled "a garbled current at code 31 fails" -body {
    set ends [dict get $runs ends]
    dict set ends 31 90 1.2e-7x
    kumra::model::fit [dict replace $runs ends $ends]
} -returnCodes error -match glob -result {*not a finite number*}

# worst error, with the worst first and last
foreach {order model transistors} {
    first {{103.0e-9 100.0e-9} {100.0e-9 100.0e-9}} {{100.0e-9 100.0e-9} {100.0e-9 99.0e-9}}
    last {{100.0e-9 100.0e-9} {100.0e-9 96.0e-9}} {{99.0e-9 100.0e-9} {100.0e-9 100.0e-9}}
} {
    test worst-$order "largest error with the worst $order" -body {
        cases::near [expr {$order eq "first" ? 3.0 : 4.0}] [kumra::model::worst $model $transistors] 1e-9
    } -result 1
}

# bad input fails
test worst-garbled "a garbled transistor value fails" -body {
    kumra::model::worst {{100e-9}} {{1.0e-7x}}
} -returnCodes error -match glob -result {*not a finite number*}

test worst-shape "rows of unequal length fail" -body {
    kumra::model::worst {{100e-9 100e-9}} {{100e-9}}
} -returnCodes error -match glob -result {*row 0*}

test split-negative "a negative drop across R1 fails" -body {
    kumra::model::split 0.6 -0.01
} -returnCodes error -match glob -result {*not positive*}

test units-flat "a flat code step fails" -body {
    kumra::model::units 100e-9 100e-9 100e-9
} -returnCodes error -match glob -result {LSB is not positive*}

test fit-missing "block runs without the supply points fail" -body {
    kumra::model::fit [dict remove $runs supply]
} -returnCodes error -result {block runs lack supply}

test fit-no-nominal "a sweep without 27 C fails" -body {
    kumra::model::fit [dict replace $runs sweep [dict remove [dict get $runs sweep] 27]]
} -returnCodes error -match glob -result {*lacks a full row at 27*}

test fit-nan "a NaN in the sweep fails" -body {
    set sweep [dict get $runs sweep]
    dict set sweep 60 [lreplace [dict get $sweep 60] 0 0 NaN]
    kumra::model::fit [dict replace $runs sweep $sweep]
} -returnCodes error -match glob -result {*not a finite number*}

cleanupTests
