v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Hold and read butterflies of gm_bitcell8t and gm_bitcell6t} -360 -280 0 0 0.5 0.5 {}
T {X8 is held, then read with RWL high and RBL precharged. X6 is read with WL high and both bit lines at VDD.} -360 -240 0 0 0.3 0.3 {}
T {Each storage node is driven in turn through its forcing resistor while the others stay open.} -360 -210 0 0 0.3 0.3 {}
C {gm_bitcell8t.sym} -200 0 0 0 {name=x8}
C {lab_pin.sym} -320 -40 0 0 {name=l1 lab=WL}
C {lab_pin.sym} -320 -20 0 0 {name=l2 lab=RWL}
C {lab_pin.sym} -80 -40 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} -80 -20 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} -80 0 0 1 {name=l5 lab=RBL}
C {lab_pin.sym} -80 20 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} -80 40 0 1 {name=l7 lab=VSS}
C {gm_bitcell6t.sym} 200 0 0 0 {name=x6}
C {lab_pin.sym} 80 -30 0 0 {name=l8 lab=WL6}
C {lab_pin.sym} 320 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 320 -10 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 320 10 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 320 30 0 1 {name=l12 lab=VSS}
C {vsource.sym} -360 200 0 0 {name=VVDD value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -360 170 0 0 {name=l13 lab=VDD}
C {gnd.sym} -360 230 0 0 {name=l14 lab=0}
C {vsource.sym} -260 200 0 0 {name=VVSS value=0 savecurrent=false}
C {lab_pin.sym} -260 170 0 0 {name=l15 lab=VSS}
C {gnd.sym} -260 230 0 0 {name=l16 lab=0}
C {vsource.sym} -160 200 0 0 {name=VWL value=0 savecurrent=false}
C {lab_pin.sym} -160 170 0 0 {name=l17 lab=WL}
C {gnd.sym} -160 230 0 0 {name=l18 lab=0}
C {vsource.sym} -60 200 0 0 {name=VRWL value=0 savecurrent=false}
C {lab_pin.sym} -60 170 0 0 {name=l19 lab=RWL}
C {gnd.sym} -60 230 0 0 {name=l20 lab=0}
C {vsource.sym} 40 200 0 0 {name=VRBL value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 40 170 0 0 {name=l21 lab=RBL}
C {gnd.sym} 40 230 0 0 {name=l22 lab=0}
C {vsource.sym} 140 200 0 0 {name=VWL6 value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 140 170 0 0 {name=l23 lab=WL6}
C {gnd.sym} 140 230 0 0 {name=l24 lab=0}
C {vsource.sym} 240 200 0 0 {name=VFORCE value=0 savecurrent=false}
C {lab_pin.sym} 240 170 0 0 {name=l25 lab=FORCE}
C {gnd.sym} 240 230 0 0 {name=l26 lab=0}
C {res.sym} 340 200 0 0 {name=R8Q value=1e-3 m=1}
C {lab_pin.sym} 340 170 0 0 {name=l27 lab=FORCE}
C {lab_pin.sym} 340 230 0 0 {name=l28 lab=x8.q}
C {res.sym} 440 200 0 0 {name=R8QB value=1e12 m=1}
C {lab_pin.sym} 440 170 0 0 {name=l29 lab=FORCE}
C {lab_pin.sym} 440 230 0 0 {name=l30 lab=x8.qb}
C {res.sym} 540 200 0 0 {name=R6Q value=1e12 m=1}
C {lab_pin.sym} 540 170 0 0 {name=l31 lab=FORCE}
C {lab_pin.sym} 540 230 0 0 {name=l32 lab=x6.q}
C {res.sym} 640 200 0 0 {name=R6QB value=1e12 m=1}
C {lab_pin.sym} 640 170 0 0 {name=l33 lab=FORCE}
C {lab_pin.sym} 640 230 0 0 {name=l34 lab=x6.qb}
C {code_shown.sym} -360 300 0 0 {name=setup only_toplevel=false value="
.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.options klu
.include ../spice/gm_bitcell8t.spice
.include ../spice/gm_bitcell6t.spice
"}
C {code_shown.sym} 100 300 0 0 {name=control only_toplevel=false value="
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
op
let supply = v(vdd)
set top = \\"$&supply\\"

* hold
dc vforce 0 $top 1m
wrdata hold_q.txt v(x8.q) v(x8.qb)
alter r8q 1e12
alter r8qb 1e-3
dc vforce 0 $top 1m
wrdata hold_qb.txt v(x8.q) v(x8.qb)

* 8T read
alter vrwl dc = $top
alter r8qb 1e12
alter r8q 1e-3
dc vforce 0 $top 1m
wrdata read8_q.txt v(x8.q) v(x8.qb)
alter r8q 1e12
alter r8qb 1e-3
dc vforce 0 $top 1m
wrdata read8_qb.txt v(x8.q) v(x8.qb)
let read8_current_ua = -1e6 * i(vrbl)[length(i(vrbl)) - 1]
print read8_current_ua

* 6T read
alter r8qb 1e12
alter r6q 1e-3
dc vforce 0 $top 1m
wrdata read6_q.txt v(x6.q) v(x6.qb)
alter r6q 1e12
alter r6qb 1e-3
dc vforce 0 $top 1m
wrdata read6_qb.txt v(x6.q) v(x6.qb)
rusage all > rusage.txt
.endc
"}
