#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# measure_tests.tcl    known-answer cases for the benches' measurements
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]

# ---------------------------------------------------------------- cases
# Each case runs one measurement file on stand-in waveforms with a known
# answer. A case with no expected figures must print none of its names.
# Figures are given as name, value and tolerance in percent. The Fourier
# figures integrate over 20 ps steps and carry about 0.4% of their own error.
# The bank step case's stand-in capacitor reads 3.4% low from its numerical
# derivative at that bench's 30 ps step, the same at both readings, so its
# error figure holds to 0.2%. The shunt search ends within about 1 fF of the
# peak.
# The startup cases' windows remove the carrier's and the clock's ripple
# exactly, and the extrapolation is exact for an exponential.
# The compare cases integrate their noise to 100 GHz, 0.1% short of kT/C.
# The sense step cases run at that bench's 50 ps trapezoidal step, which reads
# the stand-in capacitors 0.7% high, and its ringing after the kink of the
# 25 ns fall puts 1% on that case's compare charge.
# The start pump's RF cases run at that bench's 5 ps Gear step, which reads
# each stand-in within 0.03%. The start multiplier's cases hold whole clock
# periods in each window, so their means are exact, and the start rail's
# cases are piecewise linear, which the trip's interpolation reads exactly.
set expected {
    system_measure_freeze {
        iout_ua 1.5 0.2  eff_pct 9.4644 0.2  cal_us 2.36 0.2  release_us 1.001 0.2
        cal_iout_ua 0.6 0.2
        release_delay_us 0.851 0.2
        freeze_us 3.361 0.2  frozen_code 21 0.2  trials 2 0.2  strobe_period_ns 400 0.2
        clkg_rises 24 0.2  logic_clocks 28 0.2  trim_code 19 0
        clkg_locked_rises 10 0.2  start_error_mv 0.5 0.2
    }
    system_measure_ripple {
        iout_ua 1.88006 0.2  eff_pct 11.8622 0.2  frozen_code 21 0
    }
    system_measure_beat {
        iout_ua 1.5 0.2  frozen_code 21 0
    }
    system_measure_nofreeze  {}
    system_measure_norelease {}
    idle_measure_frozen {
        istore_na 86.642 0.2  settle_pct -1.8948 2  logic_na 40 0.2
        frozen_code 15 0  frozen_trim 1 0
    }
    idle_measure_running {}
    idle_measure_drifting {}
    powerup_measure_locked {
        clkg_locked_rises 10 0  release_us 1.001 0.2
    }
    powerup_measure_ramp {
        clkg_locked_rises 0 0  release_us 1.001 0.2
    }
    powerup_measure_norelease {}
    logic_leak_measure_known {
        reset_na 40 0.2  frozen_na 43 0.2  equiv_reset_na 32 0.2  equiv_frozen_na 45 0.2
        reset_error_pct -20 0.5  frozen_error_pct 4.651 1  frozen_code 15 0  frozen_trim 1 0
    }
    logic_leak_measure_state {
        reset_error_pct -20 0.5  frozen_code 17 0
    }
    logic_leak_measure_norun {
        frozen_error_pct 4.651 1
    }
    logic_clocked_measure_known {
        clocked_ua 12.0 0.5  cal_us 3.175 0.2  clocks 32 0  clock_pc 1.1906 0.5
    }
    logic_clocked_measure_nofreeze {}
    logic_supply_measure_known {
        locked_na 2 0.2  held_error_mv 3 0.2  vlogic_mv 1 0.2  rst_n_mv 0.5 0.2
    }
    logic_supply_measure_drifting {
        held_error_mv 3 0.2  drift_pct 13.333 0.5
    }
    logic_supply_measure_unlocked {
        held_error_mv 50 0.2
    }
    logic_supply_measure_code {
        held_error_mv 940 0.2
    }
    logic_release_measure_known {
        release_us 1.2001 0.2  rail_ns 36.502 0.2  rst_ns 80 0.2  rail_at_rst_pct 98.333 0.2
        held_locked_mv 4 0.2  held_ramp_mv 20 0.2  vlogic_locked_mv 2 0.2  rst_locked_mv 1 0.2
        reset_code 14 0  reset_run 1 0  clocks_after_reset 12 0
        sense_en_clocks 3 0  track_clocks 3 0  track_fall_clocks 6 0  strobe_clocks 7 0
        vlogic_drop_mv 15.022 0.2  vlogic_droop_mv 40 0.2  switch_ua 10 0.2
        release_failures 0 0
    }
    logic_release_measure_late {
        sense_en_clocks 4 0  track_clocks 3 0  track_fall_clocks 6 0  strobe_clocks 7 0
        release_failures 1 0
    }
    logic_release_measure_norelease {}
    logic_release_measure_noreset {}
    rectifier_measure_rc {
        rp_kohm 20 1  cp_ff 60 1  q_rect 6.899 1.5  iout_ua 2 0.2
    }
    bank_measure_minfirst {
        c_code0_ff 162 0.2  c_code31_ff 410 0.2  lsb_ff 8 0.2  off_q_min 150 0.5
        q_off0 150 0.5  q_off4 360 0.5  low_margin_lsb 7.558 0.5  high_margin_lsb 23.44 0.5
        range_margin_lsb 5.030 0.5  on_q_min 90 0.5  q_on0 90 0.5  q_on4 140 0.5
    }
    bank_measure_minlast {
        c_code0_ff 82 0.2  c_code31_ff 330 0.2  off_q_min 150 0.5  q_off0 360 0.5
        q_off4 150 0.5  range_margin_lsb 10.35 0.5  on_q_min 90 0.5  q_on0 140 0.5
        q_on4 90 0.5
    }
    bank_measure_nodrain {}
    bank_start_measure_known {
        c_node_below_ff 250 0.2  q_node_below 38.46 0.5  c_bank_below_ff 100 0.2  q_bank_below 50 0.5
        c_rect_below_ff 90 0.2  q_rect_below 20 0.5
        c_node_at_ff 260 0.2  c_bank_at_ff 110 0.2  q_bank_at 55 0.5
        c_node_above_ff 270 0.2  c_bank_above_ff 120 0.2  q_bank_above 60 0.5
        vstore_v 0.5 0  bank_supply_v 1 0
    }
    bank_start_measure_noprobe {}
    bank_step_measure_decay {
        settle_error_lsb 0.1353 3  c_early_ff 200.35 4  c_late_ff 200 4
    }
    bank_step_measure_nocurrent {}
    bank_step_measure_peaks {
        bank_vdg_max_v 1.45 0.1  bank_vds_max_v 1.3 0.1  clamp_vds_max_v 1.2 0.1
        rect_vdg_max_v 1.5 0.1  rect_vds_max_v 1.5 0.1  device_v_max_v 1.5 0.1
    }
    bank_step_measure_worstfirst {
        bank_vdg_max_v 1.6 0.1  bank_vds_max_v 1.0 0.1  clamp_vds_max_v 1.1 0.1
        rect_vdg_max_v 1.4 0.1  rect_vds_max_v 1.4 0.1  device_v_max_v 1.6 0.1
    }
    bank_step_measure_worstlast {
        bank_vdg_max_v 1.3 0.1  bank_vds_max_v 1.0 0.1  clamp_vds_max_v 1.2 0.1
        rect_vdg_max_v 1.7 0.1  rect_vds_max_v 1.7 0.1  device_v_max_v 1.7 0.1
    }
    bank_step_measure_nopump {
        bank_vdg_max_v 1.45 0.1  bank_vds_max_v 1.3 0.1  clamp_vds_max_v 1.2 0.1
    }
    startup_measure_settling {
        net_na 100 0.2  net_last_na 98.646 0.2  net_na_tau 0.5 1  rf_peak_v 0.4 0.5
        vstore_v 0.5 0
    }
    startup_measure_falling {
        net_na -20 0.2  net_last_na -19.387 0.2  net_na_tau 0.4 1
    }
    startup_measure_turning {
        net_last_na 127.62 0.2
    }
    codemap_measure_fixed {
        iout_ua 1.2 0.2  vsense_mv 310 0.2  rf_peak_v 0.5 0.5  rf_frozen_v 0.3 0.5  code 13 0.2
    }
    codemap_measure_ripple {
        iout_ua 1.58006 0.2  vsense_mv 310 0.2  code 13 0.2
    }
    codemap_measure_beat {
        iout_ua 1.19999 0.2  iout_drift_pct 8.328 1  vsense_mv 310 0.2  rf_frozen_v 0.3 0.5
        code 19 0
    }
    codemap_measure_nosense {}
    rectifier_match_peak {
        iout_ua 1.9133 0.5  c_tune_ff 39.16 3
    }
    rectifier_match_noload {}
    rectifier_match_edge   {}
    rectifier_match_drift  {}
    sense_measure_rising {
        vsense_mv 250.3 0.2  vsense_drift_mv 0.3 1
    }
    sense_measure_falling {
        vsense_mv 299.6 0.2  vsense_drift_mv 0.4 1
    }
    sense_measure_missing {}
    sense_step_known {
        tau_ns 50 0.5  c_compare_ff 300 0.5  vsense_mv 250 0.2  step_mv 50 0.5
        settle_error_mv 0.2 1  ripple_mv 0.2 1  dc_return_mv 0.4 1
        c_on_ff 12.6 1  c_off_ff 10 1  load_change_lsb 0.5 1  rf_power_uw 1.6245 0.5
    }
    sense_step_reversed {
        tau_ns 25 0.5  c_compare_ff 150 1.5  vsense_mv 300 0.2  step_mv 40 0.5
        settle_error_mv 0.3 1  ripple_mv 0.5 1  dc_return_mv -0.6 1
        c_on_ff 10 1  c_off_ff 11.3 1  load_change_lsb 0.25 1  rf_power_uw 0.81225 0.5
    }
    sense_step_noprobe {
        tau_ns 50 0.5  vsense_mv 250 0.2  settle_error_mv 0.2 1  ripple_mv 0.2 1
    }
    sense_step_missing {}
    sense_settle_known {
        vsense_mv 250 0.2  step_mv 50 0.5  settle_error_mv 0.2 1
    }
    sense_settle_under {
        vsense_mv 200 0.2  step_mv 40 0.5  settle_error_mv 0.3 1
    }
    sense_settle_missing {}
    compare_measure_known {
        step_up_mv 1.2 0.5  step_down_mv -1.4 0.5  track_error_mv 0.2 1
        up_better 1 0  down_better 0 0  tie_better 0 0  tracked_tie_better 0 0
        t_decide_ns 7.5 2  trip_mv 0.6875 0.1  noise_mv 0.2878 0.5  error_mv 0.3599 1
        trim_code 11 0
    }
    compare_measure_reversed {
        step_up_mv 1.4 0.5  step_down_mv -1.1 0.5  track_error_mv -0.25 1
        up_better 1 0  down_better 1 0  tie_better 0 0  tracked_tie_better 0 0
        t_decide_ns 9.5 2  trip_mv -2.3125 0.1  noise_mv 0.4071 0.5
        trim_code 28 0
    }
    compare_measure_nostrobe {
        step_up_mv 0 0  step_down_mv 0 0  track_error_mv 0 0  noise_mv 0.2878 0.5
    }
    start_loads_measure_maxfirst {
        unconverged_points 2 0  upper_dc_v 0.9025 0.1  lower_dc_v 0.7 0.1
        load_pa_at_upper 0.5 0.2  load_pa_max 3 0.2  tripped_pa_at_upper 25.075 0.2
        arms_pa_at_upper 18.05 0.2  tripped_pa_at_lower 19.075 0.2  untripped_pa_at_lower 1.5 0.2
    }
    start_loads_measure_maxlast {
        unconverged_points 0 0  upper_dc_v 1.1025 0.1  lower_dc_v 0.95 0.1
        load_pa_at_upper 2.7 0.2  load_pa_max 2.7 0.2  tripped_pa_at_upper 64.1 0.2
        arms_pa_at_upper 55.125 0.2  tripped_pa_at_lower 58.1 0.2  untripped_pa_at_lower 2.4 0.2
    }
    start_loads_measure_notrip  {unconverged_points 0 0}
    start_loads_measure_swapped {unconverged_points 0 0}
    start_loads_measure_glitch  {unconverged_points 0 0}
    start_loads_measure_gap     {unconverged_points 18 0}
    start_loads_measure_noidle  {}
    start_ramp_measure_known {
        upper_v 1.0 0.1  start_rise_ns 800 0.2  start_delay_ns 300 0.2  trip_rise_ns 160 0.2
        share_drop_mv 39.998 0.2  rail_after_share_v 0.960002 0.1
        lower_v 0.8 0.1  start_fall_ns 320 0.2  trip_fall_ns 40 0.2
        handback_ns 510 0.2  handback_fall_ns 320 0.2  release_dip_mv 12 0.2
        start_after_mv 0.5 0.2  trip_after_v 0.882 0.1
    }
    start_ramp_measure_late {
        upper_v 1.1 0.1  start_rise_ns 1600 0.2  start_delay_ns -100 0.2  trip_rise_ns 400 0.2
        share_drop_mv 29.996 0.2  rail_after_share_v 1.070004 0.1
        lower_v 0.9 0.1  start_fall_ns 1000 0.2  trip_fall_ns 160 0.2
        handback_ns 1200 0.2  handback_fall_ns 800 0.2  release_dip_mv 20 0.2
        start_after_mv -0.5 0.2  trip_after_v 0.855 0.1
    }
    start_ramp_measure_snap {
        upper_v 0.9999998 0.1  start_rise_ns 822.53 0.2  start_delay_ns 302.82 0.2  trip_rise_ns 160 0.2
        share_drop_mv 59.998 0.2  rail_after_share_v 0.940002 0.1
        lower_v 0.8000002 0.1  start_fall_ns 308.36 0.2  trip_fall_ns 40 0.2
        handback_ns 510.78 0.2  handback_fall_ns 313.73 0.2  release_dip_mv 12 0.2
        start_after_mv 0.5 0.2  trip_after_v 0.882 0.1
    }
    start_ramp_measure_notrip {}
    start_ramp_measure_stuck {
        handback_ns 510 0.2  handback_fall_ns 320 0.2  release_dip_mv 12 0.2
        start_after_mv 0.5 0.2  trip_after_v 0 0
    }
    start_ramp_measure_norelease {
        upper_v 1.0 0.1  start_rise_ns 800 0.2  start_delay_ns 300 0.2  trip_rise_ns 160 0.2
        share_drop_mv 39.998 0.2  lower_v 0.8 0.1  start_fall_ns 320 0.2  trip_fall_ns 40 0.2
    }
    start_pump_ac_measure_rc {
        cin_ff 4.12 0.1  gin_ns 2.5 0.1
    }
    start_pump_ac_measure_lossy {
        cin_ff 1 0.1  gin_ns 100000 0.1
    }
    start_pump_ac_measure_noprobe {}
    start_pump_rf_measure_rc {
        rf_fundamental_v 0.349825 0.02  cin_ff 5 0.1  gin_ns 10000 0.1
    }
    start_pump_rf_measure_lossy {
        rf_fundamental_v 0.349127 0.02  cin_ff 2 0.1  gin_ns 50000 0.1
    }
    start_pump_rf_measure_noprobe {}
    start_mult_measure_known {
        ring_khz 50 0.1  rail_pa 60 0.2  draw_na 2 0.1
    }
    start_mult_measure_lifted {
        ring_khz 50 0.1  rail_pa 60 0.2  draw_na 2 0.1
    }
    start_mult_measure_reverse {
        ring_khz 20 0.1  rail_pa -30 0.2  draw_na 0.5 0.1
    }
    start_mult_measure_stopped {}
    start_mult_measure_short {}
    start_rail_measure_known {
        trip_ms 2.0005 0.01  rail_at_trip_v 0.894972 0.01  share_drop_mv 94.972 0.05
        rail_low_v 0.8 0.01  rail_max_v 1.0 0.01  draw_na 3 0.01  rail_end_v 0.95 0.01
        start_end_v 0.93 0.01  trip_end_v 0.27 0.01
    }
    start_rail_measure_order {
        rail_low_v 0.8 0.01  rail_max_v 1.1 0.01  draw_na 1 0.01  rail_end_v 0.6 0.01
    }
    start_rail_measure_low {
        trip_ms 2.0005 0.01  rail_at_trip_v 0.894972 0.01  share_drop_mv 94.972 0.05
    }
    start_rail_measure_notrip {}
    start_rail_measure_early {}
}
set absent {
    system_measure_nofreeze  {iout_ua cal_us cal_iout_ua frozen_code start_error_mv clkg_locked_rises}
    system_measure_norelease {iout_ua cal_us cal_iout_ua frozen_code start_error_mv clkg_locked_rises}
    idle_measure_running     {istore_na logic_na settle_pct}
    idle_measure_drifting    {istore_na logic_na settle_pct}
    powerup_measure_norelease {clkg_locked_rises release_us}
    logic_leak_measure_state {frozen_error_pct}
    logic_leak_measure_norun {reset_error_pct}
    logic_clocked_measure_nofreeze {clocked_ua clock_pc clocks cal_us}
    logic_supply_measure_drifting {locked_na}
    logic_supply_measure_unlocked {locked_na}
    logic_supply_measure_code  {locked_na}
    logic_release_measure_norelease {release_us rail_ns rst_ns held_locked_mv held_ramp_mv reset_code sense_en_clocks track_clocks strobe_clocks vlogic_drop_mv switch_ua release_failures}
    logic_release_measure_noreset {release_us rail_ns rst_ns held_locked_mv held_ramp_mv reset_code sense_en_clocks track_clocks strobe_clocks vlogic_drop_mv switch_ua release_failures}
    bank_measure_nodrain     {c_code0_ff lsb_ff off_q_min on_q_min range_margin_lsb low_margin_lsb}
    bank_step_measure_nocurrent {settle_error_lsb c_early_ff c_late_ff}
    bank_step_measure_nopump {rect_vdg_max_v rect_vds_max_v device_v_max_v}
    bank_start_measure_noprobe {c_node_at_ff c_bank_at_ff q_bank_at q_rect_at}
    startup_measure_turning  {net_na net_na_correction_pct net_na_tau}
    codemap_measure_nosense  {iout_ua iout_drift_pct vsense_mv rf_frozen_v}
    rectifier_match_noload   {iout_ua c_tune_ff}
    rectifier_match_edge     {iout_ua c_tune_ff}
    rectifier_match_drift    {iout_ua c_tune_ff}
    sense_measure_missing    {vsense_mv vsense_drift_mv}
    sense_step_noprobe       {c_compare_ff dc_return_mv}
    sense_step_missing       {tau_ns c_compare_ff dc_return_mv c_on_ff c_off_ff load_change_lsb rf_power_uw}
    sense_settle_missing     {vsense_mv step_mv settle_error_mv}
    compare_measure_nostrobe {up_better down_better tie_better tracked_tie_better t_decide_ns trip_mv error_mv trim_code}
    start_loads_measure_notrip  {upper_dc_v lower_dc_v load_pa_at_upper load_pa_max tripped_pa_at_upper arms_pa_at_upper tripped_pa_at_lower untripped_pa_at_lower}
    start_loads_measure_swapped {upper_dc_v lower_dc_v load_pa_at_upper load_pa_max tripped_pa_at_upper arms_pa_at_upper tripped_pa_at_lower untripped_pa_at_lower}
    start_loads_measure_glitch  {upper_dc_v lower_dc_v load_pa_at_upper load_pa_max tripped_pa_at_upper arms_pa_at_upper tripped_pa_at_lower untripped_pa_at_lower}
    start_loads_measure_gap     {upper_dc_v lower_dc_v load_pa_at_upper load_pa_max tripped_pa_at_upper arms_pa_at_upper tripped_pa_at_lower untripped_pa_at_lower}
    start_loads_measure_noidle  {unconverged_points upper_dc_v lower_dc_v load_pa_at_upper load_pa_max tripped_pa_at_upper arms_pa_at_upper tripped_pa_at_lower untripped_pa_at_lower}
    start_ramp_measure_notrip   {upper_v start_rise_ns start_delay_ns trip_rise_ns share_drop_mv rail_after_share_v lower_v start_fall_ns trip_fall_ns handback_ns handback_fall_ns release_dip_mv start_after_mv trip_after_v}
    start_ramp_measure_stuck    {upper_v start_rise_ns start_delay_ns trip_rise_ns share_drop_mv rail_after_share_v lower_v start_fall_ns trip_fall_ns}
    start_ramp_measure_norelease {handback_ns handback_fall_ns release_dip_mv start_after_mv trip_after_v}
    start_pump_ac_measure_noprobe {cin_ff gin_ns}
    start_pump_rf_measure_noprobe {rf_fundamental_v cin_ff gin_ns}
    start_mult_measure_stopped {ring_khz rail_pa rail_step_pa draw_na draw_step_pct}
    start_mult_measure_short   {ring_khz rail_pa rail_step_pa draw_na draw_step_pct}
    start_rail_measure_notrip  {trip_ms rail_at_trip_v share_drop_mv rail_low_v rail_max_v draw_na rail_end_v start_end_v trip_end_v}
    start_rail_measure_early   {trip_ms rail_at_trip_v share_drop_mv rail_low_v rail_max_v draw_na rail_end_v start_end_v trip_end_v}
}

# Lines that name a case's worst devices, checked as printed text
set echoed {
    bank_step_measure_peaks {
        "bank_vdg_max_v is set by Msw3, drain3 to gate3"
        "bank_vds_max_v is set by Msw1, drain1 to vss"
        "clamp_vds_max_v is set by Mcl2, drain2 to code2 bar"
        "rect_vds_max_v and rect_vdg_max_v are set by Mrect3"
        "device_v_max_v is set by rect_vds_max_v"
    }
    bank_step_measure_worstfirst {
        "bank_vdg_max_v is set by Msw0, drain0 to gate0"
        "bank_vds_max_v is set by Msw0, drain0 to vss"
        "clamp_vds_max_v is set by Mcl0, drain0 to code0 bar"
        "rect_vds_max_v and rect_vdg_max_v are set by Mclamp1"
        "device_v_max_v is set by bank_vdg_max_v"
    }
    bank_step_measure_worstlast {
        "bank_vdg_max_v is set by Msw4, drain4 to gate4"
        "bank_vds_max_v is set by Msw4, drain4 to vss"
        "clamp_vds_max_v is set by Mcl4, drain4 to code4 bar"
        "rect_vds_max_v and rect_vdg_max_v are set by Mrect3"
        "device_v_max_v is set by rect_vds_max_v"
    }
    bank_step_measure_nopump {
        "bank step bench: a rectifier pump or store was not read"
    }
}

# ---------------------------------------------------------------- runner
proc figures {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([a-z_0-9]+) = (\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "unreadable figure line: $line"
            }
            dict set result $name $value
        }
    }
    return $result
}

set passed 0
set failed 0
proc verdict {ok what} {
    global passed failed
    if {$ok} {
        incr passed
    } else {
        incr failed
        puts "FAIL $what"
    }
}

# Every measurement ends with the census's CPU line, which names the
# project's root as signoff does.
set env(ROOT) $root

cd $cases
foreach {name figures_wanted} $expected {
    set deck $name.sp
    if {![file exists $deck]} {
        verdict 0 "$name: missing case file $deck"
        continue
    }
    if {[catch {exec ngspice -b $deck 2>@1} output]} {
        # ngspice exits non-zero on some failed measures; the text still counts
        set output $::errorInfo
    }
    if {[catch {figures $output} got]} {
        verdict 0 "$name: $got"
        continue
    }
    foreach {figure value percent} $figures_wanted {
        if {![dict exists $got $figure]} {
            verdict 0 "$name: $figure not printed"
            continue
        }
        set measured [dict get $got $figure]
        set tolerance [expr {max(abs($value)*$percent/100.0, 1e-12)}]
        verdict [expr {abs($measured - $value) <= $tolerance}] \
            "$name: $figure = $measured, expected $value"
    }
    if {[dict exists $absent $name]} {
        foreach figure [dict get $absent $name] {
            verdict [expr {![dict exists $got $figure]}] \
                "$name: $figure printed from a run that must give none"
        }
    }
    if {[dict exists $echoed $name]} {
        foreach line [dict get $echoed $name] {
            verdict [expr {[string first $line $output] >= 0}] \
                "$name: line not printed: $line"
        }
    }
}

puts "measure: $passed passed, $failed failed"
exit [expr {$failed > 0}]
