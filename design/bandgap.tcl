source [file join [file dirname [info script]] pnp_array.tcl]
source [file join [file dirname [info script]] error_amp.tcl]
source [file join [file dirname [info script]] core.tcl]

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

# MOS characterisation
set mos_devices {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt}
set mos_lengths {1 2 4 8 16}
set mos_width 10
set mos_vds 0.4
set mos_vgs_sweep {-0.3 1.8 0.01}

# the gm/ID rows run over this current per square. at |VGS| of 1.8 V and |VDS| of 0.4 V the pfet
# stops short of the top, so the rows end where the sweep does, which must be past the reach
set mos_current_window {1e-9 100e-6}
set mos_current_reach 10e-6

# vth as ngspice reports it at a low drain voltage, where every device carries a small current
set mos_vt_vds 0.05
set mos_vt_vgs 0.3

# matched pairs with the kit's mismatch at one corner. 200 pairs give each sigma about 5% of its own error
set mos_mismatch_corner tt
set mos_pair_ratio 4
set mos_pair_areas {4 36 256}
set mos_pairs 200
set mos_pair_vgs 0.9

# residual of the Pelgrom fits: of delta VT as a share of A_VT, and of delta beta in fraction um,
# since A_beta may be near zero. each sigma carries 5% of sampling error, and the card scales
# nfet_01v8's draw by up to 10% with the geometry at 4 um2, so one area may sit 15% off the fit
set mos_avt_residual_max 0.25
set mos_abeta_residual_max 5e-3

# A_VT against sqrt(2) sw_mm_vth0 of the card, tight enough to catch a factor of sqrt(2)
set hand_avt_pct 15.0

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
