package require Tcl 8.6
package provide kumra::model 1.0

# Fit of the behavioural model's parameters from block runs. Temperatures are
# in Celsius, currents in amperes and voltages in volts.
namespace eval kumra::model {
    variable tnom 27.0
    variable vnom 1.8

    # R2 over R1 in unit segments (134 against 8)
    variable ratio [expr {134.0 / 8.0}]

    # junction leakage shape: reference temperature and band gap in eV
    variable tleak 125.0
    variable gap 1.12
}

proc kumra::model::number {label value} {
    if {![string is double -strict $value] || $value != $value
            || $value == Inf || $value == -Inf} {
        error "$label is not a finite number: \"$value\""
    }
    return [expr {double($value)}]
}

proc kumra::model::positive {label value} {
    set number [number $label $value]
    if {!($number > 0.0)} {
        error "$label is not positive ($value)"
    }
    return $number
}

# PTAT share of the core current from the drop across R1 and VA

proc kumra::model::split {va drop} {
    variable ratio
    set va [positive VA $va]
    set drop [positive "drop across R1" $drop]
    set r [expr {$ratio * $drop / $va}]
    return [expr {$r / (1.0 + $r)}]
}

# relative slope k of y = y0 (1 + k x), least squares with y0 held

proc kumra::model::slope {xs ys y0} {
    if {[llength $xs] != [llength $ys]} {
        error "slope needs as many values as points ([llength $xs] and [llength $ys])"
    }
    set y0 [positive "reference value" $y0]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set x [number "point" $x]
        set y [number "value at $x" $y]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * ($y / $y0 - 1.0)}]
    }
    if {$sxx == 0.0} {
        error "slope needs a point away from the reference"
    }
    return [expr {$sxy / $sxx}]
}

# coefficients of y = sum of c_j f_j(x), least squares; rows holds each
# point's f_j values

proc kumra::model::solve {rows ys} {
    if {[llength $rows] != [llength $ys] || [llength $rows] == 0} {
        error "least squares needs one value for each point ([llength $rows] rows and [llength $ys] values)"
    }
    set size [llength [lindex $rows 0]]
    set normal [lrepeat $size [lrepeat [expr {$size + 1}] 0.0]]
    foreach row $rows y $ys {
        if {[llength $row] != $size} {
            error "least squares rows differ in length"
        }
        set y [number "value" $y]
        for {set i 0} {$i < $size} {incr i} {
            set fi [number "term" [lindex $row $i]]
            for {set j 0} {$j < $size} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + $fi * [lindex $row $j]}]
            }
            lset normal $i $size [expr {[lindex $normal $i $size] + $fi * $y}]
        }
    }

    # elimination with the largest pivot, which must stand clear of the
    # matrix's own scale or the points do not fix every coefficient
    set scale 0.0
    for {set i 0} {$i < $size} {incr i} {
        set scale [expr {max($scale, abs([lindex $normal $i $i]))}]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set i $column} {$i < $size} {incr i} {
            if {abs([lindex $normal $i $column]) > abs([lindex $normal $pivot $column])} {
                set pivot $i
            }
        }
        if {!(abs([lindex $normal $pivot $column]) > 1e-12 * $scale)} {
            error "least squares points do not fix every coefficient"
        }
        set swap [lindex $normal $pivot]
        lset normal $pivot [lindex $normal $column]
        lset normal $column $swap
        for {set i 0} {$i < $size} {incr i} {
            if {$i == $column} {
                continue
            }
            set factor [expr {[lindex $normal $i $column] / [lindex $normal $column $column]}]
            for {set j $column} {$j <= $size} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] - $factor * [lindex $normal $column $j]}]
            }
        }
    }
    set result {}
    for {set i 0} {$i < $size} {incr i} {
        lappend result [expr {[lindex $normal $i $size] / [lindex $normal $i $i]}]
    }
    return $result
}

# a and b of y = a x + b x^2, least squares

proc kumra::model::quadratic {xs ys} {
    if {[llength $xs] != [llength $ys]} {
        error "quadratic needs as many values as points ([llength $xs] and [llength $ys])"
    }
    set rows {}
    foreach x $xs {
        set x [number "point" $x]
        lappend rows [list $x [expr {$x * $x}]]
    }
    if {[catch {solve $rows $ys} result]} {
        if {[string match "least squares points*" $result]} {
            error "quadratic needs at least two distinct points away from zero"
        }
        error $result
    }
    return $result
}

# junction leakage against temperature, 1 at tleak: saturation current with
# its T^3 prefactor and the band gap's activation

proc kumra::model::shape {temp} {
    variable tleak
    variable gap
    set kelvin [expr {[number temperature $temp] + 273.15}]
    set reference [expr {$tleak + 273.15}]
    return [expr {($kelvin / $reference) ** 3 * exp($gap / 8.617333e-5 * (1.0 / $reference - 1.0 / $kelvin))}]
}

# trim bits that are low, whose switches are off
proc kumra::model::off_bits {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "code $code is outside 0 to 31"
    }
    set off 0
    for {set bit 0} {$bit < 5} {incr bit} {
        incr off [expr {!(($code >> $bit) & 1)}]
    }
    return $off
}

# Each switched unit carries (1 + ksw dt) of a base unit, and the code adds
# junction leakage of leak_on for each switched unit and leak_off for each
# off switch, both counted from code 16. ends holds the mean output at other
# codes, {code {temp current ...} ...}, and means the code-16 mean at each
# temperature. The relation is linear in the three terms to first order.

proc kumra::model::code_terms {base ends means} {
    variable tnom
    set rows {}
    set ys {}
    dict for {code sweep} $ends {
        set off [off_bits $code]
        set scale [expr {($base + $code) / ($base + 16.0)}]
        set share [expr {$code / ($base + $code) - 16.0 / ($base + 16.0)}]
        dict for {temp current} $sweep {
            if {![dict exists $means $temp]} {
                error "no code-16 output at $temp C for code $code"
            }
            set reference [positive "code-16 output at $temp C" [dict get $means $temp]]
            set dt [expr {[number temperature $temp] - $tnom}]
            set ratio [expr {[positive "output at code $code, $temp C" $current] / $reference}]
            set leak [expr {[shape $temp] / $reference}]
            lappend rows [list [expr {$scale * $share * $dt}] [expr {($code - 16) * $leak}] [expr {($off - 4) * $leak}]]
            lappend ys [expr {$ratio - $scale}]
        }
    }
    return [solve $rows $ys]
}

# base units from the currents at codes 8, 16 and 24

proc kumra::model::units {i8 i16 i24} {
    set i8 [positive "current at code 8" $i8]
    set i16 [positive "current at code 16" $i16]
    set i24 [positive "current at code 24" $i24]
    set lsb [expr {($i24 - $i8) / 16.0}]
    if {!($lsb > 0.0)} {
        error "LSB is not positive: code 24 reads no more than code 8"
    }
    return [list $lsb [expr {$i16 / $lsb - 16.0}]]
}

proc kumra::model::mean {values} {
    if {[llength $values] == 0} {
        error "mean of no values"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + [number "value" $value]}]
    }
    return [expr {$sum / [llength $values]}]
}

# Parameters from block runs. runs is a dict:
#   sweep     {temp {i0 i1 i2 i3 va vb ve} ...} at code 16 and vnom, one entry at tnom
#   codes     {i8 i16 i24}, mean output at tnom and vnom
#   supply    {vlow ilow vhigh ihigh}, mean output at tnom and code 16
#   output    {vref iref vshifted ishifted}, output 0 at tnom, vnom and code 16
#   ends      {code {temp current ...} ...}, mean output at other codes and vnom

proc kumra::model::fit {runs} {
    variable tnom
    variable vnom
    foreach key {sweep codes supply output ends} {
        if {![dict exists $runs $key]} {
            error "block runs lack $key"
        }
    }
    set sweep [dict get $runs sweep]
    set nominalRow {}
    dict for {temp row} $sweep {
        if {[number temperature $temp] == $tnom} {
            set nominalRow $row
        }
    }
    if {[llength $nominalRow] != 7} {
        error "the temperature sweep lacks a full row at $tnom C"
    }

    lassign $nominalRow i0 i1 i2 i3 va vb ve
    set nominal [mean [list $i0 $i1 $i2 $i3]]
    set share [split $va [expr {$vb - $ve}]]
    set gains [lmap current [list $i0 $i1 $i2 $i3] {expr {[positive "output at $tnom C" $current] / $nominal}}]

    # PTAT voltage and VBE slopes
    set dts {}
    set drops {}
    set vas {}
    set means {}
    dict for {temp row} $sweep {
        lassign $row c0 c1 c2 c3 a b e
        lappend dts [expr {[number temperature $temp] - $tnom}]
        lappend drops [expr {$b - $e}]
        lappend vas $a
        lappend means [mean [list $c0 $c1 $c2 $c3]]
    }
    set kptat [slope $dts $drops [expr {$vb - $ve}]]
    set kvbe [expr {-[slope $dts $vas $va]}]

    # what the resistors, mirrors and leakage leave: rho = (ptat + ctat) / output
    set iptat [expr {$share * $nominal}]
    set ictat [expr {(1.0 - $share) * $nominal}]
    set residues {}
    foreach dt $dts current $means {
        set core [expr {$iptat * (1.0 + $kptat * $dt) + $ictat * (1.0 - $kvbe * $dt)}]
        lappend residues [expr {$core / [positive "output at [expr {$dt + $tnom}] C" $current] - 1.0}]
    }
    lassign [quadratic $dts $residues] tcr1 tcr2

    lassign [dict get $runs codes] i8 i16 i24
    lassign [units $i8 $i16 $i24] lsb base

    lassign [dict get $runs supply] vlow ilow vhigh ihigh
    set span [expr {[number "supply" $vhigh] - [number "supply" $vlow]}]
    if {!($span > 0.0)} {
        error "supply points must rise ($vlow then $vhigh)"
    }
    set ksup [expr {([positive "current at $vhigh V" $ihigh] - [positive "current at $vlow V" $ilow]) / $span / $nominal}]

    lassign [dict get $runs output] vref iref vshifted ishifted
    set step [expr {[number "output voltage" $vshifted] - [number "output voltage" $vref]}]
    if {$step == 0.0} {
        error "output points must differ"
    }
    set iref [positive "output current at $vref V" $iref]
    set kout [expr {([positive "output current at $vshifted V" $ishifted] - $iref) / $step / $iref}]

    set byTemp [dict create]
    foreach temp [dict keys $sweep] current $means {
        dict set byTemp $temp $current
    }
    lassign [code_terms $base [dict get $runs ends] $byTemp] ksw leakOn leakOff

    return [dict create iptat $iptat ictat $ictat kptat $kptat kvbe $kvbe \
        tcr1 $tcr1 tcr2 $tcr2 base $base ksw $ksw leak_on $leakOn leak_off $leakOff \
        ksup $ksup kout $kout vout_ref $vref \
        gain0 [lindex $gains 0] gain1 [lindex $gains 1] gain2 [lindex $gains 2] gain3 [lindex $gains 3] \
        tnom $tnom vnom $vnom]
}

# model card for ngspice

proc kumra::model::card {name parameters} {
    set fields {}
    dict for {key value} $parameters {
        lappend fields [format "%s=%.10g" $key $value]
    }
    return ".model $name kumra [join $fields { }]"
}

# largest error of the model against the transistors, in percent

proc kumra::model::worst {model transistors} {
    if {[llength $model] != [llength $transistors] || [llength $model] == 0} {
        error "comparison needs equal, non-empty rows ([llength $model] and [llength $transistors])"
    }
    set worst 0.0
    set index 0
    foreach mrow $model trow $transistors {
        if {[llength $mrow] != [llength $trow]} {
            error "row $index has [llength $mrow] model values for [llength $trow] transistor values"
        }
        foreach m $mrow t $trow {
            set m [positive "model value in row $index" $m]
            set t [positive "transistor value in row $index" $t]
            set worst [expr {max($worst, abs(100.0 * ($m - $t) / $t))}]
        }
        incr index
    }
    return $worst
}
