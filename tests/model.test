# tcltest cases of the model's loop equations (model/loop.tcl) with known answers, tight enough to
# catch a factor of 2 or a swapped sign; its parameter file, which must fail when missing or
# garbled, in Tcl and in the model itself (Icarus); and the model's source-RC error against its
# equation.
package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model loop.tcl]
source [file join $root meas odelia_meas.tcl]
source [file join $root benches timing.tcl]
set work [file join [pwd] build tests model]
file mkdir $work

proc near {a b tol} { expr {abs($a - $b) <= $tol} }
proc rel {a b tol} { expr {abs($a / $b - 1) <= $tol} }

# Block figures at tt, from the model bench's run at tt (`signoff sim signoff/odelia.toml model
# --corner tt`, extracted odelia_inmod and odelia_preamp, schematic elsewhere): A = pre_a of
# benches/blocks/preamp.sp, Gm1 = gm1_us of gm1.sp, Gm2 = gm2_gm_ns of gm2.sp, beta = div_beta of
# div.sp, Rout1, C1 and C2 = model_rout1_gohm, model_c1_pf and model_c2_pf of model.sp.
set tt {a 15.4752 gm1 0.569133e-6 rout1 387.291e9 c1 40.0526e-12 gm2 89.482e-9 c2 20.0298e-12 beta 0.01}
# the ac bench's -3 dB corner at tt in the CI run of commit 2430922 (whole circuit, modulators parked)
set ac_f3db 1009.57

proc tt {name} { dict get $::tt $name }
proc tt_uy {} {
    list [odelia_model::u [tt a] [tt gm1] [tt c1]] [odelia_model::y [tt gm2] [tt c2]]
}

# --- w0, Q, f3dB -------------------------------------------------------------------------------
test loop-w0-q {beta 0.01, u 2e5 /s, y 4e3 /s: w0 = 2 sqrt(8e6) rad/s, Q = 1/sqrt(2)} -body {
    list [near [odelia_model::w0 0.01 2e5 4e3] 5656.854 1e-3] [near [odelia_model::q 0.01 2e5 4e3] 0.7071068 1e-7]
} -result {1 1}
test loop-f3db-butterworth {at Q = 1/sqrt(2) the corner is w0/(2 pi), and the Butterworth form gives it} -body {
    # y = 2 beta u; with A Gm1 / C1 = u = 2e5 /s (A 10, Gm1 0.8 uS, C1 40 pF): f3dB = 2 sqrt(2) beta u / (2 pi)
    set w0 [odelia_model::w0 0.01 2e5 4e3]
    set q [odelia_model::q 0.01 2e5 4e3]
    list [near [odelia_model::f3db $w0 $q] [expr {$w0 / (2 * acos(-1))}] 1e-9] \
         [near [odelia_model::f3db_butterworth 0.01 10 0.8e-6 40e-12] 900.3163 1e-3] \
         [near [odelia_model::f3db $w0 $q] 900.3163 1e-3]
} -result {1 1 1}
test loop-f3db-q1 {at Q = 1 the corner is 1.2720 w0/(2 pi)} -body {
    near [odelia_model::f3db 1000.0 1.0] [expr {1.27202 * 1000 / (2 * acos(-1))}] 1e-3
} -result 1
test loop-tt-q {the block figures at tt give Q = 0.7016, within the plan's 0.66-0.77} -body {
    lassign [tt_uy] u y
    near [odelia_model::q [tt beta] $u $y] 0.70158 1e-4
} -result 1
test loop-tt-f3db {f3dB at tt, exact and as sqrt(2) beta A Gm1 / (pi C1), within 3% of the ac bench's 1.00957 kHz} -body {
    lassign [tt_uy] u y
    set f3 [odelia_model::f3db [odelia_model::w0 [tt beta] $u $y] [odelia_model::q [tt beta] $u $y]]
    set fb [odelia_model::f3db_butterworth [tt beta] [tt a] [tt gm1] [tt c1]]
    list [near $f3 989.82 0.01] [near $fb 989.88 0.01] [rel $f3 $::ac_f3db 0.03] [rel $fb $::ac_f3db 0.03]
} -result {1 1 1 1}
test loop-f3db-not-half {the corner off by 2 either way misses the ac bench's figure} -body {
    set fb [odelia_model::f3db_butterworth [tt beta] [tt a] [tt gm1] [tt c1]]
    list [rel [expr {$fb / 2}] $::ac_f3db 0.03] [rel [expr {$fb * 2}] $::ac_f3db 0.03]
} -result {0 0}
test loop-bad-input {a zero or negative figure fails} -body {
    odelia_model::w0 0.01 -2e5 4e3
} -returnCodes error -match glob -result {*not a positive number*}

# --- static gain ---------------------------------------------------------------------------------
test static-tt {T = A 2 Gm1 Rout1 beta = 6.822e4 at tt; the gain falls 1.47e-5 short of 100} -body {
    set t [odelia_model::loop_gain [tt a] [tt gm1] [tt rout1] [tt beta]]
    list [rel $t 68220.9 1e-5] [near [odelia_model::static_error $t] -1.4658e-5 1e-8] \
         [near [odelia_model::closed_gain [tt beta] $t] 99.998534 1e-6]
} -result {1 1 1}
test static-known {T = 99: the gain is 99% of 1/beta, and it falls short, never above} -body {
    list [near [odelia_model::static_error 99] -0.01 1e-12] [near [odelia_model::closed_gain 0.01 99] 99.0 1e-9]
} -result {1 1}

test static-out-linear {with no swing term the static output is the closed-loop gain times vin} -body {
    # A Gm1 Rout1 = 1e6, beta 0.01: T = 2e4, gain 100 x 2e4 / 20001
    rel [odelia_model::static_out 10e-3 0.01 10 1e-6 1e11 0] [expr {10e-3 * 100 * 2e4 / 20001}] 1e-12
} -result 1
test static-out-swing {a conductance 1 + 3 v^2 takes 0.625 uV more at the input at 1 V out: 0.9999375 V} -body {
    near [odelia_model::static_out 10e-3 0.01 10 1e-6 1e11 3] 0.9999375055 1e-9
} -result 1
test static-out-odd {the swing term acts alike either way: the output is odd in vin} -body {
    near [odelia_model::static_out -10e-3 0.01 10 1e-6 1e11 3] -0.9999375055 1e-9
} -result 1

# --- source RC ------------------------------------------------------------------------------------
test rc-chop {classic chopping: 50 kOhm, 1.5 pF, 50 kHz cost 4 rs cin fck = 1.5% of gain} -body {
    near [odelia_model::source_rc_error chop 50e3 1.5e-12 50e3] -0.015 1e-12
} -result 1
test rc-swap {port swapping: 2 rs cin fck / (1 + T), T = 68221: 1.099e-7} -body {
    near [odelia_model::source_rc_error swap 50e3 1.5e-12 50e3 68221] -1.09936e-7 1e-11
} -result 1
test rc-ratio {classic chopping costs 2 (1 + T) times what port swapping does} -body {
    set c [odelia_model::source_rc_error chop 50e3 1.5e-12 50e3]
    set s [odelia_model::source_rc_error swap 50e3 1.5e-12 50e3 999]
    near [expr {$c / $s}] 2000.0 1e-9
} -result 1
test rc-mode {an unknown mode fails} -body {
    odelia_model::source_rc_error plain 50e3 1.5e-12 50e3
} -returnCodes error -match glob -result {*neither chop nor swap*}

# --- nonlinearity ---------------------------------------------------------------------------------
test nonlin-quadratic {y = x + 0.01 x^2 on 11 points over +-1: 0.006 from the line over a span of 2, 0.3%} -body {
    set x {}; set y {}
    for {set k -5} {$k <= 5} {incr k} {
        set xi [expr {$k / 5.0}]; lappend x $xi; lappend y [expr {$xi + 0.01 * $xi * $xi}]
    }
    near [odelia_model::nonlin_pct $x $y] 0.3 1e-9
} -result 1
test nonlin-line {a straight line of any slope and offset: 0} -body {
    near [odelia_model::nonlin_pct {-2 -1 0 1 2} {-199.9 -99.9 0.1 100.1 200.1}] 0 1e-9
} -result 1
test nonlin-short {two points fail} -body {
    odelia_model::nonlin_pct {0 1} {0 1}
} -returnCodes error -match glob -result {*three or more*}

# --- numbers and the parameter file ------------------------------------------------------------------
test spice-number {SPICE suffixes: k, p, meg, m and M (milli), a unit after them} -body {
    lmap s {50k 2p 1meg 2m 1M 1.5 30f 1uA} want {50e3 2e-12 1e6 2e-3 1e-3 1.5 30e-15 1e-6} {
        rel [odelia_model::spice_number $s] $want 1e-12
    }
} -result {1 1 1 1 1 1 1 1}
test spice-number-bad {a word that is no number fails} -body {
    odelia_model::spice_number abc
} -returnCodes error -match glob -result {*not a number*}

# a parameter set with every name: the tt figures, the bench's source, the others round numbers
proc tt_params {} {
    dict create rs 50e3 c_pin 2.05e-12 c_in_a 1.32e-12 c_in_b 1.33e-12 r_tap 4.92e3 c_tap 60e-15 \
        beta [tt beta] a_a [tt a] a_b [tt a] a_a_lp [tt a] a_b_lp [tt a] a_a_ln [tt a] a_b_ln [tt a] \
        a_a_k3 [tt a] a_b_k3 [tt a] gm1 [tt gm1] rout1 [tt rout1] rout1_fs 278.11e9 v1_fs 0.5 c1 [tt c1] v1_range 1.2 \
        gm2 [tt gm2] rout2 21.5e9 c2 [tt c2] v2_bottom 0.4 v2_top 0.48 gbw 198e3 vo_bottom 0.12 vo_top 0.56
}
proc write_text {name text} {
    set f [file join $::work $name]
    set fh [open $f w]; puts -nonewline $fh $text; close $fh
    return $f
}
proc read_text {f} { set fh [open $f r]; set t [read $fh]; close $fh; return $t }
set good [file join $work good_params.txt]
odelia_model::write_params $good [tt_params] {"test parameters"}

test params-round-trip {what write_params writes, read_params reads back} -body {
    set p [odelia_model::read_params $good]
    list [llength [dict keys $p]] [rel [dict get $p gm1] [tt gm1] 1e-9] [rel [dict get $p c_tap] 60e-15 1e-9]
} -result {29 1 1}
test params-missing-file {a missing file fails} -body {
    odelia_model::read_params [file join $work no_such_params.txt]
} -returnCodes error -match glob -result {*cannot read*}
test params-garbled {a garbled value fails} -body {
    odelia_model::read_params [write_text garbled.txt [string map {"0.01\n" "0.0l\n"} [read_text $good]]]
} -returnCodes error -match glob -result {*line * is not 'name number'*}
test params-cut {a file cut short lacks a parameter and fails} -body {
    set lines [split [string trim [read_text $good]] \n]
    odelia_model::read_params [write_text cut.txt [join [lrange $lines 0 end-1] \n]]
} -returnCodes error -match glob -result {*lacks vo_top*}
test params-unknown {an unknown name fails} -body {
    odelia_model::read_params [write_text unknown.txt "[read_text $good]gm3 1e-6\n"]
} -returnCodes error -match glob -result {*unknown parameter gm3*}
test params-twice {a name given twice fails} -body {
    odelia_model::read_params [write_text twice.txt "[read_text $good]beta 0.01\n"]
} -returnCodes error -match glob -result {*beta given twice*}
test params-negative {a negative capacitance fails} -body {
    odelia_model::read_params [write_text negative.txt [string map {"c1         " "c1         -"} [read_text $good]]]
} -returnCodes error -match glob -result {*c1 = -* is not positive*}
test params-write-missing {write_params refuses a set without every name} -body {
    odelia_model::write_params [file join $work w.txt] [dict remove [tt_params] beta] {}
} -returnCodes error -match glob -result {*no value for beta*}

# --- the model itself (Icarus) --------------------------------------------------------------------
proc compile {swap} {
    set vvp [file join $::work odelia_$swap.vvp]
    exec iverilog -g2012 -Podelia_tb.SWAP=$swap -o $vvp [file join $::root model odelia.sv] [file join $::root model odelia_tb.sv]
    return $vvp
}
# runs the model on a constant input vin from t = 0 to tend in the setting of pins pwr0 and pwr1;
# returns its exit code and output, and the mean of vod over the last 0.5 ms
proc model {vvp params vin tend {pwr0 0} {pwr1 0}} {
    set stim [write_text stim.txt "0 $vin\n$tend $vin\n"]
    set rec [file join $::work rec.dat]
    file delete $rec
    set code [catch {exec vvp -n $vvp +odelia_params=$params +stim=$stim +record=$rec +period=20e-6 \
                         +thigh=10e-6 +tstart=5e-6 +tend=$tend +trec=1e-6 +vcm=1.5 +ibias=1e-6 +vdd=3.3 +vddc=1.2 \
                         +pwr0=$pwr0 +pwr1=$pwr1} out]
    set mean {}
    if {!$code} {
        set d [odelia_meas::read_columns $rec {time vod}]
        set mean [odelia_meas::window_mean [dict get $d time] [dict get $d vod] [expr {$tend - 0.5e-3}] $tend]
    }
    list $code $out $mean
}
set vvp1 [compile 1]
set vvp0 [compile 0]

test model-missing-params {the model stops on a missing parameter file} -body {
    lrange [model $vvp1 [file join $work no_such_params.txt] 2e-3 0.1e-3] 0 1
} -match glob -result {1 {*cannot read*}}
test model-garbled-params {the model stops on a garbled value} -body {
    lrange [model $vvp1 [write_text garbled.txt [string map {"0.01\n" "0.0l\n"} [read_text $good]]] 2e-3 0.1e-3] 0 1
} -match glob -result {1 {*is not 'name number'*}}
test model-cut-params {the model stops on a file that lacks a parameter} -body {
    set lines [split [string trim [read_text $good]] \n]
    lrange [model $vvp1 [write_text cut.txt [join [lrange $lines 0 end-1] \n]] 2e-3 0.1e-3] 0 1
} -match glob -result {1 {*lacks vo_top*}}
test model-unknown-params {the model stops on an unknown name} -body {
    lrange [model $vvp1 [write_text unknown.txt "[read_text $good]gm3 1e-6\n"] 2e-3 0.1e-3] 0 1
} -match glob -result {1 {*unknown parameter gm3*}}
test model-source-rc {2 mV held: port swapping gives the static gain; classic chopping loses 4 fck (rs cin_a - r_tap cin_b)} -body {
    lassign [model $vvp1 $good 2e-3 4e-3] c1 o1 swap
    lassign [model $vvp0 $good 2e-3 4e-3] c0 o0 chop
    set p [odelia_model::read_params $good]
    set t [odelia_model::loop_gain [dict get $p a_a] [dict get $p gm1] [dict get $p rout1] [dict get $p beta]]
    set eq [expr {[odelia_model::source_rc_error chop 50e3 1.32e-12 50e3] - [odelia_model::source_rc_error chop 4.92e3 1.33e-12 50e3]}]
    list $c1 $c0 [rel [expr {$swap / 2e-3}] [odelia_model::closed_gain [dict get $p beta] $t] 2e-5] \
         [rel [expr {$chop / $swap - 1}] $eq 0.02]
} -result {0 0 1 1}
# the low-power setting's A a quarter of the others': its loop gain T, and the static gain with
# it, falls in that setting alone (by 4.4e-5); a quarter of A also slows the loop, hence 16 ms
test model-setting {the pins choose the setting's preamplifier gain} -body {
    set p [dict replace [tt_params] a_a_lp [expr {[tt a] / 4}] a_b_lp [expr {[tt a] / 4}]]
    set f [file join $work lp_params.txt]
    odelia_model::write_params $f $p {"test parameters, low power's A a quarter"}
    lassign [model $vvp1 $f 2e-3 16e-3 1 0] c1 o1 lp
    lassign [model $vvp1 $f 2e-3 16e-3 0 1] c2 o2 ln
    set g_lp [odelia_model::closed_gain [dict get $p beta] \
        [odelia_model::loop_gain [dict get $p a_a_lp] [dict get $p gm1] [dict get $p rout1] [dict get $p beta]]]
    set g_ln [odelia_model::closed_gain [dict get $p beta] \
        [odelia_model::loop_gain [dict get $p a_a_ln] [dict get $p gm1] [dict get $p rout1] [dict get $p beta]]]
    list $c1 $c2 [rel [expr {$lp / 2e-3}] $g_lp 5e-6] [rel [expr {$ln / 2e-3}] $g_ln 5e-6] [expr {$g_ln / $g_lp - 1 > 3e-5}]
} -result {0 0 1 1 1}
test model-missing-pin {the model stops without a setting pin} -body {
    set stim [write_text stim.txt "0 0\n0.1e-3 0\n"]
    catch {exec vvp -n $vvp1 +odelia_params=$good +stim=$stim +record=[file join $work rec.dat] +period=20e-6 \
               +thigh=10e-6 +tstart=5e-6 +tend=0.1e-3 +trec=1e-6 +vcm=1.5 +ibias=1e-6 +vdd=3.3 +vddc=1.2 +pwr0=0} out
    set out
} -match glob -result {*no +pwr1=*}

cleanupTests
