namespace eval lathecells::rules {
    # grid and units, microns
    variable grid 0.005
    variable scale 200

    # 5 V devices
    variable device_model [dict create \
        n sky130_fd_pr__nfet_g5v0d10v5 \
        p sky130_fd_pr__pfet_g5v0d10v5]
    variable gate_type [dict create n mvnmos p mvpmos]
    variable diff_type [dict create n mvndiff p mvpdiff]
    variable diffc_type [dict create n mvndiffc p mvpdiffc]
    variable w_min 0.42
    variable w_max 20.0
    variable l_min 0.5
    variable l_max 20.0

    # diffusion, poly and local interconnect
    variable diffc_w 0.17
    # diff/tap.15a
    variable diff_space 0.30
    # diff/tap.15b n-diffusion to p-tap, diff/tap.3 p-diffusion to n-tap
    variable diff_to_tap [dict create n 0.37 p 0.27]
    # hvntm.3 and hvntm.2, the n tip implant of 5 V n-diffusion, which a p-tap cuts
    variable hvntm_over_diff 0.185
    variable hvntm_space 0.70
    variable diffc_to_gate 0.06
    variable diff_over_diffc 0.06
    variable poly_endcap 0.13
    # poly.2
    variable poly_space 0.21
    variable polyc_w 0.17
    variable poly_over_polyc 0.05
    variable poly_over_polyc_dir 0.08
    variable polyc_to_diff [dict create n 0.19 p 0.235]
    variable li_over_contact_dir 0.08

    # metals and vias as Magic draws them
    variable mcon_w 0.17
    # met1.4
    variable m1_over_mcon 0.03
    variable via1_w 0.26
    variable m_over_via1_dir 0.03
    variable via2_w 0.28

    # taps and wells
    variable tap_w_min 0.29
    variable tapc_to_corner 0.2
    variable nwell_over_mv 0.33
    variable ptap_to_nwell 0.13
    variable ntap_to_ptap 0.76
    variable nwell_over_dnwell_out 0.4
    variable nwell_over_dnwell_in 1.03

    # res_xhigh_po, drawn in Magic's uhrpoly with xpc heads
    variable xres_model sky130_fd_pr__res_xhigh_po
    variable xres_widths {0.35 0.69 1.41 2.85 5.73}
    variable xres_marker_over_xpc 0.08
    # the body between the heads must be 0.35 um long too (P+ poly.1a)
    variable xres_body_min 0.35
    variable xres_l_min [expr {$xres_body_min + 2 * $xres_marker_over_xpc}]
    variable xpc_extend 2.16
    variable xres_to_diff 0.48
    variable m1_over_mcon_dir 0.06

    # cap_mim_m3_1, with Magic's contact sizes where a rule names a cut
    variable mim_model sky130_fd_pr__cap_mim_m3_1
    variable capm_w_min 1.0
    variable m3_over_capm 0.14
    variable capm_over_mimcc 0.08
    variable capm_to_via3 0.08
    variable capm_to_m3 1.34
    variable via3_w 0.32
    variable m3_space 0.3
    variable m4_space 0.3

    # least widths (li.1, m1.1, m2.1, m3.1, m4.1) of the layers that carry port labels
    variable least_width [dict create locali 0.17 metal1 0.14 metal2 0.14 metal3 0.3 metal4 0.3]

    # library choices, not kit rules
    variable level_pitch 0.75
    variable bar_w 0.30
    variable column_reach 0.35
    variable pad_w 0.40
    variable column_w 0.40
    variable column_pitch 1.0
    variable ring_margin 0.50
    variable ring_inner_min 1.0
    variable tap_row_clear 0.30
    variable island_gap 0.50
    # latch-up reach of a tap, which the pair keeps with its strips between rows
    variable tap_reach 15.0
    variable stack_series_max 16
    variable stack_parallel_max 32
    variable stack_dummies_max 4
    # ladder units stand as far apart as in the PDK's own generator, though poly.2 allows 0.21 um
    variable xres_space 0.48
    variable xres_l_max 100
    variable ladder_units_min 2
    variable ladder_units_max 32
    variable ladder_dummies_max 4
    # MIM array
    variable mim_w_max 20.0
    variable mim_count_max 32
    variable mim_total_max 64
    variable mim_caps_max 8
    variable mim_side_max 9
    variable mim_unit_space 1.0
    variable mim_patch_inset 0.05
    variable mim_track_w 0.4
    variable mim_track_pitch 0.7
    variable mim_track_clear 0.3
    variable mim_bottom_reach 1.0
    variable mim_ring_margin 0.5
    variable mim_bus_gap 3.0
    variable mim_bar_w 0.6
    # unit row
    variable generator_grid 0.01
    variable units_count_max 32
    variable units_dummies_max 4
}
