v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Hold butterfly of gm_bitcell8t} -360 -280 0 0 0.5 0.5 {}
T {Q and QB are driven in turn through RQ and RQB, and the other node is read} -360 -240 0 0 0.3 0.3 {}
C {gm_bitcell8t.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -120 -40 0 0 {name=l1 lab=WL}
C {lab_pin.sym} -120 -20 0 0 {name=l2 lab=RWL}
C {lab_pin.sym} 120 -40 0 1 {name=l3 lab=BL}
C {lab_pin.sym} 120 -20 0 1 {name=l4 lab=BLB}
C {lab_pin.sym} 120 0 0 1 {name=l5 lab=RBL}
C {lab_pin.sym} 120 20 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 120 40 0 1 {name=l7 lab=VSS}
C {vsource.sym} -360 200 0 0 {name=VVDD value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -360 170 0 0 {name=l8 lab=VDD}
C {gnd.sym} -360 230 0 0 {name=l9 lab=0}
C {vsource.sym} -260 200 0 0 {name=VVSS value=0 savecurrent=false}
C {lab_pin.sym} -260 170 0 0 {name=l10 lab=VSS}
C {gnd.sym} -260 230 0 0 {name=l11 lab=0}
C {vsource.sym} -160 200 0 0 {name=VWL value=0 savecurrent=false}
C {lab_pin.sym} -160 170 0 0 {name=l12 lab=WL}
C {gnd.sym} -160 230 0 0 {name=l13 lab=0}
C {vsource.sym} -60 200 0 0 {name=VRWL value=0 savecurrent=false}
C {lab_pin.sym} -60 170 0 0 {name=l14 lab=RWL}
C {gnd.sym} -60 230 0 0 {name=l15 lab=0}
C {vsource.sym} 40 200 0 0 {name=VBL value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 40 170 0 0 {name=l16 lab=BL}
C {gnd.sym} 40 230 0 0 {name=l17 lab=0}
C {vsource.sym} 140 200 0 0 {name=VBLB value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 140 170 0 0 {name=l18 lab=BLB}
C {gnd.sym} 140 230 0 0 {name=l19 lab=0}
C {vsource.sym} 240 200 0 0 {name=VRBL value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 240 170 0 0 {name=l20 lab=RBL}
C {gnd.sym} 240 230 0 0 {name=l21 lab=0}
C {vsource.sym} 360 200 0 0 {name=VFORCE value=0 savecurrent=false}
C {lab_pin.sym} 360 170 0 0 {name=l22 lab=FORCE}
C {gnd.sym} 360 230 0 0 {name=l23 lab=0}
C {res.sym} 460 200 0 0 {name=RQ value=1e-3 m=1}
C {lab_pin.sym} 460 170 0 0 {name=l24 lab=FORCE}
C {lab_pin.sym} 460 230 0 0 {name=l25 lab=xdut.q}
C {res.sym} 560 200 0 0 {name=RQB value=1e12 m=1}
C {lab_pin.sym} 560 170 0 0 {name=l26 lab=FORCE}
C {lab_pin.sym} 560 230 0 0 {name=l27 lab=xdut.qb}
C {code_shown.sym} -360 300 0 0 {name=setup only_toplevel=false value="
.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/gm_bitcell8t.spice
"}
C {code_shown.sym} 100 300 0 0 {name=control only_toplevel=false value="
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
op
let supply = v(vdd)
set top = \\"$&supply\\"
dc vforce 0 $top 1m
wrdata hold_q.txt v(xdut.q) v(xdut.qb)
alter rq 1e12
alter rqb 1e-3
dc vforce 0 $top 1m
wrdata hold_qb.txt v(xdut.q) v(xdut.qb)
.endc
"}
