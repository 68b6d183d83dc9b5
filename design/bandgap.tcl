source [file join [file dirname [info script]] pnp_array.tcl]

set limits_file signoff/bandgap.limits.toml
set kit sky130A

# characterisation
set char_current 2.5e-6
set char_temps {-40 125 5}
set res_device sky130_fd_pr__res_xhigh_po
set res_widths {0.35 0.69 1.41 2.85 5.73}
set res_lengths {2 5 10 20 40}
set res_temps {-40 27 125}
set res_check_temp 80

# the foot of each swept resistor sits at a level within the core's resistor nodes, since the
# kit's body resistance depends on the foot's voltage to the substrate. the other levels, on
# segments of res_level_length, give that dependence, which the equations apply at each foot
set res_level 0.9
set res_levels {0.5 0.9 1.3}
set res_level_length 20

# the equations hold the fits to these residuals, or the step fails.
# a microvolt of delta VEB is about ten at vref
set pnp_fit_residual_max 3e-6
set res_fit_residual_max 2e-3

# the card's res_xhigh_po body coefficient, which ngspice 45 does not apply (second review case 1):
# tc1 = -1.47e-3 - 5e-7 * rsheet, tc2 = 2.7e-6, about 25 C.
# rsheet is the measured sheet times the card's effective width, w - 0.056 um. the coefficient acts
# on the body's effective length, l - 0.0592 um, and the fit's heads hold the rest
set body_tc1_base -1.47e-3
set body_tc1_per_ohm -5e-7
set body_tc2 2.7e-6
set body_tnom 25
set res_width_offset 0.056
set res_length_offset 0.0592

# mismatch of one segment, from the card's sw_mm_ parameters:
# body sigma 0.0464 / sqrt(w l), head pair sigma 0.063 / sqrt(w), w and l in um
set res_body_mismatch 0.0464
set res_head_mismatch 0.063

# budgets
set tc_sweep {-40 125 5}
set tc_limit 40
set budget_core_ff_hot 10e-6
set budget_corner ff_hot
set budget_sigma_resistor 3.4e-3
set ratio_tolerance 1e-3

# the drawn array against the sizing, and one of its segments against the card
set ratio_resistance_pct 1.0

# segments: every length on a 0.01 um grid, so that half a segment lies on Magic's 0.005 um grid
set segment_length_max 20
set segment_length_min 2
set length_grid 0.01

# checks of the fits and the sizes against the card and against ngspice
set hand_sheet_pct 0.5
set hand_head_pct 1.0
set hand_voltage_pct 10.0
set hand_xti_pct 15.0
set predict_vref_pct 0.3
set predict_tc_ppm 0.3
set predict_current_pct 1.0
set predict_gain_pct 2.0
set check_offset 1e-3
set mismatch_section tt_mm
set mismatch_copies 40
set mismatch_sigma_pct 40.0

# res_xhigh_po and pnp_05v5_W3p40L3p40 in the kit's combined model card, at tt
set res_card {
    rsheet 2000 dw 0.056 dl 0.0592
    head_coefficient 188.2 head_offset 1.41 head_tc1 -4.3e-4 head_tc2 -1.3e-5 tnom 25
    substrate {1.2 41.26e-3 8.697e-3 24 39.86}
    xti 5.0
}
