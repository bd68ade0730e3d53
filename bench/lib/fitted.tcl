namespace eval fitted {}

# FITTED OSCILLATOR AND DIVIDERS
# Stand-ins with the ports of ring_core, v2i, scl2cmos, div2, divider and outbuf for the loop's
# settling run. The oscillator is a d_osc whose tuning curve is the piecewise-linear fit measured
# at this corner, and the dividers are one d_fdiv by the ratio, so the 800 MHz path runs as
# events and the time step follows the PFD, pump and filter alone. The divider's delay shifts
# every feedback edge alike, which the loop takes up as a phase offset. The oscillator's output
# leaves as the event node clk, which the bench records with eprvcd; clk_out carries nothing.
proc fitted::models {path controls frequencies ratio delay vdd} {
    if {$ratio % 2} {
        error "fitted::models: the ratio must be even, not $ratio"
    }
    set lines [list "* Oscillator and dividers fitted at this corner, written by the bench"]
    lappend lines ".model fitted_oscillator d_osc(cntl_array=\[[join $controls { }]\]\
                   freq_array=\[[join $frequencies { }]\] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)"
    lappend lines ".model fitted_divider d_fdiv(div_factor=$ratio high_cycles=[expr {$ratio / 2}] i_count=0\
                   rise_delay=[format %.4e $delay] fall_delay=[format %.4e $delay])"
    lappend lines ".model fitted_pass d_buffer(rise_delay=1e-12 fall_delay=1e-12)"
    lappend lines ".model fitted_edge dac_bridge(out_low=0 out_high=$vdd t_rise=100p t_fall=100p)"

    lappend lines ".subckt v2i VDD VSS vctrl vtail ifine" "b_control ifine VSS v = v(vctrl)" ".ends"
    lappend lines ".subckt ring_core VDD VSS ib_ring ib_v2i ifine filt_fast band code0 code1 code2 code3 code4 code5" \
        "+ ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n vtail" "r_bias ib_ring VSS 10k" "r_v2i ib_v2i VSS 10k" \
        "r_vtail vtail VSS 1meg" "a_oscillator ifine ph0p fitted_oscillator"
    foreach node {ph0n ph1p ph1n ph2p ph2n ph3p ph3n} {
        lappend lines "r_$node $node VSS 1meg"
    }
    lappend lines ".ends"
    lappend lines ".subckt scl2cmos VDD VSS inp inn ib clk" "r_bias ib VSS 10k" "a_pass inp clk fitted_pass" ".ends"
    lappend lines ".subckt div2 VDD VSS clk rst q" "a_pass clk q fitted_pass" ".ends"
    lappend lines ".subckt divider VDD VSS clk rst prog0 prog1 prog2 prog3 fb_clk" \
        "a_divider clk fb fitted_divider" "a_edge \[fb\] \[fb_clk\] fitted_edge" ".ends"
    lappend lines ".subckt outbuf VDD VSS clk clk_out" "r_load clk_out VSS 1meg" ".ends"

    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# First rising edges of the fitted divider's output at the PFD, for an oscillator that starts at
# phase zero and holds frequency: d_fdiv rises on the oscillator's first rising edge, half a
# period in, and then every ratio periods. The bridge's edge reaches half swing 50 ps later.
proc fitted::feedback_edge {frequency ratio delay index} {
    expr {(0.5 + $ratio * $index) / $frequency + $delay + 50e-12}
}
