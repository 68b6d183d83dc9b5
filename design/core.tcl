# the block around the two arrays and the amplifier. each sub-block is an instance of its own
# cell as {instance cell nets}
set core_ports {vdd vss vref}
set core_blocks {
    pnp pnp_array {va ve2 vss}
    res res_array {vref va vb ve2 vss}
    amp error_amp {vdd_f vss vb va g bias}
}

# supply filter. Rf is filter_resistor_units segments of the core's unit in parallel, in a row
# with a dummy at each end, and Cf is filter_capacitor_units capacitors with the top plate on vdd_f
set filter_resistor_units 2
set filter_resistor_dummies 2
set filter_capacitor {sky130_fd_pr__cap_mim_m3_1 35.3 35.3}
set filter_capacitor_units 4

# the compensation resistor is a row of one segment with a dummy at each end
set comp_resistor_dummies 2

# start-up, an inverter on vref driving a pull-down on the pass gate, as name model units width
# length {drain gate source body}. the inverter's pfet is lvt so that it still turns on at ss_cold,
# where vdd_f less the zero state's vref is under 0.9 V, and long so that it draws about 0.25 uA
# at ff_hot once vref is up. nfet_01v8 at l = 20 stopped ngspice's zero-supply operating point
# at ss with an overflow, so the inverter's nfet is 12 long
set startup_devices {
    su_p sky130_fd_pr__pfet_01v8_lvt 1 0.42 8 {su vref vdd_f vdd_f}
    su_n sky130_fd_pr__nfet_01v8 1 0.42 12 {su vref vss vss}
    su_pull sky130_fd_pr__nfet_01v8 1 0.42 8 {g su vss vss}
}

# block bench, on the extracted block at every corner. the start-up runs hold the pass gate at
# vdd_f while the supply ramps, then let it go over about core_release_width, and judge vref
# at core_start_points times to the end
set core_ramp 2e-6
set core_release 20e-6
set core_release_width 2e-6
set core_stop 200e-6
set core_start_points 40
set core_settle_band 0.01
set core_filter_drop_max 0.1
set core_startup_current_max 0.5e-6
set core_window {vref_low 1.0 vref_high 1.4 current_spread 0.05 offset_largest 5e-3 step_largest 0.01}

# the working point is the end of a sweep of the supply in these steps
set core_supply_step 0.02

# the joined ground against the whole rc extraction at tt, in V
set core_full_vref_max 1e-4

# the tool against the extracted block, and the card's body coefficient against a hand figure
set predict_block_vref 5e-3
set predict_block_tc 1.0
set predict_block_current_pct 3.0
set hand_body_pct 10.0
set hand_body_temps {-40 125}

# the va-Q1 and vb-R1-Q2 wiring, read from the extracted block, matched within this many ohms
set wiring_match_max 5.0
