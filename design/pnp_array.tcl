# slot letters: 1 is Q1, 2 a unit of Q2, d a dummy with every terminal on vss
set pnp_device sky130_fd_pr__pnp_05v5_W3p40L3p40
set pnp_cell sky130_fd_pr__rf_pnp_05v5_W3p40L3p40
set pnp_ratio 8

# the kit's array step: neighbours share the 0.26 um of their collector rings
set pnp_pitch 6.44
set pnp_size 6.70

set pnp_map {
    d d d d d
    d 2 2 2 d
    d 2 1 2 d
    d 2 2 2 d
    d d d d d
}

# delta VEB check on the extracted array
set pnp_dveb_temp 27
set pnp_dveb_current 2.5u
set pnp_dveb_limit_pct 3
