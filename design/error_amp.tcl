# every device is drawn as whole units of one size. the input pair's width is solved from the
# offset budget into design/bandgap.sizes.tcl as amp_pair_width, and "pair" stands for it here
set amp_models {n sky130_fd_pr__nfet_01v8_lvt p sky130_fd_pr__pfet_01v8_lvt}
set amp_ports {vdd vss inp inn out bias}

# name type units width length {drain gate source body}
set amp_devices {
    bias_top n 1 16 2 {bias bias cb vss}
    bias n 1 8 8 {cb cb vss vss}
    tail n 3 8 8 {tail cb vss vss}
    sink n 1 4 8 {cp cb vss vss}
    cascode_bias p 1 2 16 {cp cp vdd vdd}
    pair_p n 2 pair 8 {d1 inp tail vss}
    pair_n n 2 pair 8 {d2 inn tail vss}
    cascode_p n 1 10 1 {x1 bias d1 vss}
    cascode_n n 1 10 1 {out bias d2 vss}
    load_cascode_p p 1 10 1 {x1 cp n5 vdd}
    load_cascode_n p 1 10 1 {out cp n6 vdd}
    load_p p 2 7.2 16 {n5 x1 vdd vdd}
    load_n p 2 7.2 16 {n6 x1 vdd vdd}
}

# dummies of the pair and the load, each the size of its group's unit with every terminal
# on the rail that holds it off
set amp_dummies {pair_p 4 load_p 2}

# the core around the amplifier. the pass device is pass_units units and the copy that feeds
# the bias input copy_units units, all of one size, so the bias current is the pass current
# times copy_units / pass_units
set pass_model sky130_fd_pr__pfet_01v8_lvt
set pass_unit {2 4}
set pass_units 8
set copy_units 1

# miller compensation from the pass gate to vref, a mim capacitor in series with a
# res_xhigh_po resistor whose zero sits above the loop's unity-gain frequency
set comp_capacitor {sky130_fd_pr__cap_mim_m3_1 35.3 35.3}
set comp_resistor {sky130_fd_pr__res_xhigh_po_0p69 28}

# offset budget. the load referred to the input takes most of the amplifier's share, so the
# share is 6 mV at vref rather than the planned 5 mV. the pair is solved for 85% of it, since
# the 40-sample sigma that checks it has a standard error of about 11%
set budget_sigma_amplifier 6.0e-3
set budget_sigma_pnp 0.6e-3
set budget_sigma_mirror 1.0e-3
set amp_share_solved 0.85
set amp_pair_width_grid 0.5
set amp_pair_width_max 80

# amplifier bench, on the extracted amplifier and arrays. vdd_f is the corner's vdd less the
# supply filter's largest drop. the drift runs take ss and ff with the passives and supply of
# their cold corners over the whole sweep
set bench_corners {tt ss_cold ss_hot ff_cold ff_hot}
set bench_drift_corners {tt ss_cold ff_cold sf fs}
set bench_saturation_corners {ss_cold ss_hot}
set bench_current_corner ff_hot
set bench_supply_drop 0.1
# the pass gate's nodeset below vdd_f, near its working point at every corner
set bench_gate_drop 0.75
set bench_gain_dc_min 60
set bench_gain_1k_min 45
set bench_phase_margin_min 60
set bench_gain_margin_min 10
set bench_drift_max 35e-6
set bench_current_max 8e-6
set bench_saturation_min 0.0
set bench_samples 40
set bench_window {vref_low 1.0 vref_high 1.4 current_spread 0.05 offset_largest 5e-3 step_largest 0.01}

# the loop gain at tt against the amplifier's gain times the pass stage's, worked from the
# operating point, in dB
set bench_hand_loop_db 2.0
