package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
lappend auto_path [file join $root lib]
package require elavi

proc near {value reference tolerance} {
    expr {abs($value / $reference - 1) <= $tolerance}
}

proc case {name} {
    global here
    file join $here cases $name
}

# A characterisation row with every column; values are the terminal values
# of Nx 4 at 3 mA and tt_27 from the design notes of the engine, unless given
proc row {nx current vce args} {
    set row [dict create nx $nx ic_a $current vce_v $vce vbe_v 0.9 gm_s 0.05511 rpi_ohm 10410 \
        rb_ohm 17.97 cpi_f 23.92e-15 cmu_f 7.55e-15 ccs_f 3.13e-15 cout_f 20e-15 go_s 1e-4 \
        ft_hz 2.79e11 gm_op_s 0.09 rbi_op_ohm 14.6 cpi_op_f 29.8e-15 cmu_op_f 5.2e-15 ccs_op_f 3.1e-15]
    dict merge $row $args
}

# Transimpedance as a command prefix
proc single_pole {dc pole frequency} {
    set x [expr {$frequency / $pole}]
    set scale [expr {$dc / (1 + $x * $x)}]
    list $scale [expr {-$scale * $x}]
}

proc flat {density frequency} {
    return $density
}

proc rising {slope frequency} {
    expr {$slope * $frequency}
}

set kt27 [expr {1.380649e-23 * 300.15}]
set charge 1.602176634e-19

# LOOKUP

set rows [list \
    [row 4 1e-3 0.85 gm_s 0.02765 rpi_ohm 27050] \
    [row 4 3e-3 0.85] \
    [row 4 1e-3 1.1 gm_s 0.02865 rpi_ohm 28050] \
    [row 4 3e-3 1.1 gm_s 0.05711] \
    [row 2 1e-3 0.85 gm_s 0.02 rpi_ohm 20000]]

test lookup-point {a grid point gives its own row} -body {
    set values [elavi::halfcircuit::lookup $rows 4 3e-3 0.85]
    list [dict get $values gm_s] [dict get $values rpi_ohm]
} -result {0.05511 10410.0}

test lookup-between {halfway between two currents gives the mean, whatever the order of the rows} -body {
    set forward [elavi::halfcircuit::lookup $rows 4 2e-3 0.85]
    set backward [elavi::halfcircuit::lookup [lreverse $rows] 4 2e-3 0.85]
    list [format %.5f [dict get $forward gm_s]] [format %.5f [dict get $backward gm_s]]
} -result {0.04138 0.04138}

test lookup-vce {a VCE between the two levels blends them, and each level gives its own row} -body {
    list [format %.5f [dict get [elavi::halfcircuit::lookup $rows 4 3e-3 0.975] gm_s]] \
        [format %.5f [dict get [elavi::halfcircuit::lookup $rows 4 3e-3 1.1] gm_s]] \
        [format %.5f [dict get [elavi::halfcircuit::lookup $rows 4 3e-3 0.85] gm_s]]
} -result {0.05611 0.05711 0.05511}

test lookup-vce-slack {a VCE within one part in 1e9 of either level is held at that level} -body {
    list [format %.5f [dict get [elavi::halfcircuit::lookup $rows 4 3e-3 [expr {1.1 * (1 + 0.5e-9)}]] gm_s]] \
        [format %.5f [dict get [elavi::halfcircuit::lookup $rows 4 3e-3 [expr {0.85 * (1 - 0.5e-9)}]] gm_s]]
} -result {0.05711 0.05511}

# Each lookup just past the range stops with the range code, naming the
# device, its case and the value
proc range_error {args} {
    set status [catch {elavi::halfcircuit::lookup {*}$args} message options]
    list $status [dict get $options -errorcode] $message
}

set device [elavi::halfcircuit::device_name t1 4 slow_125]

test device-name {a device is named by role, Nx and case} -body {
    list $device [elavi::halfcircuit::device_name d5 2 {its case}]
} -result {{T1 (Nx 4) at slow_125} {D5 (Nx 2) at its case}}

test lookup-vce-above {a VCE just above the highest level stops naming the device, its case and the VCE} -body {
    range_error $rows 4 3e-3 1.1001 $device
} -result {1 {ELAVI RANGE} {T1 (Nx 4) at slow_125: VCE 1.1 V lies outside the characterised 0.85 to 1.1 V}}

test lookup-vce-below {a VCE just below the lowest level stops naming the device, its case and the VCE} -body {
    range_error $rows 4 3e-3 0.8499 $device
} -result {1 {ELAVI RANGE} {T1 (Nx 4) at slow_125: VCE 0.8499 V lies outside the characterised 0.85 to 1.1 V}}

test lookup-vce-far {a VCE well past the levels in either direction stops} -body {
    list [lrange [range_error $rows 4 3e-3 1.4 $device] 0 1] [lrange [range_error $rows 4 3e-3 0.4 $device] 0 1]
} -result {{1 {ELAVI RANGE}} {1 {ELAVI RANGE}}}

test lookup-current-above {a current just above the top stops naming the device, its case and the current} -body {
    list [range_error $rows 4 3.0031e-3 0.85 $device] \
        [format %.5f [dict get [elavi::halfcircuit::lookup $rows 4 3.0029e-3 0.85 $device] gm_s]]
} -result {{1 {ELAVI RANGE} {T1 (Nx 4) at slow_125: Nx 4 at 0.003003 A lies outside the characterised 0.001 to 0.003 A}} 0.05511}

test lookup-current-below {a current just below the bottom stops naming the device, its case and the current} -body {
    list [range_error $rows 4 0.9989e-3 1.1 $device] \
        [format %.5f [dict get [elavi::halfcircuit::lookup $rows 4 0.9991e-3 1.1 $device] gm_s]]
} -result {{1 {ELAVI RANGE} {T1 (Nx 4) at slow_125: Nx 4 at 0.0009989 A lies outside the characterised 0.001 to 0.003 A}} 0.02865}

test lookup-unnamed {with no device given the range error carries the bare message} -body {
    range_error $rows 4 3e-3 1.2
} -result {1 {ELAVI RANGE} {VCE 1.2 V lies outside the characterised 0.85 to 1.1 V}}

test lookup-nx-code {an Nx with no rows lies outside the characterisation, and the device is named} -body {
    lrange [range_error $rows 6 1e-3 0.85 $device] 1 2
} -result {{ELAVI RANGE} {T1 (Nx 4) at slow_125: no characterisation for Nx 6}}

test levels-order {the levels around a VCE and the fraction between them, the outer levels held exactly} -body {
    list [elavi::halfcircuit::levels {0.3 0.4 0.55 0.7} 0.5] [elavi::halfcircuit::levels {0.3 0.4 0.55 0.7} 0.3] \
        [elavi::halfcircuit::levels {0.3 0.4 0.55 0.7} 0.7]
} -result [list [list 0.4 0.55 [expr {(0.5 - 0.4) / (0.55 - 0.4)}]] {0.3 0.3 0.0} {0.7 0.7 0.0}]

test lookup-above {a current past the characterised range fails} -body {
    elavi::halfcircuit::lookup $rows 4 3.1e-3 0.85
} -returnCodes error -match glob -result {Nx 4 at 0.0031 A lies outside*}

test lookup-below {a current below the characterised range fails} -body {
    elavi::halfcircuit::lookup $rows 4 0.9e-3 0.85
} -returnCodes error -match glob -result {*outside*}

test lookup-one-current {an Nx with one current can't be interpolated and fails} -body {
    elavi::halfcircuit::lookup $rows 2 1e-3 0.85
} -returnCodes error -match glob -result {*outside*}

test lookup-nx {an Nx that was not characterised fails} -body {
    elavi::halfcircuit::lookup $rows 6 1e-3 0.85
} -returnCodes error -result {no characterisation for Nx 6}

# NODAL SOLUTION

test solve-divider {a current into in through 1 kOhm into 250 Ohm to ground gives 250 Ohm at outn} -body {
    set circuit [dict create g {{in outn 1e-3} {outn 0 4e-3}} c {} gm {} noise {}]
    set system [elavi::halfcircuit::matrices $circuit]
    set z [elavi::halfcircuit::transfers $system 1e6 outn]
    list [format %.6f [lindex [dict get $z in] 0]] [format %.6f [lindex [dict get $z outn] 0]] \
        [format %.6f [lindex [elavi::halfcircuit::extended_zt $system 1e6] 0]]
} -result {250.000000 250.000000 -250.000000}

test solve-gm-sense {a transconductance from outn to ground inverts: v(outn) = -gm Rin RL per amp} -body {
    set circuit [dict create g {{in 0 1e-3} {outn 0 2e-3}} c {} gm {{outn 0 in 0 0.05}} noise {}]
    set z [elavi::halfcircuit::transfers [elavi::halfcircuit::matrices $circuit] 1e6 outn]
    format %.4f [lindex [dict get $z in] 0]
} -result {-25000.0000}

test solve-pole {R against C at outn is down 3 dB with -45 degrees at 1/(2 pi R C)} -body {
    set circuit [dict create g {{outn 0 1e-3}} c {{outn 0 1e-12}} gm {} noise {}]
    set system [elavi::halfcircuit::matrices $circuit]
    set pole [expr {1 / (2 * acos(-1) * 1e3 * 1e-12)}]
    lassign [dict get [elavi::halfcircuit::transfers $system $pole outn] outn] re im
    list [format %.3f [expr {hypot($re, $im)}]] [format %.3f [expr {atan2($im, $re) * 180 / acos(-1)}]]
} -result {707.107 -45.000}

test solve-floating {a node with no path to ground is a singular matrix and fails} -body {
    set circuit [dict create g {{in outn 1e-3}} c {} gm {} noise {}]
    elavi::halfcircuit::transfers [elavi::halfcircuit::matrices $circuit] 1e6 outn
} -returnCodes error -match glob -result {*singular*}

# DEVICE

test substrate-cout {the stamped device alone, base and emitter grounded, shows the characterised cout} -body {
    set values [row 4 3e-3 0.85]
    set circuit [dict create g {} c {} gm {} noise {}]
    set circuit [elavi::halfcircuit::hbt $circuit q c 0 0 $values 3e-3 4e-6 27 6.93]
    set system [elavi::halfcircuit::matrices $circuit]
    lassign [dict get [elavi::halfcircuit::transfers $system 1e9 c] c] zr zi
    set magnitude [expr {$zr * $zr + $zi * $zi}]
    set cout [expr {-$zi / $magnitude / (2 * acos(-1) * 1e9)}]
    list [near $cout 20e-15 1e-9] [expr {[elavi::halfcircuit::substrate $values] < 20e-15 - 7.55e-15}]
} -result {1 1}

test hbt-noise {each device's noise: rbx, rbi and re behind rb, 2q IB, and 2q IC degenerated as gm is} -body {
    set values [row 4 3e-3 0.85]
    set circuit [dict create g {} c {} gm {} noise {}]
    set circuit [elavi::halfcircuit::hbt $circuit q c b e $values 3e-3 4e-6 27 6.93]
    set re [expr {1 / 0.05511 - 1 / 0.09}]
    set hand [list \
        [list b q_b [expr {4 * $kt27 * (6.93 + 14.6 + $re) / (17.97 * 17.97)}]] \
        [list q_b e [expr {2 * $charge * 4e-6}]] \
        [list c e [expr {2 * $charge * 3e-3 * pow(0.05511 / 0.09, 2)}]]]
    set found {}
    foreach source [dict get $circuit noise] expected $hand {
        lappend found [expr {[lrange $source 0 1] eq [lrange $expected 0 1] && [near [lindex $source 2] [lindex $expected 2] 1e-9]}]
    }
    list [llength [dict get $circuit noise]] {*}$found
} -result {3 1 1 1}

test hbt-no-re {a terminal gm at or above the intrinsic one fails, as it leaves no re} -body {
    set circuit [dict create g {} c {} gm {} noise {}]
    elavi::halfcircuit::hbt $circuit q c b e [row 4 3e-3 0.85 gm_op_s 0.05] 3e-3 4e-6 27 6.93
} -returnCodes error -match glob -result {q: the terminal gm*}

test rbx-card {rbx is the card's 6.93 Ohm at Nx 4, scaled by Nx, the section and the temperature} -body {
    list [format %.3f [elavi::halfcircuit::extrinsic_base 4 1.0 27]] \
        [format %.3f [elavi::halfcircuit::extrinsic_base 2 0.88 27]] \
        [format %.3f [elavi::halfcircuit::extrinsic_base 4 1.0 125]]
} -result [list 6.930 [format %.3f [expr {6.93 * pow(2, 0.95) * 0.88}]] \
    [format %.3f [expr {6.93 * pow(398.15 / 300.15, 0.9)}]]]

test substrate-short {a cout below what the hybrid-pi alone gives fails} -body {
    elavi::halfcircuit::substrate [row 4 3e-3 0.85 cout_f 10e-15]
} -returnCodes error -match glob -result {the hybrid-pi alone gives*}

# PAPER'S MODEL

set point [dict create ic_t1 3e-3 vce_t1 0.85 ib_t1 6e-6 ohm_rc 150.0 ohm_rf 800.0 temp 27 \
    ic_t3 1.5e-3 vce_t3 1.1 ib_t3 3e-6 ic_t5 2e-3 vce_t5 1.1 ib_t5 4e-6]
set record {nx {input 4}}

test paper-equations {Eq. 4 to 8 at a point worked by hand} -body {
    set model [elavi::halfcircuit::paper $point $rows $record]

    # Hand values: gm 55.11 mS, rpi 10410, rb 17.97, Cpi 23.92 fF, Cmu 7.55 fF, Ccs 3.13 fF
    set ao [expr {0.05511 * 150 * 10410 / (17.97 + 10410)}]
    set reff [expr {10410 * 800 / (10410 * (1 + $ao) + 800)}]
    set ct [expr {100e-15 + 23.92e-15 + 7.55e-15 * (1 + $ao)}]
    set tau [expr {150 * (2 * 7.55e-15 + 3.13e-15)}]
    set rfp [expr {800.0 * 10410 / (800 + 10410)}]
    list [near [dict get $model ao] $ao 1e-9] [near [dict get $model reff] $reff 1e-9] \
        [near [dict get $model ct] $ct 1e-9] [near [dict get $model tau] $tau 1e-9] \
        [near [dict get $model rfp] $rfp 1e-9] [format %.3f $ao] [format %.2f $reff] \
        [near [dict get $model eq10_hz] [expr {1.07 * $ao / (2 * acos(-1) * $reff * $ct)}] 1e-9] \
        [near [dict get $model eq10_rf_hz] [expr {1.07 * $ao / (2 * acos(-1) * 800 * $ct)}] 1e-9]
} -result {1 1 1 1 1 8.252 85.75 1 1}

test paper-zt {Eq. 3 at low frequency is Ao Reff, and its -3 dB point on the bench's grid is the closed form's} -body {
    set model [elavi::halfcircuit::paper $point $rows $record]
    set figures [elavi::halfcircuit::ac_figures [list elavi::halfcircuit::paper_zt $model]]
    list [near [lindex [elavi::halfcircuit::paper_zt $model 1e3] 0] [dict get $model rt] 1e-9] \
        [near [expr {[dict get $figures bw_ghz] * 1e9}] [dict get $model f3db_hz] 0.003]
} -result {1 1}

test paper-bessel {at a damping of sqrt(3)/2 the -3 dB point is 0.786 of the natural frequency} -body {
    set b [expr {1 / pow(2 * acos(-1) * 20e9, 2)}]
    set a [expr {sqrt(3) * sqrt($b)}]
    set f3db [elavi::halfcircuit::two_pole_f3db $a $b]
    set figures [elavi::halfcircuit::ac_figures [list elavi::halfcircuit::paper_zt [dict create a $a b $b rt 750.0]]]
    list [near $f3db [expr {0.786 * 20e9}] 0.001] [near [expr {[dict get $figures bw_ghz] * 1e9}] $f3db 0.003]
} -result {1 1}

# BENCH FIGURES

test ac-single-pole {one pole at 5 GHz: bandwidth 5 GHz and the group delay's fall to it} -body {
    set figures [elavi::halfcircuit::ac_figures {single_pole 1000.0 5e9}]
    set tau [expr {1 / (2 * acos(-1) * 5e9)}]
    set delays [dict get $figures delays]
    set last [expr {100e6 * pow(500, ([llength $delays] - 1) / 539.0)}]
    set hand [expr {$tau / (1 + pow(100e6 / 5e9, 2)) - $tau / (1 + pow($last / 5e9, 2))}]
    list [near [dict get $figures bw_ghz] 5.0 0.001] [near [dict get $figures gd_var_ps] [expr {$hand * 1e12}] 0.01] \
        [format %.2f [dict get $figures zt_dbohm]] [llength $delays]
} -result {1 1 60.00 340}

test ac-swapped {an inverted output prints 0 dBOhm, as the bench does} -body {
    dict get [elavi::halfcircuit::ac_figures {single_pole -1000.0 5e9}] zt_dbohm
} -result 0.0

test ac-flat {no -3 dB point below 50 GHz prints a bandwidth of 0} -body {
    dict get [elavi::halfcircuit::ac_figures {single_pole 1000.0 1e15}] bw_ghz
} -result 0

# NOISE

test noise-flat {a flat density averages to itself and integrates to its band} -body {
    set figures [elavi::noise::figures {flat 1e-22}]
    list [near [dict get $figures in_avg_pa] 10.0 1e-9] \
        [near [dict get $figures sens_uapp] [expr {2 * 7.035 * sqrt(1e-22 * (14e9 - 1e6)) * 1e6}] 1e-9]
} -result {1 1}

test noise-rising {a density rising as f integrates exactly with the edges cut} -body {
    set figures [elavi::noise::figures {rising 1e-32}]
    set band [expr {1e-32 * (7e9 * 7e9 - 1e6 * 1e6) / 2}]
    near [dict get $figures in_avg_pa] [expr {sqrt($band / (7e9 - 1e6)) * 1e12}] 1e-9
} -result 1

test noise-negative {a negative density fails} -body {
    elavi::noise::figures {flat -1e-22}
} -returnCodes error -match glob -result {*not a positive number*}

test noise-garbled {a density that is not a number fails} -body {
    elavi::noise::figures {flat nan}
} -returnCodes error -match glob -result {*not a positive number*}

test noise-full-twice {the full circuit's density is twice the half's, in both models} -body {
    set circuit [dict create g {{in outn 1e-3} {outn 0 4e-3}} c {} gm {} noise {{in outn 1e-23} {outn 0 2e-23}}]
    set system [elavi::halfcircuit::matrices $circuit]
    set values [dict create t1 [row 4 3e-3 0.85] t3 [row 2 1.5e-3 1.1] t5 [row 4 2e-3 1.1]]
    list [expr {[elavi::noise::extended $circuit $system 1e9] / [elavi::noise::extended_half $circuit $system 1e9]}] \
        [expr {[elavi::noise::paper $values $point 1e9] / [elavi::noise::paper_half $values $point 1e9]}]
} -result {2.0 2.0}

test noise-rf-paper {Eq. 11 with every source but RF at zero is 4kT/RF} -body {
    set quiet [dict merge $point {ic_t1 0 ib_t1 0 ic_t3 0 ib_t3 0 ic_t5 0 ib_t5 0 ohm_rc 1e300}]
    set values [dict create t1 [row 4 3e-3 0.85 rb_ohm 0] t3 [row 2 1.5e-3 1.1 rb_ohm 0] \
        t5 [row 4 2e-3 1.1 rb_ohm 0]]
    set half [elavi::noise::paper_half $values $quiet 1e9]
    near $half [expr {4 * $kt27 / 800.0}] 1e-12
} -result 1

# Rows of Nx 2 and 4 at every VCE level, the same values at each, so that
# the DC model's VCE moves no terminal value
set tables {}
foreach nx {4 2} {
    foreach vce {0.3 0.4 0.55 0.7 0.85 1.1 1.4} {
        lappend tables [row $nx 1e-3 $vce] [row $nx 3e-3 $vce]
    }
}
set full [dict merge $point {ic_d1 3e-3 ib_d1 6e-6 vce_d1 0.9 ic_d5 2e-3 ib_d5 4e-6 vce_d5 0.9
    ohm_r3 130.0 ohm_r5 50.0 vbic_rbx 1.0}]
set whole_record {nx {input 4 load_diode 2 feedback_follower 2 output_follower 4 output_diode 2}}

test noise-rf-extended {the half circuit with RF's source alone gives 4kT/RF at 1 MHz} -body {
    set circuit [elavi::halfcircuit::circuit $full $tables $whole_record]
    set kept [lsearch -all -inline -index 0 [dict get $circuit noise] f1]
    set kept [lsearch -all -inline -index 1 $kept in]
    dict set circuit noise $kept
    set system [elavi::halfcircuit::matrices $circuit]
    list [llength $kept] [near [elavi::noise::extended_half $circuit $system 1e6] [expr {4 * $kt27 / 800.0}] 0.03]
} -result {1 1}

test noise-paper-hand {Eq. 11 to 13 at a point worked by hand} -body {
    set values [dict create t1 [row 4 3e-3 0.85] t3 [row 2 1.5e-3 1.1 gm_s 0.04 rpi_ohm 20000 rb_ohm 30.0] \
        t5 [row 4 2e-3 1.1 gm_s 0.045 rpi_ohm 15000 rb_ohm 20.0]]
    set w [expr {2 * acos(-1) * 5e9}]
    set kt $kt27
    set q $charge

    # T3, Eq. 13: Ze3 = 1/gm3 against RF, base shot through Cmu3 against Zpi3, rb3 + RF
    set ze3 [expr {1 / 0.04 * 800 / (1 / 0.04 + 800)}]
    set zb3 [expr {1 / (pow(1 / 20000.0, 2) + pow($w * (23.92e-15 + 7.55e-15), 2))}]
    set vn3 [expr {2 * $q * 1.5e-3 * $ze3 * $ze3 + 2 * $q * 3e-6 * $zb3 + 4 * $kt * (30 + 800)}]

    # T5, Eq. 12
    set zb5 [expr {1 / (pow(1 / 15000.0, 2) + pow($w * (23.92e-15 + 7.55e-15), 2))}]
    set vn5 [expr {2 * $q * 2e-3 / (0.045 * 0.045) + 2 * $q * 4e-6 * $zb5 + 4 * $kt * 20}]

    # Eq. 11
    set ypi [expr {pow(1 / 10410.0, 2) + pow($w * 23.92e-15, 2)}]
    set hand [expr {4 * $kt / 800 + 4 * $kt * 17.97 * pow($w * 100e-15, 2) + 2 * $q * 6e-6 \
        + $ypi / pow(0.05511, 2) * (2 * $q * 3e-3 + 4 * $kt / 150 + $vn3 / 22500 + $vn5 / 22500)}]
    near [elavi::noise::paper_half $values $point 5e9] $hand 1e-9
} -result 1

test circuit-range-case {a device of the half circuit outside the levels stops naming its role, Nx and the point's case} -body {
    set status [catch {elavi::halfcircuit::circuit [dict merge $full {vce_t5 1.45 case slow_125}] $tables $whole_record} message options]
    list $status [dict get $options -errorcode] $message
} -result {1 {ELAVI RANGE} {T5 (Nx 4) at slow_125: VCE 1.45 V lies outside the characterised 0.3 to 1.4 V}}

test circuit-range-no-case {a point with no case is said to be at its case} -body {
    catch {elavi::halfcircuit::circuit [dict merge $full {vce_d1 0.25}] $tables $whole_record} message
    return $message
} -result {D1 (Nx 2) at its case: VCE 0.25 V lies outside the characterised 0.3 to 1.4 V}

test paper-range-case {the paper's model stops on T1 outside the characterisation, naming the case} -body {
    set status [catch {elavi::halfcircuit::paper [dict merge $point {ic_t1 3.1e-3 case fast_m40}] $tables $record} message options]
    list $status [dict get $options -errorcode] $message
} -result {1 {ELAVI RANGE} {T1 (Nx 4) at fast_m40: Nx 4 at 0.0031 A lies outside the characterised 0.001 to 0.003 A}}

# BUDGET

test budget-nodes {the budget adds exactly the plan's six capacitors, and the loads are there without it} -body {
    set bare [dict get [elavi::halfcircuit::circuit $full $tables $whole_record 0] c]
    set budgeted [dict get [elavi::halfcircuit::circuit $full $tables $whole_record 1] c]
    set added [lrange $budgeted [llength $bare] end]
    set loads [lmap element $bare {
        lassign $element a b farad
        expr {$b eq "0" && $a in {in outn} && $farad == 100e-15 ? $a : [continue]}
    }]
    list [expr {[lrange $budgeted 0 [llength $bare]-1] eq $bare}] \
        [lmap element $added {list {*}[lrange $element 0 1] [expr {[lindex $element 2] * 1e15}]}] $loads
} -result {1 {{in 0 3.0} {in a1 0.5} {in c1 0.5} {in f1 0.5} {f1 0 5.0} {outn 0 10.0}} {in outn}}

# A probe run of the record as op_deck and the sizing's probes print it: the
# sinks, rppd at two lengths of each width, cap_cmim at two sides, the bias cell
set record_file [elavi::sizing::read [elavi::sizing::path]]
set probe [dict merge $full {
    ohm_rc 155.0 ohm_rf 840.0 cap_cr 100e-15 temp 27 idd 12.75e-3
    ids_tail 5.55e-3 vdss_tail 0.34 vs_tail 0.176 ng_tail 24 vd_tail 1.15 cd_tail 1.5e-13 gd_tail 4e-4
    ids_feedback 1.48e-3 vdss_feedback 0.34 vs_feedback 0.18 ng_feedback 6 vd_feedback 2.0 cd_feedback 2.7e-14 gd_feedback 7e-5
    ids_output 1.87e-3 vdss_output 0.34 vs_output 0.17 ng_output 8 vd_output 1.17 cd_output 4.1e-14 gd_output 1.2e-4
    rw_1 1e-6 rl_1 1e-6 rr_1 327.0 rw_2 1e-6 rl_2 8e-6 rr_2 2125.0
    rw_3 4e-6 rl_3 1e-6 rr_3 82.0 rw_4 4e-6 rl_4 8e-6 rr_4 536.0
    rw_5 6e-6 rl_5 1e-6 rr_5 55.0 rw_6 6e-6 rl_6 8e-6 rr_6 357.0
    cs_1 6e-6 cc_1 5.5e-14 cs_2 12e-6 cc_2 2.18e-13
    vce_q1 0.8 vce_q2 0.9 vce_dh 0.8 vce_qh 0.8 vce_ds1 0.8 vce_ds2 0.8
    ic_t2 3e-3 vce_t2 0.85 ic_d2 3e-3 vce_d2 0.9 ic_t4 1.5e-3 vce_t4 1.1 ic_t6 2e-3 vce_t6 1.1 ic_d6 2e-3 vce_d6 0.9
    node_tail 1.15 node_f1 2.0 node_f2 2.0 node_outn 1.17 node_outp 1.17
}]
set limits_file [file join [file dirname $here] signoff tia.limits.toml]

# Four figures of each netlist are compared, and the largest VCE, which the
# node target holds
test report-budget {the extracted table holds the budgeted model and the schematic table the bare one} -body {
    set run [dict create point $probe ac {zt_dbohm 57.0 bw_ghz 9.0 gd_var_ps 8.0} noise {in_avg_pa 8.0 sens_uapp 17.0}]
    set extracted [dict create tt_27 {transimpedance 57.0 bandwidth 9.0 group_delay 8.0 noise 8.0 sensitivity 17.0}]
    set report [elavi::compare::report $limits_file tt_27 [dict create tt_27 $tables] $record_file \
        [dict create tt_27 $run] $extracted [case compare_values.csv]]
    set bare [dict get [elavi::compare::predict $limits_file tt_27 $probe $tables $record_file 0] extended bw_ghz]
    set budgeted [dict get [elavi::compare::predict $limits_file tt_27 $probe $tables $record_file 1] extended bw_ghz]
    set text [dict get $report text]
    set split [string first "## With the parasitic budget" $text]
    list [expr {abs($bare / $budgeted - 1) > 0.02}] \
        [expr {[string first [format "| %.3g |" $bare] [string range $text 0 $split]] >= 0}] \
        [expr {[string first [format "| %.3g |" $budgeted] [string range $text $split end]] >= 0}] \
        [expr {[string first [format "| %.3g |" $bare] [string range $text $split end]] >= 0}] \
        [llength [dict get $report compared]] \
        [lmap row {vce supply_current sink_margin} {expr {"engine:tt_27:$row" in [dict get $report compared]}}]
} -result {1 1 1 0 11 {1 0 0}}

# ERRORS AND TARGETS

test target-transimpedance {1.49 dB is within, 1.51 dB either way misses} -body {
    lmap predicted {57.49 57.51 54.49} {
        elavi::compare::missed transimpedance [elavi::compare::error_of transimpedance $predicted 56.0]
    }
} -result {0 1 1}

test target-bandwidth {24.9 % is within, 25.1 % either way misses} -body {
    lmap predicted {12.49 12.51 7.49} {
        elavi::compare::missed bandwidth [elavi::compare::error_of bandwidth $predicted 10.0]
    }
} -result {0 1 1}

test target-noise {19.9 % of noise power is within, 20.1 % either way misses} -body {
    lmap ratio {1.199 1.201 0.799} {
        elavi::compare::missed noise [elavi::compare::error_of noise [expr {8.0 * sqrt($ratio)}] 8.0]
    }
} -result {0 1 1}

test target-group-delay {group delay has no target and never misses} -body {
    list [elavi::compare::missed group_delay [elavi::compare::error_of group_delay 20.0 8.0]] \
        [elavi::compare::verdict group_delay 12.0]
} -result {0 {no target}}

test target-garbled {a figure that is not a number fails} -body {
    elavi::compare::error_of bandwidth 9.5 nan
} -returnCodes error -match glob -result {bandwidth: nan is not a number}

test target-no-bandwidth {a bandwidth of 0 from ngspice fails rather than dividing} -body {
    elavi::compare::error_of bandwidth 9.5 0
} -returnCodes error -match glob -result {bandwidth: ngspice gives 0 GHz}

# PENDING LIST

set compared {engine:tt_27:noise engine:tt_27:bandwidth engine:slow_125:noise engine:slow_125:bandwidth}
set misses {
    {engine:tt_27:noise noise tt_27 {extended 6 against 8}}
    {engine:slow_125:bandwidth bandwidth slow_125 {extended 6 against 9}}
}

test judge-unlisted {a miss that is not listed is named with its figure and corner} -body {
    elavi::compare::judge $misses {engine:slow_125:bandwidth} $compared
} -result {{unlisted miss of noise at tt_27: engine:tt_27:noise, extended 6 against 8}}

test judge-order {the same misses in the other order give the same messages} -body {
    lsort [elavi::compare::judge [lreverse $misses] {} $compared]
} -result [lsort [elavi::compare::judge $misses {} $compared]]

test judge-listed {misses that are all listed give no message} -body {
    elavi::compare::judge $misses {engine:tt_27:noise engine:slow_125:bandwidth} $compared
} -result {}

test judge-met {a listed row that was compared and met is named, one not compared is not} -body {
    elavi::compare::judge {} {engine:tt_27:noise engine:fast_m40:noise engine:tt_27:noise_extracted} $compared
} -result {{listed engine:tt_27:noise is met now: take its row off signoff/pending}}

test listed-keys {only engine rows of the pending list are read} -body {
    elavi::compare::listed [case compare_pending.txt]
} -result {engine:tt_27:noise engine:slow_125:bandwidth_extracted}

# EXTRACTED FIGURES

set four {transimpedance bandwidth group_delay noise}

test extracted-good {the corner rows are read, quoted fields and other rows passed over} -body {
    set table [elavi::compare::extracted [case compare_values.csv] $four {tt_27 slow_125}]
    list [dict get $table tt_27 bandwidth] [dict get $table slow_125 noise]
} -result {10.2 9.47296}

foreach {name file message} {
    header   compare_values_header.csv   {*the header is not*}
    missing  compare_values_missing.csv  {*no noise at slow_125}
    twice    compare_values_twice.csv    {*bandwidth at tt_27 a second time}
    garbled  compare_values_garbled.csv  {*is not a number: 9.1x}
    schematic compare_values_schematic.csv {*from the schematic netlist*}
    quote    compare_values_quote.csv    {*unbalanced quotes*}
} {
    test extracted-$name "a values file with a fault ($name) fails" -body {
        elavi::compare::extracted [case $file] $four {tt_27 slow_125}
    } -returnCodes error -match glob -result $message
}

test extracted-absent {a values file that does not exist fails} -body {
    elavi::compare::extracted [case compare_values_none.csv] $four {tt_27}
} -returnCodes error -match glob -result {*no such file*}

# BENCH DECKS

test bench-deck-header {the deck carries signoff's model, temperature and supply lines, and prints before .endc} -body {
    global root
    set deck [split [elavi::compare::bench_deck [file join $root signoff tia.limits.toml] slow_125 \
        /tmp/tia.spice [file join $root benches ac.sp] {zt_dbohm bw_ghz}] \n]
    set fixture [split [string trim [elavi::spice::read_file [file join $root tests fixtures slow_125.sp]]] \n]
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    set expected [lmap line [lrange $fixture 1 end] {string map [list /opt/pdk/ihp-sg13g2 $kit] [string trim $line]}]
    set expected [lsearch -all -inline -not -glob $expected .option*]
    set end [lsearch -exact $deck .endc]
    list [expr {[lrange $deck 1 [llength $expected]] eq $expected}] [lindex $deck [llength $expected]+1] \
        [lindex $deck $end-1] [lindex $deck 0]
} -result {1 {.include /tmp/tia.spice} {print zt_dbohm bw_ghz > values.txt} {* tia ac: transimpedance, bandwidth and group delay}}

test bench-elements-no-dut {a bench that places no Xdut of tia before .control fails} -body {
    elavi::compare::bench_elements [case compare_bench_no_control.sp]
} -returnCodes error -match glob -result {*places no Xdut of tia before .control}

test bench-deck-no-control {a bench without .endc fails} -body {
    elavi::compare::bench_deck [file join $root signoff tia.limits.toml] tt_27 /tmp/tia.spice \
        [case compare_bench_no_control.sp] {x}
} -returnCodes error -match glob -result {*has no .endc line}

cleanupTests
