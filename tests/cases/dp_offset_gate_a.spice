.subckt dp_p_w4_l2_f4_r2 DA DB GA GB S B
Voffset GA_INNER GA 1m
XA1 DA GA_INNER S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
XA2 DA GA_INNER S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
XA3 DA GA_INNER S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
XA4 DA GA_INNER S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
XB1 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
XB2 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
XB3 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
XB4 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
.ends
