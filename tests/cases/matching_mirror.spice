* gm_mirror_pfet, a 1:4 pfet mirror for the matching check tests
.subckt gm_mirror_pfet IN OUT VDD
XD_0 IN IN VDD VDD sky130_fd_pr__pfet_01v8 W=1.000 L=0.500
XO_0 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 W=1.000 L=0.500
XO_1 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 W=1.000 L=0.500
XO_2 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 W=1.000 L=0.500
XO_3 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 W=1.000 L=0.500
XDUM_0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=1.000 L=0.500
XDUM_1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=1.000 L=0.500
* gosmatch match mirror dummy=VDD XD_0 XO_0 XO_1 XO_2 XO_3 XDUM_0 XDUM_1
.ends gm_mirror_pfet
