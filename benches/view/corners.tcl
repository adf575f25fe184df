# ------------------------------------------------------------------------------
# corners.tcl : model parameters at each corner from OTA and passive figures
# ------------------------------------------------------------------------------
# usage: tclsh corners.tcl SIM_OUTPUT [RUN]
# SIM_OUTPUT is the output of `signoff sim ... ota_ac ota_op view_passives`,
# and RUN the words that name that run in the banner. pole1_hz is solved so
# that the model's phase margin in the ota_ac load equals pm_deg, with
# pole2_hz, rout_ohm and cout_f at the model's defaults. R1 and the taps
# scale with the tap unit, and cap1 with the MiM tile, by their ratio to tt,
# so that the typical row gives the model's defaults.

# Model defaults and the ota_ac load
set pole2_hz 110.4e6
set rout_ohm 199.6e3
set cout_f   0.751e-12
set load_r   200e3
set load_c   6e-12
set typical  tt
set r1_ohm   49.10e3
set rtap_ohm 294.6e3
set cap1_f   15.27e-12
set pi       [expr {acos(-1.0)}]

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

proc magnitude {re im} {
    return [expr {hypot($re, $im)}]
}

# Phase margin of the model in the ota_ac load; its unity gain lies at gbw_hz
proc phase_margin {gain_db gbw_hz pole1_hz} {
    global pole2_hz rout_ohm cout_f load_r load_c pi
    set g_load [expr {1.0 / $rout_ohm + 1.0 / $load_r}]
    set b_load [expr {2.0 * $pi * $gbw_hz * ($load_c + $cout_f)}]
    set gm_dc  [expr {pow(10.0, $gain_db / 20.0) * $g_load}]
    set x1 [expr {$gbw_hz / $pole1_hz}]
    set x2 [expr {$gbw_hz / $pole2_hz}]
    set bound [expr {[magnitude $g_load $b_load] * [magnitude 1.0 $x1] * [magnitude 1.0 $x2]}]
    if {$bound <= $gm_dc} {
        fail [format "no feedforward transconductance reaches %g Hz" $gbw_hz]
    }
    set gm_fast [expr {sqrt($bound * $bound - $gm_dc * $gm_dc) / $x1}]
    set slow [expr {$gm_dc - $gm_fast}]
    set re [expr {$gm_fast + $slow / (1.0 + $x1 * $x1)}]
    set im [expr {-$slow * $x1 / (1.0 + $x1 * $x1)}]
    set phase [expr {atan2($im, $re) - atan($x2) - atan2($b_load, $g_load)}]
    return [expr {180.0 + $phase * 180.0 / $pi}]
}

# The margin falls as the two-stage path reaches further up, and above high
# that path alone would carry the gain past gbw_hz.
proc solve_pole1 {gain_db gbw_hz pm_deg} {
    global pole2_hz rout_ohm cout_f load_r load_c pi
    set g_load [expr {1.0 / $rout_ohm + 1.0 / $load_r}]
    set b_load [expr {2.0 * $pi * $gbw_hz * ($load_c + $cout_f)}]
    set ratio [expr {pow(10.0, $gain_db / 20.0) * $g_load / [magnitude $g_load $b_load]
                     / [magnitude 1.0 [expr {$gbw_hz / $pole2_hz}]]}]
    set low 1.0
    set high [expr {$ratio > 1 ? 0.999 * $gbw_hz / sqrt($ratio * $ratio - 1.0) : 1e3 * $gbw_hz}]
    if {!([phase_margin $gain_db $gbw_hz $high] < $pm_deg && $pm_deg < [phase_margin $gain_db $gbw_hz $low])} {
        fail "pm_deg $pm_deg lies outside the model's reach"
    }
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[phase_margin $gain_db $gbw_hz $middle] > $pm_deg} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

if {[llength $argv] ni {1 2}} {
    puts stderr "usage: tclsh corners.tcl SIM_OUTPUT ?RUN?"
    exit 2
}
set path [lindex $argv 0]
set run [expr {[llength $argv] == 2 ? [lindex $argv 1] : $path}]
if {[catch {open $path} channel]} {
    fail "cannot read $path"
}
set lines [split [read $channel] \n]
close $channel

# Figures of each corner
set corners {}
foreach line $lines {
    if {![regexp {^(ota_ac|ota_op|view_passives) (\w+): (.*)$} $line -> bench corner pairs]} {
        continue
    }
    if {$corner ni $corners} {
        lappend corners $corner
    }
    foreach pair [split $pairs ,] {
        set pair [string trim $pair]
        if {![regexp {^(\w+)=(.*)$} $pair -> name value] || ![string is double -strict $value]} {
            fail "$bench $corner: $pair is no figure"
        }
        set figure($corner,$name) $value
    }
}
if {![llength $corners]} {
    fail "$path holds no figures of ota_ac or ota_op"
}

if {$typical ni $corners} {
    fail "$path holds no figures of $typical, against which the passives scale"
}
set rows {}
foreach corner $corners {
    foreach name {gain_db gbw_mhz pm_deg idd_ua tap_kohm tile_ff} {
        if {![info exists figure($corner,$name)]} {
            fail "$corner: no $name"
        }
        if {$name in {tap_kohm tile_ff} && !($figure($corner,$name) > 0)} {
            fail "$corner: $name = $figure($corner,$name) is not positive"
        }
    }
    set gbw_hz [expr {$figure($corner,gbw_mhz) * 1e6}]
    set pole1_hz [solve_pole1 $figure($corner,gain_db) $gbw_hz $figure($corner,pm_deg)]
    set r_scale [expr {$figure($corner,tap_kohm) / $figure($typical,tap_kohm)}]
    set c_scale [expr {$figure($corner,tile_ff) / $figure($typical,tile_ff)}]
    lappend rows [list $corner $figure($corner,gain_db) $gbw_hz $pole1_hz $pole2_hz $figure($corner,idd_ua) \
                      [expr {$r1_ohm * $r_scale}] [expr {$rtap_ohm * $r_scale}] [expr {$cap1_f * $c_scale}]]
}

# Table
set rule "# [string repeat - 78]"
puts $rule
puts "# integrator_corners.txt : model parameters at each corner"
puts $rule
puts "# Written by benches/view/corners.tcl from the extracted figures of"
puts "# $run."
puts [format "# pole1_hz gives the phase margin of ota_ac with pole2_hz at %g MHz." [expr {$pole2_hz / 1e6}]]
puts "# r1_ohm and rtap_ohm scale with the tap unit, and cap1_f with the MiM tile,"
puts "# by their ratio to $typical. The model's defaults are the $typical figures; the"
puts "# view bench runs only corners that have a row here."
puts ""
puts [format "# %-11s%9s%13s%13s%13s%9s%13s%13s%13s" corner gain_db gbw_hz pole1_hz pole2_hz idd_ua \
          r1_ohm rtap_ohm cap1_f]
foreach row $rows {
    lassign $row corner gain gbw pole1 pole2 idd r1 rtap cap1
    puts [format "  %-11s%9.3f%13.5e%13.5e%13.4e%9.3f%13.5e%13.5e%13.5e" $corner $gain $gbw $pole1 $pole2 $idd \
              $r1 $rtap $cap1]
}
