v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Write trip point of gm_bitcell8t} -360 -280 0 0 0.5 0.5 {}
T {XA starts at Q = 1 and is written through BL, XB starts at QB = 1 and is written through BLB} -360 -240 0 0 0.3 0.3 {}
C {gm_bitcell8t.sym} -200 0 0 0 {name=xa}
C {lab_pin.sym} -320 -40 0 0 {name=l1 lab=WL}
C {lab_pin.sym} -320 -20 0 0 {name=l2 lab=RWL}
C {lab_pin.sym} -80 -40 0 1 {name=l3 lab=BLSWEEP}
C {lab_pin.sym} -80 -20 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} -80 0 0 1 {name=l5 lab=RBL}
C {lab_pin.sym} -80 20 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} -80 40 0 1 {name=l7 lab=VSS}
C {gm_bitcell8t.sym} 200 0 0 0 {name=xb}
C {lab_pin.sym} 80 -40 0 0 {name=l8 lab=WL}
C {lab_pin.sym} 80 -20 0 0 {name=l9 lab=RWL}
C {lab_pin.sym} 320 -40 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 320 -20 0 1 {name=l11 lab=BLSWEEP}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=RBL}
C {lab_pin.sym} 320 20 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 320 40 0 1 {name=l14 lab=VSS}
C {vsource.sym} -360 200 0 0 {name=VVDD value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -360 170 0 0 {name=l15 lab=VDD}
C {gnd.sym} -360 230 0 0 {name=l16 lab=0}
C {vsource.sym} -260 200 0 0 {name=VVSS value=0 savecurrent=false}
C {lab_pin.sym} -260 170 0 0 {name=l17 lab=VSS}
C {gnd.sym} -260 230 0 0 {name=l18 lab=0}
C {vsource.sym} -160 200 0 0 {name=VWL value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -160 170 0 0 {name=l19 lab=WL}
C {gnd.sym} -160 230 0 0 {name=l20 lab=0}
C {vsource.sym} -60 200 0 0 {name=VRWL value=0 savecurrent=false}
C {lab_pin.sym} -60 170 0 0 {name=l21 lab=RWL}
C {gnd.sym} -60 230 0 0 {name=l22 lab=0}
C {vsource.sym} 40 200 0 0 {name=VRBL value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 40 170 0 0 {name=l23 lab=RBL}
C {gnd.sym} 40 230 0 0 {name=l24 lab=0}
C {vsource.sym} 140 200 0 0 {name=VBLSWEEP value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 140 170 0 0 {name=l25 lab=BLSWEEP}
C {gnd.sym} 140 230 0 0 {name=l26 lab=0}
C {code_shown.sym} -360 300 0 0 {name=setup only_toplevel=false value="
.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/gm_bitcell8t.spice
.nodeset v(xa.q)=\{vdd\} v(xa.qb)=0 v(xb.q)=0 v(xb.qb)=\{vdd\}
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
wrdata write.txt v(xa.q) v(xa.qb) v(xb.q) v(xb.qb)
.endc
"}
