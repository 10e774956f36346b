v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Write trip points of both latches of gm_tcam_cell} -360 -280 0 0 0.5 0.5 {}
T {XA starts at D1 = D0 = 1 and is written through BLX and BLY, XB starts at D1B = D0B = 1 and is written through BLBX and BLBY} -360 -240 0 0 0.3 0.3 {}
C {gm_tcam_cell.sym} -200 0 0 0 {name=xa}
C {lab_pin.sym} -320 -60 0 0 {name=l1 lab=WL}
C {lab_pin.sym} -320 -40 0 0 {name=l2 lab=SL}
C {lab_pin.sym} -320 -20 0 0 {name=l3 lab=SLB}
C {lab_pin.sym} -80 -60 0 1 {name=l4 lab=BLSWEEP}
C {lab_pin.sym} -80 -40 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -80 -20 0 1 {name=l6 lab=BLSWEEP}
C {lab_pin.sym} -80 0 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} -80 20 0 1 {name=l8 lab=ML}
C {lab_pin.sym} -80 40 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -80 60 0 1 {name=l10 lab=VSS}
C {gm_tcam_cell.sym} 200 0 0 0 {name=xb}
C {lab_pin.sym} 80 -60 0 0 {name=l11 lab=WL}
C {lab_pin.sym} 80 -40 0 0 {name=l12 lab=SL}
C {lab_pin.sym} 80 -20 0 0 {name=l13 lab=SLB}
C {lab_pin.sym} 320 -60 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 320 -40 0 1 {name=l15 lab=BLSWEEP}
C {lab_pin.sym} 320 -20 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 320 0 0 1 {name=l17 lab=BLSWEEP}
C {lab_pin.sym} 320 20 0 1 {name=l18 lab=ML}
C {lab_pin.sym} 320 40 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 320 60 0 1 {name=l20 lab=VSS}
C {vsource.sym} -360 200 0 0 {name=VVDD value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -360 170 0 0 {name=l21 lab=VDD}
C {gnd.sym} -360 230 0 0 {name=l22 lab=0}
C {vsource.sym} -260 200 0 0 {name=VVSS value=0 savecurrent=false}
C {lab_pin.sym} -260 170 0 0 {name=l23 lab=VSS}
C {gnd.sym} -260 230 0 0 {name=l24 lab=0}
C {vsource.sym} -160 200 0 0 {name=VWL value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -160 170 0 0 {name=l25 lab=WL}
C {gnd.sym} -160 230 0 0 {name=l26 lab=0}
C {vsource.sym} -60 200 0 0 {name=VSL value=0 savecurrent=false}
C {lab_pin.sym} -60 170 0 0 {name=l27 lab=SL}
C {gnd.sym} -60 230 0 0 {name=l28 lab=0}
C {vsource.sym} 40 200 0 0 {name=VSLB value=0 savecurrent=false}
C {lab_pin.sym} 40 170 0 0 {name=l29 lab=SLB}
C {gnd.sym} 40 230 0 0 {name=l30 lab=0}
C {vsource.sym} 140 200 0 0 {name=VML value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 140 170 0 0 {name=l31 lab=ML}
C {gnd.sym} 140 230 0 0 {name=l32 lab=0}
C {vsource.sym} 240 200 0 0 {name=VBLSWEEP value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 240 170 0 0 {name=l33 lab=BLSWEEP}
C {gnd.sym} 240 230 0 0 {name=l34 lab=0}
C {code_shown.sym} -360 300 0 0 {name=setup only_toplevel=false value="
.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.options klu
.include ../spice/gm_tcam_cell.spice
.nodeset v(xa.d1)=\{vdd\} v(xa.d1b)=0 v(xa.d0)=\{vdd\} v(xa.d0b)=0 v(xb.d1)=0 v(xb.d1b)=\{vdd\} v(xb.d0)=0 v(xb.d0b)=\{vdd\}
"}
C {code_shown.sym} 100 300 0 0 {name=control only_toplevel=false value="
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
op
let supply = v(vdd)
set top = \\"$&supply\\"
dc vblsweep $top -0.3 -1m
wrdata write_x.txt v(xa.d1) v(xa.d1b) v(xb.d1) v(xb.d1b)
wrdata write_y.txt v(xa.d0) v(xa.d0b) v(xb.d0) v(xb.d0b)
rusage all > rusage.txt
.endc
"}
