# The loop's equations as the model's figures use them, and its parameter file.
# With u = A Gm1 / C1 and y = Gm2 / C2 (Gm: one output's current per differential input volt, C per
# side), the loop gives vout/vin = (1/beta) w0^2 / (s^2 + 2 y s + w0^2) with w0 = 2 sqrt(beta u y)
# and Q = sqrt(beta u / y) ("Design of a CMOS instrumentation amplifier with programmable power
# consumption and noise", section 3.2). Every procedure raises an error on input it cannot use.
package provide odelia_model 1.0

namespace eval ::odelia_model {
    # the parameter file: name, unit, what; the model (model/odelia.sv) reads the same names
    variable params {
        rs        Ohm  "sensor resistance per side"
        c_pin     F    "capacitance at each input pin: sensor lead, pad and wire"
        c_in_a    F    "port A capacitance per pin, preamplifier and input modulator"
        c_in_b    F    "port B capacitance per pin"
        r_tap     Ohm  "divider tap resistance"
        c_tap     F    "capacitance of each tap's wires"
        beta      -    "divider ratio R1/(R1 + 2 R2)"
        a_a       V/V  "preamplifier gain, port A"
        a_b       V/V  "preamplifier gain, port B"
        a_a_lp    V/V  "port A gain in low power (k = 1)"
        a_b_lp    V/V  "port B gain in low power"
        a_a_ln    V/V  "port A gain in low noise (k = 4)"
        a_b_ln    V/V  "port B gain in low noise"
        a_a_k3    V/V  "port A gain in the setting between (k = 3)"
        a_b_k3    V/V  "port B gain in the setting between"
        gm1       S    "Gm1: one output's current per differential volt"
        rout1     Ohm  "Gm1's output resistance per side, outputs at vcm"
        rout1_fs  Ohm  "the same with the outputs v1_fs from vcm"
        v1_fs     V    "the swing at which rout1_fs holds"
        c1        F    "C1 per side, with the loads on it"
        v1_range  V    "Gm1's output range about vcm, per side"
        gm2       S    "Gm2: one output's current per differential volt"
        rout2     Ohm  "Gm2's output resistance per side"
        c2        F    "C2 per side, with the loads on it"
        v2_bottom V    "Gm2's lowest output level above vss"
        v2_top    V    "Gm2's highest output level below vdd"
        gbw       Hz   "output buffer gain-bandwidth"
        vo_bottom V    "output buffer's lowest level above vss"
        vo_top    V    "output buffer's highest level below vdd"
    }
}

proc ::odelia_model::names {} {
    variable params
    set out {}
    foreach {name unit what} $params { lappend out $name }
    return $out
}

# A SPICE number with its scale suffix (f p n u m k meg g t, case-insensitive; units after it ignored).
proc ::odelia_model::spice_number {text} {
    if {![regexp -nocase {^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*\s*$} $text -> num suffix]} {
        error "spice_number: '$text' is not a number"
    }
    set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12} [string tolower $suffix]]
    return [expr {double($num) * $scale}]
}

# Writes the parameter file: a comment line for each of `notes`, then one "name value" line for
# each parameter, in the order of `params`; every parameter must be in the dict.
proc ::odelia_model::write_params {file values notes} {
    set lines [lmap note $notes { string cat "# " $note }]
    foreach name [names] {
        if {![dict exists $values $name]} { error "write_params: no value for $name" }
        set v [dict get $values $name]
        if {![string is double -strict $v] || !($v > 0) || $v != $v || abs($v) > 1e300} {
            error "write_params: $name = $v is not a positive number"
        }
        lappend lines [format "%-10s %.9g" $name $v]
    }
    set fh [open $file w]
    puts $fh [join $lines \n]
    close $fh
}

# Reads a parameter file as the model does: blank and '#' lines are skipped; every other line is
# "name number"; each name of `params` exactly once, nothing else, and every value positive.
proc ::odelia_model::read_params {file} {
    if {![file readable $file]} { error "read_params: cannot read $file" }
    set fh [open $file r]
    set text [read $fh]
    close $fh
    set known [names]
    set out [dict create]
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "#"} continue
        lassign $words name v
        if {[llength $words] != 2 || ![string is double -strict $v]} {
            error "read_params: $file line $lineno is not 'name number'"
        }
        if {$name ni $known} { error "read_params: $file line $lineno: unknown parameter $name" }
        if {[dict exists $out $name]} { error "read_params: $file line $lineno: $name given twice" }
        if {!($v > 0) || abs($v) > 1e300} { error "read_params: $file line $lineno: $name = $v is not positive" }
        dict set out $name [expr {double($v)}]
    }
    foreach name $known {
        if {![dict exists $out $name]} { error "read_params: $file lacks $name" }
    }
    if {[dict get $out beta] >= 1} { error "read_params: $file: beta = [dict get $out beta]" }
    return $out
}

proc ::odelia_model::Positive {who args} {
    foreach v $args {
        if {![string is double -strict $v] || !($v > 0)} { error "$who: $v is not a positive number" }
    }
}

# u = A Gm1 / C1 and y = Gm2 / C2, in 1/s
proc ::odelia_model::u {a gm1 c1} {
    Positive u $a $gm1 $c1
    expr {double($a) * $gm1 / $c1}
}
proc ::odelia_model::y {gm2 c2} {
    Positive y $gm2 $c2
    expr {double($gm2) / $c2}
}

# natural frequency (rad/s) and quality factor of the closed loop
proc ::odelia_model::w0 {beta u y} {
    Positive w0 $beta $u $y
    expr {2.0 * sqrt($beta * $u * $y)}
}
proc ::odelia_model::q {beta u y} {
    Positive q $beta $u $y
    expr {sqrt($beta * $u / $y)}
}

# -3 dB corner (Hz) of w0^2 / (s^2 + (w0/Q) s + w0^2)
proc ::odelia_model::f3db {w0 q} {
    Positive f3db $w0 $q
    set a [expr {1.0 - 1.0 / (2.0 * $q * $q)}]
    expr {$w0 / (2.0 * acos(-1)) * sqrt($a + sqrt($a * $a + 1.0))}
}

# the same near Q = 1/sqrt(2), where y = 2 beta u: f3dB = sqrt(2) beta A Gm1 / (pi C1)
proc ::odelia_model::f3db_butterworth {beta a gm1 c1} {
    Positive f3db_butterworth $beta $a $gm1 $c1
    expr {sqrt(2.0) * $beta * $a * $gm1 / (acos(-1) * $c1)}
}

# the loop's DC gain T = A a1 beta, a1 = 2 Gm1 Rout1
proc ::odelia_model::loop_gain {a gm1 rout1 beta} {
    Positive loop_gain $a $gm1 $rout1 $beta
    expr {double($a) * 2.0 * $gm1 * $rout1 * $beta}
}

# closed-loop gain and its static error (a share, negative: the gain falls short of 1/beta)
proc ::odelia_model::closed_gain {beta t} {
    Positive closed_gain $beta $t
    expr {(1.0 / $beta) * $t / (1.0 + $t)}
}
proc ::odelia_model::static_error {t} {
    Positive static_error $t
    expr {-1.0 / (1.0 + $t)}
}

# The static output for a differential input vin: each side of C1 sits v = vout/2 from vcm, where
# Gm1's mean current A Gm1 e (e = vin - beta vout) meets its leak (v + k1 v^3 / 3) / rout1, whose
# conductance grows with the swing as 1 + k1 v^2 (Gm2 and the buffers follow C1).
proc ::odelia_model::static_out {vin beta a gm1 rout1 k1} {
    Positive static_out $beta $a $gm1 $rout1
    set vout [expr {double($vin) / $beta}]
    for {set k 0} {$k < 50} {incr k} {
        set v [expr {$vout / 2.0}]
        set e [expr {($v + $k1 * $v * $v * $v / 3.0) / ($a * $gm1 * $rout1)}]
        set vout [expr {($vin - $e) / $beta}]
    }
    return $vout
}

# The source RC's share of gain lost: a port that turns over each half period is recharged through
# rs from the opposite sign, 4 rs cin fck (classic chopping); with port swapping each port keeps its
# sign and is recharged only by the loop's error, vin / (1 + T), twice a period: 2 rs cin fck / (1 + T).
# The taps recharge the feedback port alike, through r_tap, with the opposite sign.
proc ::odelia_model::source_rc_error {mode rs cin fck {t ""}} {
    Positive source_rc_error $rs $cin $fck
    switch -- $mode {
        chop { return [expr {-4.0 * $rs * $cin * $fck}] }
        swap {
            Positive source_rc_error $t
            return [expr {-2.0 * $rs * $cin * $fck / (1.0 + $t)}]
        }
        default { error "source_rc_error: mode $mode is neither chop nor swap" }
    }
}

# Nonlinearity: the largest distance of y(x) from its least-squares line, as a share in % of the
# span of y. Needs three points or more.
proc ::odelia_model::nonlin_pct {x y} {
    set n [llength $x]
    if {$n < 3 || $n != [llength $y]} { error "nonlin_pct: needs three or more pairs" }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach xi $x yi $y {
        set sx [expr {$sx + $xi}]; set sy [expr {$sy + $yi}]
        set sxx [expr {$sxx + $xi * $xi}]; set sxy [expr {$sxy + $xi * $yi}]
    }
    set d [expr {$n * $sxx - $sx * $sx}]
    if {$d == 0} { error "nonlin_pct: every x is the same" }
    set slope [expr {($n * $sxy - $sx * $sy) / $d}]
    set icpt [expr {($sy - $slope * $sx) / $n}]
    set worst 0.0
    set lo [lindex $y 0]; set hi $lo
    foreach xi $x yi $y {
        set r [expr {abs($yi - ($icpt + $slope * $xi))}]
        if {$r > $worst} { set worst $r }
        if {$yi < $lo} { set lo $yi }
        if {$yi > $hi} { set hi $yi }
    }
    if {$hi == $lo} { error "nonlin_pct: y spans nothing" }
    expr {100.0 * $worst / ($hi - $lo)}
}
