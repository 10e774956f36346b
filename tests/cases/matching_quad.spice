* gm_quad_nfet, a cross-quad pair in two rows for the matching check tests
* Written with upper-case keywords, spaces around '=', a continuation line and um suffixes on purpose.
.SUBCKT gm_quad_nfet DA DB GA GB S VSS
XA_0 DA GA S VSS sky130_fd_pr__nfet_01v8
+ W = 1.000 L = 0.500
XA_1 DA GA S VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.5
XB_0 DB GB S VSS sky130_fd_pr__nfet_01v8 W=1.000u L=0.500u
XB_1 DB GB S VSS sky130_fd_pr__nfet_01v8 W=1.000 L=0.500
XDUM_0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.000 L=0.500
XDUM_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.000 L=0.500
XDUM_2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.000 L=0.500
XDUM_3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.000 L=0.500
* GOSMATCH MATCH pair DUMMY=VSS XA_0 XA_1 XB_0 XB_1 XDUM_0 XDUM_1 XDUM_2 XDUM_3
.ENDS gm_quad_nfet
