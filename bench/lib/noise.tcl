source [file join [file dirname [info script]] oscillator.tcl]

namespace eval noise {
    variable kicks 28          ;# single kicks, each at its own phase of the cycle
    variable charge 0.2e-15    ;# charge of a single kick, C
    variable kick_width 10e-12 ;# half base of the triangular kick
    variable spacing 4         ;# periods from one kick to the next
    variable start 10e-9       ;# ring start-up before the first kick
    variable step 6e-12        ;# largest time step, about 200 a cycle
    variable control_step 0.02 ;# vctrl step of the check on the frozen ring's sensitivity
    variable frozen 16         ;# phases of the cycle at which the ring is frozen for .noise
    variable nodes {ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n}
    variable sweep "dec 10 1k 1g"  ;# the white level is read at 300 MHz and above
    variable summary "dec 1 10k 1g" ;# device summaries of the frozen ring, for the split by source
    variable python [spice::path build/venv/bin/python]
    variable rtl [spice::path rtl/pll_icp.sv]

    # RING GENERATORS BY SOURCE
    # Every generator in the frozen ring's summaries is placed by its instance path. A pattern
    # covers the instance and everything inside it, x? is any of the four delay cells, and each
    # generator must fall in exactly one group. The fine line's diode is not behind the filter,
    # so it has a group of its own beside the V2I.
    variable groups {
        bias             {xbias xring.xm41 xring.xm44}
        fine_line        {xring.xm47}
        filter_resistors {xring.xr1 xring.xr5 xring.xr4 xring.xm42 xring.xm43 xring.xm45 xring.xm46 xring.xm49}
        replica          {xring.xr2 xring.xr3 xring.xr6 xring.xr7 xring.xm48 xring.xm5? xring.xm6? xring.xm7[0-8]}
        tails            {xring.x?.xm[7-9] xring.x?.xm1[1-9] xring.x?.xm2? xring.x?.xm30
                          xring.x?.xm3[7-9] xring.x?.xm4? xring.x?.xm5[0-6] xring.x?.xm60}
        switching        {xring.x?.xm[1-6] xring.x?.xm10 xring.x?.xm3[1-6] xring.x?.xm5[7-9]}
        rest             {xconvert xring.xm[1-9] xring.xm[1-3]? xring.xm40 xring.xm[89]? xring.xm10? r_ib_cp r_ib_cmp r_ib_dcc r_sum r_dummy}
    }

    # EXTRACTED RING CORE BY NETS
    # The extraction keeps no instance names, so its devices are placed by the nets on their
    # terminals instead: {drain gate source} for a transistor and {end end} for a resistor, either
    # way round, since the merge may turn a device. x? is any of the four cells. The merge leaves
    # out the dummies tied off to one rail, so no rule places them.
    # Everything in the deck outside the ring core is still placed by the table above.
    variable nets {
        bias             {{ib_ring ib_ring VSS} {ib_v2i ib_v2i VSS}}
        fine_line        {{ifine ifine VSS}}
        filter_resistors {{vtail ib_*} {swing_top swing_ref} {vtail filt_fast* ib_*} {swing_top filt_fast_b swing_ref}}
        replica          {{VDD swing_mid} {swing_mid swing_top} {VSS swing_top} {vbp vbp_zero} {swing_top vtail VSS}
                          {replica_* * *} {amp_* * *} {vbp amp_mirror VDD} {VDD vbp_zero VDD}}
        tails            {{x?_sum? * *} {x?_tail?_? * *} {x?_tail1 band_n x?_share}}
        switching        {{ph?? * *} {x?_mid? * *} {x?_latch * *}}
        rest             {{code?_* code* *} {band_n band *} {filt_fast_b filt_fast *}}
    }
}

# OPERATING POINT
# Code, vctrl, Kv and the loop's parts at N = 16, from the parameter file through the model, and
# the pump setting from pll_icp run in Icarus. A file fitted to one preset code holds the same
# line at every code, so its code is passed in; otherwise the model picks the code.
proc noise::operating_point {params_file {code ""}} {
    variable python
    variable rtl
    if {![file isfile $params_file]} {
        error "no parameter file at $params_file"
    }
    if {![file executable $python]} {
        error "no virtual environment at build/venv, so the model cannot run (make venv)"
    }
    set text [exec $python -m model.noise point $params_file --rtl $rtl {*}[code_option $code] 2>@1]
    return [flat_json $text]
}

proc noise::code_option {code} {
    if {$code eq ""} {
        return {}
    }
    if {![string is integer -strict $code] || $code < 0 || $code > 63} {
        error "no code $code in the fast band"
    }
    return [list --code $code]
}

# A one-level JSON object of numbers and strings, as a dict
proc noise::flat_json {text} {
    set text [string trim $text]
    if {![regexp {^\{(.*)\}$} $text -> body]} {
        error "not a JSON object: $text"
    }
    set result [dict create]
    foreach {match key value} [regexp -all -inline {"([^"]+)":\s*("[^"]*"|[-+0-9.eE]+|null|true|false)} $body] {
        dict set result $key [string trim $value \"]
    }
    if {[dict size $result] == 0} {
        error "no entries in $text"
    }
    return $result
}

# CHARGE KICKS
# The first kick lands on the free-running ring's first rising crossing after the start-up, and
# each further kick a whole number of periods and its own fraction of the period after the one
# before, so the single kicks walk once through the cycle. The double kicks repeat the phases on
# each side of the rising and falling crossings, where the sensitivity peaks, so that linearity is
# read on large shifts.
proc noise::kick_schedule {period rising} {
    variable kicks
    variable charge
    variable spacing
    variable start
    set index [lsearch -real -sorted -bisect $rising $start]
    if {$index + 1 >= [llength $rising]} {
        error "kick_schedule: no rising crossing after [expr {$start * 1e9}] ns"
    }
    set first [lindex $rising $index+1]
    set half [expr {$kicks / 2}]
    set slots {}
    for {set k 0} {$k < $kicks} {incr k} {
        lappend slots [list $k $charge]
    }
    foreach position [list 0 1 [expr {$half - 1}] $half] {
        lappend slots [list $position [expr {2 * $charge}]]
    }
    set schedule {}
    set index 0
    foreach slot $slots {
        lassign $slot position amount
        lappend schedule [list [expr {$first + ($index * $spacing + double($position) / $kicks) * $period}] $amount]
        incr index
    }
    return [list $schedule [expr {$first + $index * $spacing * $period}]]
}

proc noise::kick_wave {schedule} {
    variable kick_width
    set points [list 0 0]
    foreach kick $schedule {
        lassign $kick time charge
        set peak [expr {$charge / $kick_width}]
        lappend points [format %.9e [expr {$time - $kick_width}]] 0 [format %.9e $time] [format %.6e $peak] \
            [format %.9e [expr {$time + $kick_width}]] 0
    }
    return "pwl([join $points { }])"
}

# One ring with its bias, V2I and converter, its nodes prefixed so that two can share a deck
proc noise::ring_lines {prefix} {
    set lines {}
    lappend lines "x${prefix}bias VDD 0 bias_en ${prefix}ib_ring ${prefix}ib_v2i ${prefix}ib_cp ${prefix}ib_cmp ${prefix}ib_buf ${prefix}ib_dcc bias"
    foreach output {ib_cp ib_dcc} {
        lappend lines "r_${prefix}$output ${prefix}$output 0 60k"
    }
    lappend lines "r_${prefix}ib_cmp ${prefix}ib_cmp 0 120k"
    set phases {}
    foreach node {ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n} {
        lappend phases $prefix$node
    }
    lappend lines "x${prefix}ring VDD 0 ${prefix}ib_ring ${prefix}ib_v2i ${prefix}ifine filt_fast band code0 code1 code2 code3 code4 code5 [join $phases { }] ${prefix}vtail ring_core"
    lappend lines "x${prefix}v2i VDD 0 vctrl ${prefix}vtail ${prefix}ifine_v2i v2i"
    lappend lines "v_${prefix}ifine ${prefix}ifine_v2i ${prefix}ifine 0"
    lappend lines "x${prefix}convert VDD 0 ${prefix}ph0p ${prefix}ph0n ${prefix}ib_buf ${prefix}clk scl2cmos"
    lappend lines "c_${prefix}divider ${prefix}clk 0 5f"
    return $lines
}

proc noise::control_lines {context code vctrl} {
    set lines [list "vdd VDD 0 [dict get $context vdd]" "v_control vctrl 0 dc $vctrl"]
    lappend lines "v_bias_en bias_en 0 [stimulus::level $context 1]"
    lappend lines "v_band band 0 [stimulus::level $context 0]" "v_filt_fast filt_fast 0 [stimulus::level $context 0]"
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend lines "v_code$bit code$bit 0 [stimulus::level $context [expr {($code >> $bit) & 1}]]"
    }
    return $lines
}

# Kicked ring (a_) and unkicked ring (b_) in one transient, so that both share every time step.
# The scl2cmos of each loads ph0 as in the IP, and its divider input stands as a capacitor. With no
# kicks the deck holds the unkicked ring alone, for its period and operating point. Only ph0 of
# each ring is saved in the kicked run, because the sensitivity reads nothing else from it.
proc noise::ring_deck {context name code vctrl schedule stop} {
    variable step
    variable nodes
    set lines [list "* ring impulse sensitivity at code $code, vctrl $vctrl V, [dict get $context corner]" [spice::includes $context]]
    lappend lines {*}[control_lines $context $code $vctrl]
    set high [expr {[dict get $context vdd] - 0.2}]
    if {[llength $schedule] > 0} {
        lappend lines {*}[ring_lines a_]
        lappend lines "i_kick 0 a_ph0p [kick_wave $schedule]"
        lappend lines ".ic v(a_ph0p)=$high v(a_ph0n)=0.9 v(b_ph0p)=$high v(b_ph0n)=0.9"
        set saved {v(b_ph0p) v(b_ph0n) v(a_ph0p) v(a_ph0n)}
    } else {
        lappend lines ".ic v(b_ph0p)=$high v(b_ph0n)=0.9"
        set saved [lmap node $nodes {string cat v(b_ $node )}]
        lappend saved v(b_ifine) i(v_b_ifine)
    }
    lappend lines {*}[ring_lines b_]
    lappend lines ".save [join $saved { }]"
    lappend lines ".options klu"
    lappend lines ".tran [format %.3e $step] [format %.7e $stop] 0 [format %.3e $step]"
    lappend lines ".control" "set numdgt=12" "run" "set wr_singlescale" "set wr_vecnames"
    lappend lines "wrdata $name.data [join $saved { }]" ".endc" ".end"
    return [join $lines \n]
}

# Period of the unkicked ring from its rising crossings after half the start-up, and the fine
# current and the voltage of its input over the last two periods
proc noise::free_running {table} {
    variable start
    set rising [crossings $table v(b_ph0p) v(b_ph0n) rise]
    set settled [lmap edge $rising {expr {$edge > $start / 2 ? $edge : [continue]}}]
    if {[llength $settled] < 4} {
        error "free_running: the ring gave [llength $settled] rising crossings after [expr {$start / 2e-9}] ns, so it did not oscillate"
    }
    set period [expr {1.0 / [measure::frequency $settled]}]
    set times [dict get $table time]
    set from [expr {[lindex $times end] - 2 * $period}]
    set current {}
    set voltage {}
    foreach time $times value [dict get $table i(v_b_ifine)] held [dict get $table v(b_ifine)] {
        if {$time > $from} {
            lappend current $value
            lappend voltage $held
        }
    }
    return [dict create period $period rising $settled \
                ifine [expr {[tcl::mathop::+ {*}$current] / [llength $current]}] \
                ifine_voltage [expr {[tcl::mathop::+ {*}$voltage] / [llength $voltage]}]]
}

# CROSSINGS AND SHIFTS
# Zero crossings of a differential pair in the given direction
proc noise::crossings {table positive negative direction} {
    set difference {}
    foreach p [dict get $table $positive] n [dict get $table $negative] {
        lappend difference [expr {$p - $n}]
    }
    return [measure::edges [dict get $table time] $difference 0.0 $direction]
}

# Time shift of each kicked crossing from the nearest reference crossing, as {time shift} pairs.
# A kicked crossing more than a quarter period from every reference crossing is refused, since
# the kicks are small. A kicked crossing over a quarter period beyond either end of the reference
# run is left out, because its partner falls outside the run: where the kicks have moved the
# kicked ring ahead, its last crossing can come just before the end and the reference's just after.
proc noise::shifts {reference kicked period} {
    if {[llength $reference] < 2 || [llength $kicked] < 2} {
        error "shifts: needs two crossings or more in each run"
    }
    measure::require_increasing $reference "shifts: reference crossings"
    measure::require_increasing $kicked "shifts: kicked crossings"
    set result {}
    set j 0
    set count [llength $reference]
    set earliest [expr {[lindex $reference 0] - $period / 4.0}]
    set latest [expr {[lindex $reference end] + $period / 4.0}]
    foreach time $kicked {
        if {$time < $earliest || $time > $latest} {
            continue
        }
        while {$j + 1 < $count && abs([lindex $reference $j+1] - $time) <= abs([lindex $reference $j] - $time)} {
            incr j
        }
        set shift [expr {$time - [lindex $reference $j]}]
        if {abs($shift) > $period / 4.0} {
            error "shifts: a kicked crossing at $time lies [expr {$shift * 1e12}] ps from the reference run"
        }
        lappend result [list $time $shift]
    }
    return $result
}

# Phase shift of each kick in rad, positive where the kicked run runs ahead: the mean shift over
# the last period before the kick against that over the last period before the next kick (or the
# end of the run), which leaves the disturbance of the kick the periods between to settle.
proc noise::kick_responses {shifts kick_times end period} {
    set limits [concat $kick_times [list $end]]
    set levels {}
    foreach limit $limits {
        set sum 0.0
        set count 0
        foreach pair $shifts {
            lassign $pair time shift
            if {$time >= $limit - $period && $time < $limit} {
                set sum [expr {$sum + $shift}]
                incr count
            }
        }
        if {$count == 0} {
            error "kick_responses: no crossing in the period before [expr {$limit * 1e9}] ns"
        }
        lappend levels [expr {$sum / $count}]
    }
    set responses {}
    foreach before [lrange $levels 0 end-1] after [lrange $levels 1 end] {
        lappend responses [expr {-2 * acos(-1) * ($after - $before) / $period}]
    }
    return $responses
}

# Cycle fraction of each kick after the reference run's last rising crossing before it
proc noise::kick_phases {rising kick_times} {
    set phases {}
    foreach time $kick_times {
        set previous ""
        set next ""
        foreach edge $rising {
            if {$edge <= $time} {
                set previous $edge
            } elseif {$next eq ""} {
                set next $edge
            }
        }
        if {$previous eq "" || $next eq ""} {
            error "kick_phases: the kick at $time has no rising crossing on each side"
        }
        lappend phases [expr {($time - $previous) / ($next - $previous)}]
    }
    return $phases
}

# Ratio of each double kick's shift to twice the single kicks' sensitivity at its phase,
# interpolated around the cycle, as a least-squares slope over the double kicks.
proc noise::linearity {phases sensitivity double_phases double_shifts charge} {
    set predicted {}
    foreach phase $double_phases {
        lappend predicted [expr {2 * $charge * [cyclic_interp $phases $sensitivity $phase]}]
    }
    set product 0.0
    set square 0.0
    foreach p $predicted s $double_shifts {
        set product [expr {$product + $p * $s}]
        set square [expr {$square + $p * $p}]
    }
    if {$square == 0} {
        error "linearity: the single kicks predict no shift at the double kicks' phases"
    }
    return [expr {$product / $square}]
}

proc noise::cyclic_interp {phases values at} {
    set points {}
    foreach phase $phases value $values {
        lappend points [list [expr {fmod($phase, 1.0)}] $value]
    }
    set points [lsort -real -index 0 $points]
    set first [lindex $points 0]
    set last [lindex $points end]
    set points [concat [list [list [expr {[lindex $last 0] - 1}] [lindex $last 1]]] $points \
                    [list [list [expr {[lindex $first 0] + 1}] [lindex $first 1]]]]
    set at [expr {fmod($at, 1.0)}]
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
        lassign $low x0 y0
        lassign $high x1 y1
        if {$at >= $x0 && $at <= $x1} {
            if {$x1 == $x0} {
                return $y0
            }
            return [expr {$y0 + ($y1 - $y0) * ($at - $x0) / ($x1 - $x0)}]
        }
    }
    error "cyclic_interp: $at lies outside the cycle"
}

# ISF FROM A RUN
# Sensitivity in rad/C at each single kick's phase, the double kicks' linearity, and the largest
# shift. Phases count from the unkicked ring's rising crossings.
proc noise::isf {table schedule period} {
    variable kick_width
    set rising [crossings $table v(b_ph0p) v(b_ph0n) rise]
    set falling [crossings $table v(b_ph0p) v(b_ph0n) fall]
    if {[llength $rising] < 4} {
        error "isf: the unkicked ring gave [llength $rising] rising crossings, so it did not oscillate"
    }
    set kick_times [lmap kick $schedule {lindex $kick 0}]
    set charges [lmap kick $schedule {lindex $kick 1}]

    # Windows end just ahead of each kick, before its current starts.
    set kicked [lsort -real [concat [crossings $table v(a_ph0p) v(a_ph0n) rise] [crossings $table v(a_ph0p) v(a_ph0n) fall]]]
    set reference [lsort -real [concat $rising $falling]]
    set limits [lmap time $kick_times {expr {$time - 2 * $kick_width}}]
    set responses [kick_responses [shifts $reference $kicked $period] $limits [lindex [dict get $table time] end] $period]
    set phases [kick_phases $rising $kick_times]

    set single_phases {}
    set sensitivity {}
    set double_phases {}
    set double_shifts {}
    set single [lindex $charges 0]
    foreach phase $phases response $responses charge $charges {
        if {$charge == $single} {
            lappend single_phases $phase
            lappend sensitivity [expr {$response / $charge}]
        } else {
            lappend double_phases $phase
            lappend double_shifts $response
        }
    }
    return [dict create phases $single_phases sensitivity $sensitivity \
                linearity [linearity $single_phases $sensitivity $double_phases $double_shifts $single] \
                largest_shift [measure::worst [lmap value $responses {expr {abs($value)}}] max]]
}

# FROZEN RING
# The eight phases held by sources at the free-running ring's voltages at each frozen phase. The
# current in each holding source is weighted by that node's sensitivity at that phase and summed,
# so that the output is the rate of phase change that the ring's noise gives at that instant, with
# the correlation between nodes kept. ifine comes from a noiseless source at the V2I's current,
# since the V2I's own noise is a source of its own. A second .noise at each decade from 10 kHz to
# 1 GHz writes every generator's part of that density, for the split by source.
proc noise::frozen_deck {context name code vctrl ifine samples weights} {
    variable nodes
    variable sweep
    variable summary
    set lines [list "* ring frozen through the cycle for .noise, [dict get $context corner]" [spice::includes $context]]
    lappend lines {*}[control_lines $context $code $vctrl]
    lappend lines "xbias VDD 0 bias_en ib_ring ib_v2i ib_cp ib_cmp ib_buf ib_dcc bias"
    lappend lines "r_ib_cp ib_cp 0 60k" "r_ib_dcc ib_dcc 0 60k" "r_ib_cmp ib_cmp 0 120k"
    lappend lines "xring VDD 0 ib_ring ib_v2i ifine filt_fast band code0 code1 code2 code3 code4 code5 [join $nodes { }] vtail ring_core"
    lappend lines "i_fine VDD ifine dc [format %.6e $ifine]"
    lappend lines "xconvert VDD 0 ph0p ph0n ib_buf clk scl2cmos" "c_divider clk 0 5f"
    set previous 0
    set index 0
    foreach node $nodes value [lindex $samples 0] weight [lindex $weights 0] {
        lappend lines "v_hold_$node $node 0 dc $value"
        lappend lines "h_$node sum$index $previous v_hold_$node [format %.6e $weight]"
        set previous sum$index
        incr index
    }
    lappend lines "r_sum $previous 0 1e12" "v_in dummy 0 dc 0 ac 1" "r_dummy dummy 0 1k"

    # A probe current into the fine input gives, by .ac at each phase, the rate of phase change
    # for one ampere there, which the transient's frequency step checks.
    lappend lines "i_probe 0 ifine dc 0 ac 1"
    lappend lines ".control" "set numdgt=10" "set wr_singlescale" "set wr_vecnames"
    set index 0
    foreach sample $samples row $weights {
        foreach node $nodes value $sample weight $row {
            lappend lines "alter v_hold_$node dc = $value" "alter h_$node gain = [format %.6e $weight]"
        }
        lappend lines "ac lin 1 1k 1k" "let probe = real(v($previous))" "echo \"probe_$index = \$&probe\"" "destroy all"
        lappend lines "noise v($previous) v_in $sweep" "setplot noise1" "wrdata ${name}_$index.data onoise_spectrum" "destroy all"
        lappend lines "noise v($previous) v_in $summary 1" "setplot noise1" "wrdata ${name}_summary_$index.data all" "destroy all"
        if {$index == 0} {
            lappend lines "noise v($previous) v_in dec 1 1e6 1e6 1" "setplot noise1" "print all > ${name}_devices.txt" "destroy all"
        }
        incr index
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Largest device noise in the weighted sum from a .noise summary at one frequency, as
# {device generator share} with share the fraction of the density. The thermal and flicker
# generators of the channel (id and 1overf) are counted.
proc noise::largest_devices {path count} {
    if {![file isfile $path]} {
        error "largest_devices: no such file: $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line {^onoise_spectrum = (\S+)$} $text -> total] || ![measure::is_number $total] || !($total > 0)} {
        error "largest_devices: $path has no output density"
    }
    set entries {}
    foreach {match device generator value} [regexp -all -inline -line {^onoise\.m\.(\S+?)\.m[^.]+\.(id|1overf) = (\S+)$} $text] {
        if {![measure::is_number $value]} {
            error "largest_devices: $path: '$value' is not a number"
        }
        lappend entries [list $device [expr {$generator eq "id" ? "thermal" : "flicker"}] [expr {($value / $total) ** 2}]]
    }
    if {[llength $entries] == 0} {
        error "largest_devices: $path lists no device"
    }
    return [lrange [lsort -real -decreasing -index 2 $entries] 0 $count-1]
}

# SPLIT BY SOURCE
# Instance path of a generator in a summary: onoise.m.xring.x0.xm5.msky130_fd_pr__nfet_01v8_lvt
# gives xring.x0.xm5.msky130_fd_pr__nfet_01v8_lvt, and onoise_r_ib_cp gives r_ib_cp.
proc noise::generator_path {name} {
    if {[regexp {^onoise[._][a-z]\.(.+)$} $name -> path] || [regexp {^onoise_(.+)$} $name -> path]} {
        return $path
    }
    error "generator_path: '$name' is not a generator of a noise summary"
}

# Amplitude of each generator at each frequency of a summary, as a dict of frequencies and
# {path amplitudes}. ngspice lists each device's total and then its parts (name.id, name_thermal
# and so on), and only the totals are kept. They must add in power to the output density, so a
# lost or garbled column fails here.
proc noise::read_summary {path} {
    set table [measure::read_table $path]
    if {![dict exists $table onoise_spectrum]} {
        error "read_summary: $path has no onoise_spectrum"
    }
    set names [lmap name [dict keys $table] {
        expr {[string match onoise* $name] && $name ne "onoise_spectrum" ? $name : [continue]}
    }]
    set known [dict create]
    foreach name $names {
        dict set known $name 1
    }
    set generators [dict create]
    foreach name $names {
        if {[regexp {^(.+)[._][^._]+$} $name -> parent] && [dict exists $known $parent]} {
            continue
        }
        set values [dict get $table $name]
        foreach value $values {
            if {!($value >= 0)} {
                error "read_summary: $path gives $name an amplitude of $value"
            }
        }
        dict set generators [generator_path $name] $values
    }
    if {[dict size $generators] == 0} {
        error "read_summary: $path lists no generator"
    }
    set index 0
    foreach total [dict get $table onoise_spectrum] {
        set sum 0.0
        foreach values [dict values $generators] {
            set sum [expr {$sum + [lindex $values $index] ** 2}]
        }
        if {!($total > 0) || abs($sum / $total ** 2 - 1) > 1e-4} {
            error "read_summary: in $path the generators add to [expr {sqrt($sum)}] at\
                   [lindex [dict get $table frequency] $index] Hz against an output of $total"
        }
        incr index
    }
    return [dict create frequencies [dict get $table frequency] generators $generators]
}

# Group of an instance path from a table of {group patterns}. A path that no group places, or
# that two groups place, fails, so that a renamed device cannot drop out of the split.
proc noise::group_of {path table} {
    set found {}
    foreach {group patterns} $table {
        foreach pattern $patterns {
            if {[string match $pattern $path] || [string match $pattern.* $path]} {
                lappend found $group $pattern
                break
            }
        }
    }
    if {[llength $found] == 0} {
        error "group_of: no group places the generator $path"
    }
    if {[llength $found] > 2} {
        error "group_of: the generator $path is placed in [join [dict keys $found] { and }]"
    }
    return $found
}

# Share of each group in the weighted density at each frozen phase and summary frequency, as a
# dict of frequencies and {group {row per phase}}. Every pattern of the table must place a
# generator, so that a stale entry shows.
proc noise::ring_shares {paths table} {
    if {[llength $paths] == 0} {
        error "ring_shares: no summary to split"
    }
    set frequencies {}
    set used [dict create]
    set places [dict create]
    set shares [dict create]
    foreach {group patterns} $table {
        dict set shares $group {}
    }
    foreach path $paths {
        set summary [read_summary $path]
        if {$frequencies eq {}} {
            set frequencies [dict get $summary frequencies]
        } elseif {$frequencies ne [dict get $summary frequencies]} {
            error "ring_shares: $path has other frequencies than the summaries before it"
        }
        set count [llength $frequencies]
        set power [dict create]
        foreach {group patterns} $table {
            dict set power $group [lrepeat $count 0.0]
        }
        set total [lrepeat $count 0.0]
        dict for {generator values} [dict get $summary generators] {
            if {![dict exists $places $generator]} {
                lassign [group_of $generator $table] group pattern
                dict set places $generator $group
                dict set used $pattern 1
            }
            set group [dict get $places $generator]
            set sums [dict get $power $group]
            set index 0
            foreach value $values {
                set square [expr {$value * $value}]
                lset sums $index [expr {[lindex $sums $index] + $square}]
                lset total $index [expr {[lindex $total $index] + $square}]
                incr index
            }
            dict set power $group $sums
        }
        dict for {group sums} $power {
            dict lappend shares $group [lmap sum $sums whole $total {expr {$sum / $whole}}]
        }
    }
    foreach {group patterns} $table {
        foreach pattern $patterns {
            if {![dict exists $used $pattern]} {
                error "ring_shares: the pattern $pattern of $group places no generator"
            }
        }
    }
    return [dict create frequencies $frequencies shares $shares]
}

# EXTRACTED RING CORE
# Lines of the ring core's subcircuit in a netlist, with continuation lines joined and comments
# dropped
proc noise::ring_core_lines {path} {
    if {![file isfile $path]} {
        error "ring_core_lines: no netlist at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} [string map {"\r" ""} $text] " " text
    set lines [split $text \n]
    set first [lsearch -regexp -nocase $lines {^\.subckt\s+ring_core\s}]
    if {$first < 0} {
        error "ring_core_lines: $path holds no ring_core subcircuit"
    }
    set last [lsearch -start $first -regexp -nocase $lines {^\.ends}]
    if {$last < 0} {
        error "ring_core_lines: the ring_core subcircuit in $path has no .ends"
    }
    return [lmap line [lrange $lines $first+1 $last-1] {
        expr {[regexp {^\s*(\*|$)} $line] ? [continue] : [string trim $line]}
    }]
}

# Model or subcircuit that an X line calls: the last field before the parameters
proc noise::called {line} {
    set fields [regexp -all -inline {\S+} $line]
    set positional [lmap field $fields {expr {[string match *=* $field] ? [break] : $field}}]
    if {[llength $positional] < 3} {
        error "called: too few fields in '$line'"
    }
    return [lindex $positional end]
}

# The extraction is flat, so its subcircuit calls the kit's devices alone, where the schematic
# calls its delay cells.
proc noise::extracted {lines} {
    foreach line $lines {
        if {[string match -nocase x* $line] && ![string match -nocase sky130_fd_pr__* [called $line]]} {
            return 0
        }
    }
    return 1
}

# Devices of an extracted ring core as {name nets}: a transistor's drain, gate and source, a
# resistor's two ends. Capacitors make no noise and are left out, and any other element fails.
proc noise::ring_core_devices {lines} {
    set devices {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set name [lindex $fields 0]
        switch -glob -nocase -- $name {
            x* {
                set model [called $line]
                set terminals [lrange $fields 1 [lsearch -exact $fields $model]-1]
                switch -glob -nocase -- $model {
                    *fet* {set count 3 ; set least 4}
                    *res* {set count 2 ; set least 2}
                    *cap* {continue}
                    default {error "ring_core_devices: $name calls $model, which the split does not know"}
                }
                if {[llength $terminals] < $least} {
                    error "ring_core_devices: too few terminals in '$line'"
                }
                lappend devices [list $name [lrange $terminals 0 $count-1]]
            }
            r* {
                if {[llength $fields] < 4} {
                    error "ring_core_devices: too few fields in '$line'"
                }
                lappend devices [list $name [lrange $fields 1 2]]
            }
            c* {}
            default {
                error "ring_core_devices: the split does not know the element in '$line'"
            }
        }
    }
    if {[llength $devices] == 0} {
        error "ring_core_devices: the ring core holds no device"
    }
    return $devices
}

proc noise::nets_match {rule nets} {
    if {[llength $rule] != [llength $nets]} {
        return 0
    }
    foreach order [list $nets [lreverse $nets]] {
        set matched 1
        foreach pattern $rule net $order {
            if {![string match -nocase $pattern $net]} {
                set matched 0
                break
            }
        }
        if {$matched} {
            return 1
        }
    }
    return 0
}

# Group of each device from a table of {group rules}, as a dict by device name. A device that no
# group places, or that two place, fails, as does a rule that places no device.
proc noise::place_by_nets {devices table} {
    set used [dict create]
    set placed [dict create]
    foreach device $devices {
        lassign $device name nets
        set found {}
        foreach {group rules} $table {
            foreach rule $rules {
                if {[nets_match $rule $nets]} {
                    lappend found $group
                    dict set used $group $rule 1
                    break
                }
            }
        }
        if {[llength $found] == 0} {
            error "place_by_nets: no rule places $name on [join $nets { }]"
        }
        if {[llength $found] > 1} {
            error "place_by_nets: $name on [join $nets { }] is placed in [join $found { and }]"
        }
        dict set placed $name [lindex $found 0]
    }
    foreach {group rules} $table {
        foreach rule $rules {
            if {![dict exists $used $group $rule]} {
                error "place_by_nets: the rule {$rule} of $group places no device"
            }
        }
    }
    return $placed
}

# Split table for a deck whose ring core (instance xring) is extracted: the schematic table's
# patterns outside the ring core, and each device of the ring core by name in the group of its
# nets
proc noise::extracted_table {table rules devices} {
    set placed [place_by_nets $devices $rules]
    foreach group [dict keys $rules] {
        if {![dict exists $table $group]} {
            error "extracted_table: the group $group is not in the split table"
        }
    }
    set result {}
    foreach {group patterns} $table {
        set kept [lmap pattern $patterns {expr {[string match xring.* $pattern] ? [continue] : $pattern}}]
        dict for {name where} $placed {
            if {$where eq $group} {
                lappend kept xring.[string tolower $name]
            }
        }
        lappend result $group $kept
    }
    return $result
}

# Split table for the ring core in a netlist, with the devices of an extracted core: the
# schematic table and no devices, or the extraction's table placed by nets
proc noise::split_table {netlist} {
    variable groups
    variable nets
    set lines [ring_core_lines $netlist]
    if {![extracted $lines]} {
        return [list $groups {}]
    }
    set devices [ring_core_devices $lines]
    return [list [extracted_table $groups $nets $devices] $devices]
}

proc noise::shares_json {split} {
    set rows {}
    dict for {group values} [dict get $split shares] {
        lappend rows "\"$group\": \[[join [lmap row $values {json_list $row}] ,]\]"
    }
    return "\{\"frequencies_hz\": [json_list [dict get $split frequencies]], \"shares\": \{[join $rows {, }]\}\}"
}

# Figures of the split by source, printed by the noise bench. Where the split failed,
# its figures print as nan and the reason goes to stderr. Returns 1 where the split held.
proc noise::print_split {result} {
    variable groups
    set names [lmap {group patterns} $groups {string cat ring_ $group _jitter_ps}]
    lappend names ring_groups_rss_ps ring_split_error_pct
    foreach name $names {
        spice::figure $name [expr {[dict exists $result $name] ? [dict get $result $name] : ""}] %.4g
    }
    foreach name {free_ring_white_dbc_1mhz free_ring_flicker_dbc_1mhz} {
        spice::figure $name [expr {[dict exists $result $name] ? [dict get $result $name] : ""}] %.5g
    }
    if {[dict exists $result split_error]} {
        puts stderr "split by source: [dict get $result split_error]"
        return 0
    }
    return 1
}

# Voltages of the eight phases at each frozen phase, over the last period of the free-running
# ring. The weighted sum repeats with each stage's delay, an eighth of the period, so each phase
# takes the next eighth of the cycle and its own fraction of an eighth, which samples one stage's
# delay finely while the samples still cover the whole cycle.
proc noise::frozen_samples {table rising period count} {
    variable nodes
    set times [dict get $table time]
    set start [lindex $rising end-1]
    set samples {}
    set phases {}
    for {set k 0} {$k < $count} {incr k} {
        set phase [expr {($k % 8) / 8.0 + $k / (8.0 * $count)}]
        set time [expr {$start + $period * $phase}]
        set sample {}
        foreach node $nodes {
            lappend sample [format %.6f [measure::sample $times [dict get $table v(b_$node)] $time]]
        }
        lappend samples $sample
        lappend phases $phase
    }
    return [list $phases $samples]
}

# Delay of each node behind ph0p as a fraction of the period, from rising crossings of each node
# through the middle of its own swing over the last two periods. The nodes are alike, so each
# node's sensitivity is ph0p's shifted by its delay.
proc noise::node_delays {table period} {
    variable nodes
    set times [dict get $table time]
    set from [expr {[lindex $times end] - 2 * $period}]
    set delays {}
    foreach node $nodes {
        set late {}
        foreach time $times value [dict get $table v(b_$node)] {
            if {$time >= $from} {
                lappend late $value
            }
        }
        set middle [expr {([tcl::mathfunc::max {*}$late] + [tcl::mathfunc::min {*}$late]) / 2.0}]
        set edges [measure::edges $times [dict get $table v(b_$node)] $middle rise]
        set edges [lmap edge $edges {expr {$edge >= $from - $period ? $edge : [continue]}}]
        if {[llength $edges] == 0} {
            error "node_delays: $node has no rising crossing in the last periods"
        }
        dict set delays $node [lindex $edges end]
    }
    set reference [dict get $delays ph0p]
    set result {}
    foreach node $nodes {
        set delay [expr {([dict get $delays $node] - $reference) / $period}]
        lappend result [expr {$delay - floor($delay)}]
    }
    return $result
}

# Weight of each node at each frozen phase, in rad/fC, from the ph0p sensitivity in rad/C
proc noise::frozen_weights {isf_phases sensitivity frozen_phases delays} {
    set weights {}
    foreach phase $frozen_phases {
        set row {}
        foreach delay $delays {
            lappend row [expr {1e-15 * [cyclic_interp $isf_phases $sensitivity [expr {$phase - $delay + 1.0}]]}]
        }
        lappend weights $row
    }
    return $weights
}

# PUMP AND V2I
# The pump with both switches on, as in the reset pulse of every comparison in lock, and its
# output held at the lock voltage; the V2I at the lock voltage with its output held at the
# voltage of the ring's fine input. Each output current is read through its holding source. The
# V2I's tails sit on the ring core's filtered line, so the V2I deck holds a ring core at its
# balanced point, its fine diode fed at the lock current, and the line's noise is counted in
# the V2I's.
proc noise::bias_lines {} {
    return [list "xbias VDD 0 bias_en ib_ring ib_v2i ib_cp ib_cmp ib_buf ib_dcc bias" \
                "r_ib_ring ib_ring 0 20k" "r_ib_cmp ib_cmp 0 120k" "r_ib_buf ib_buf 0 60k" "r_ib_dcc ib_dcc 0 60k"]
}

proc noise::pump_deck {context name vctrl icp_code} {
    variable sweep
    set vdd [dict get $context vdd]
    set lines [list "* pump output noise with up and down on, [dict get $context corner]" [spice::includes $context]]
    lappend lines "vdd VDD 0 $vdd" "v_bias_en bias_en 0 [stimulus::level $context 1]"
    lappend lines {*}[bias_lines] "r_ib_v2i ib_v2i 0 20k"
    lappend lines "v_up up 0 dc $vdd" "v_upb upb 0 dc 0" "v_dn dn 0 dc $vdd" "v_dnb dnb 0 dc 0"
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "v_icp$bit icp$bit 0 [stimulus::level $context [expr {($icp_code >> $bit) & 1}]]"
    }
    lappend lines "xcp VDD 0 up upb dn dnb icp0 icp1 icp2 icp3 ib_cp held cp"
    lappend lines "v_hold held 0 dc $vctrl" "h_sense sense 0 v_hold 1" "v_in dummy 0 dc 0 ac 1" "r_dummy dummy 0 1k"
    lappend lines ".control" "set numdgt=10" "set wr_singlescale" "set wr_vecnames"
    lappend lines "op" "print i(v_hold)" "destroy all"
    lappend lines "noise v(sense) v_in $sweep" "setplot noise1" "wrdata $name.data onoise_spectrum" ".endc" ".end"
    return [join $lines \n]
}

proc noise::v2i_deck {context name code vctrl held ifine} {
    variable sweep
    set lines [list "* V2I output noise at the lock voltage, [dict get $context corner]" [spice::includes $context]]
    lappend lines {*}[control_lines $context $code $vctrl]
    lappend lines "xbias VDD 0 bias_en ib_ring ib_v2i ib_cp ib_cmp ib_buf ib_dcc bias" \
        "r_ib_cp ib_cp 0 60k" "r_ib_cmp ib_cmp 0 120k" "r_ib_buf ib_buf 0 60k" "r_ib_dcc ib_dcc 0 60k"
    lappend lines "xring VDD 0 ib_ring ib_v2i ring_fine filt_fast band code0 code1 code2 code3 code4 code5 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n vtail ring_core"
    lappend lines "i_ring_fine VDD ring_fine dc [format %.6e $ifine]"
    lappend lines "xv2i VDD 0 vctrl vtail held v2i"
    lappend lines "v_hold held 0 dc $held" "h_sense sense 0 v_hold 1" "v_in dummy 0 dc 0 ac 1" "r_dummy dummy 0 1k"
    set low [format %.6f [expr {$vctrl - 0.01}]]
    set high [format %.6f [expr {$vctrl + 0.01}]]
    lappend lines ".control" "set numdgt=10" "set wr_singlescale" "set wr_vecnames"
    lappend lines "dc v_control $low $high 0.02" "let gm = (i(v_hold)\[0\] - i(v_hold)\[1\]) / 0.02" "echo \"v2i_gm = \$&gm\"" "destroy all"
    lappend lines "noise v(sense) v_in $sweep" "setplot noise1" "wrdata $name.data onoise_spectrum" ".endc" ".end"
    return [join $lines \n]
}

# Current density in A^2/Hz from an onoise_spectrum file of a sensed current (1 V per A)
proc noise::read_density {path} {
    set table [measure::read_table $path]
    if {![dict exists $table onoise_spectrum]} {
        error "read_density: $path has no onoise_spectrum"
    }
    set frequencies [dict get $table frequency]
    set density {}
    foreach value [dict get $table onoise_spectrum] {
        if {!($value > 0)} {
            error "read_density: $path holds a density of $value, which no device gives"
        }
        lappend density [expr {$value * $value}]
    }
    return [list $frequencies $density]
}

proc noise::json_list {values} {
    return "\[[join [lmap value $values {format %.9g $value}] ,]\]"
}

# FIGURES
# Decks and files carry the prefix noise_, so that the procedure can share a run folder.
proc noise::figures {context params_file {preset ""}} {
    variable frozen
    variable python
    variable rtl
    variable charge
    variable start
    variable control_step
    set point [operating_point $params_file $preset]
    set code [dict get $point code]
    set vctrl [format %.4f [dict get $point vctrl_v]]
    set estimate [expr {1.0 / [dict get $point target_hz]}]

    # Free-running ring, once more with vctrl a step higher, and pump
    set higher [format %.4f [expr {$vctrl + $control_step}]]
    set length [expr {$start + 6 * $estimate}]
    set first [spice::run_all [list noise_free [ring_deck $context noise_free $code $vctrl {} $length] \
                                   noise_free_higher [ring_deck $context noise_free_higher $code $higher {} $length] \
                                   noise_pump [pump_deck $context noise_pump $vctrl [dict get $point icp_code]]]]
    set cpu [dict get $first cpu]
    set table [measure::read_table [dict get $first noise_free data]]
    set free [free_running $table]
    set period [dict get $free period]
    set free_higher [free_running [measure::read_table [dict get $first noise_free_higher data]]]
    lassign [frozen_samples $table [dict get $free rising] $period $frozen] frozen_phases samples

    # Kicked ring and V2I
    lassign [kick_schedule $period [dict get $free rising]] schedule stop
    set second [spice::run_all [list noise_isf [ring_deck $context noise_isf $code $vctrl $schedule $stop] \
                                    noise_v2i [v2i_deck $context noise_v2i $code $vctrl [format %.5f [dict get $free ifine_voltage]] [dict get $free ifine]]]]
    set cpu [expr {$cpu + [dict get $second cpu]}]
    set ring [isf [measure::read_table [dict get $second noise_isf data]] $schedule $period]
    puts stderr [format "ring at code %d, vctrl %s V: %.2f MHz, %d kicks of %.2f fC, largest shift %.3f mrad, linearity %.3f" \
                     $code $vctrl [expr {1e-6 / $period}] [llength $schedule] [expr {$charge * 1e15}] \
                     [expr {1e3 * [dict get $ring largest_shift]}] [dict get $ring linearity]]

    # Frozen ring
    set delays [node_delays $table $period]
    set weights [frozen_weights [dict get $ring phases] [dict get $ring sensitivity] $frozen_phases $delays]
    set third [spice::run noise_frozen [frozen_deck $context noise_frozen $code $vctrl [dict get $free ifine] $samples $weights]]
    set cpu [expr {$cpu + [dict get $third cpu]}]
    set rows {}
    for {set k 0} {$k < $frozen} {incr k} {
        lassign [read_density [file join $spice::folder noise_frozen_$k.data]] frequencies density
        lappend rows [json_list [lmap value $density {expr {1e30 * $value}}]]
    }
    lassign [read_density [file join $spice::folder noise_pump.data]] pump_frequencies pump_density
    lassign [read_density [file join $spice::folder noise_v2i.data]] v2i_frequencies v2i_density
    if {![regexp -line {^v2i_gm = (\S+)} [dict get $second noise_v2i log] -> gm] || ![measure::is_number $gm]} {
        error "the V2I deck printed no transconductance"
    }
    set gm [expr {abs($gm)}]
    set devices [largest_devices [file join $spice::folder noise_frozen_devices.txt] 5]

    # Split by source. A split that fails leaves every other figure standing.
    set paths {}
    for {set k 0} {$k < $frozen} {incr k} {
        lappend paths [file join $spice::folder noise_frozen_summary_$k.data]
    }
    set groups_json ""
    set begun [clock microseconds]
    set core {}
    if {[catch {
        lassign [split_table [dict get $context netlist]] table core
        ring_shares $paths $table
    } split]} {
        set split_error $split
    } else {
        set groups_json ", \"groups\": [shares_json $split]"
    }
    puts stderr [format "split by source: %d summaries read in %.1f s" $frozen [expr {([clock microseconds] - $begun) * 1e-6}]]

    # An extracted device is named with its nets, since its name alone tells nothing.
    set terminals [dict create]
    foreach device $core {
        dict set terminals xring.[string tolower [lindex $device 0]] " ([join [lindex $device 1] { }])"
    }
    set named [lmap entry $devices {
        lassign $entry device generator share
        set nets [expr {[dict exists $terminals $device] ? [dict get $terminals $device] : ""}]
        format {%s%s %s %.0f%%} $device $nets $generator [expr {100 * $share}]
    }]
    puts stderr "largest ring noise at 1 MHz, first frozen phase: [join $named {, }]"

    # Sensitivity check: Hz per ampere into the fine input, from the frozen ring and from the
    # transient's frequency step through the V2I's transconductance
    set probes {}
    for {set k 0} {$k < $frozen} {incr k} {
        if {![regexp -line "^probe_$k = (\\S+)" [dict get $third log] -> probe] || ![measure::is_number $probe]} {
            error "the frozen deck printed no probe response at phase $k"
        }
        lappend probes $probe
    }
    set frozen_gain [expr {1e15 * [tcl::mathop::+ {*}$probes] / [llength $probes] / (2 * acos(-1))}]
    set step_gain [expr {(1.0 / [dict get $free_higher period] - 1.0 / $period) / ($gm * $control_step)}]
    set duty [expr {[dict get $point reset_delay_s] / [dict get $point t_ref_s]}]

    # Model
    set measured [file join $spice::folder noise_inputs.json]
    set handle [open $measured w]
    puts $handle "\{\"isf\": \{\"phases\": [json_list [dict get $ring phases]],\
        \"sensitivity_rad_per_c\": [json_list [dict get $ring sensitivity]]\},\
        \"ring\": \{\"frequencies_hz\": [json_list $frequencies], \"phases\": [json_list $frozen_phases],\
        \"density_rad2_per_s2_hz\": \[[join $rows ,]\], \"frequency_hz\": [expr {1.0 / $period}]$groups_json\},\
        \"pump\": \{\"frequencies_hz\": [json_list $pump_frequencies], \"density_a2_per_hz\": [json_list $pump_density], \"duty\": $duty\},\
        \"v2i\": \{\"frequencies_hz\": [json_list $v2i_frequencies], \"density_a2_per_hz\": [json_list $v2i_density], \"gm_a_per_v\": $gm\}\}"
    close $handle
    set output [exec $python -m model.noise figures $params_file $measured [file join $spice::folder phase_noise.csv] \
                    --rtl $rtl {*}[code_option $preset] 2>@1]
    set result [flat_json $output]
    if {[info exists split_error]} {
        dict set result split_error $split_error
    }
    dict set result ring_frequency_mhz [expr {1e-6 / $period}]
    dict set result isf_linearity [dict get $ring linearity]
    dict set result fine_gain_frozen_hz_per_ua [expr {1e-6 * $frozen_gain}]
    dict set result fine_gain_transient_hz_per_ua [expr {1e-6 * $step_gain}]
    dict set result icp_ua [expr {1e6 * [dict get $point icp_a]}]
    dict set result icp_from [dict get $point icp_from]
    dict set result icp_code [dict get $point icp_code]
    dict set result code $code
    dict set result vctrl_v $vctrl
    dict set result ring_devices $devices
    dict set result cpu_s $cpu
    return $result
}
