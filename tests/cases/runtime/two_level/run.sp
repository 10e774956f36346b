* two levels of subcircuits
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include cells.spice
xq0 in mid out VDD VSS gm_quad
xq1 out
+ mid in VDD VSS gm_quad
xp in out VDD VSS gm_pair
XMPRE out PRE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=2
XR1 in out VSS sky130_fd_pr__res_high_po_0p35 l=3.5
D1 VSS in sky130_fd_pr__diode_pw2nd_05v5 area=1 pj=4
Cload out 0 10f
Rload out 0 1k
VVDD VDD 0 1.8
VVSS VSS 0 0
VIN in 0 PWL(0 0 1n 1.8)
VPRE PRE 0 0
.control
let limit = 2
tran 10p 2n
rusage all > rusage.txt
.endc
.end
