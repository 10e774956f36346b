* gm_pair_nfet with three A fingers, one more than the layouts draw
.subckt gm_pair_nfet DA DB GA GB S VSS
XA_0 DA GA S VSS sky130_fd_pr__nfet_01v8 W=1.000 L=0.500
XA_1 DA GA S VSS sky130_fd_pr__nfet_01v8 W=1.000 L=0.500
XA_2 DA GA S VSS sky130_fd_pr__nfet_01v8 W=1.000 L=0.500
XB_0 DB GB S VSS sky130_fd_pr__nfet_01v8 W=1.000 L=0.500
XB_1 DB GB S VSS sky130_fd_pr__nfet_01v8 W=1.000 L=0.500
XDUM_0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.000 L=0.500
XDUM_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1.000 L=0.500
* gosmatch match pair dummy=VSS XA_0 XA_1 XA_2 XB_0 XB_1 XDUM_0 XDUM_1
.ends gm_pair_nfet
