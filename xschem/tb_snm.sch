v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Hold butterflies of both latches of gm_tcam_cell} -360 -280 0 0 0.5 0.5 {}
T {D1 and D0 are driven together through RD1 and RD0, then D1B and D0B through RD1B and RD0B, and the other node of each latch is read} -360 -240 0 0 0.3 0.3 {}
C {gm_tcam_cell.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -120 -60 0 0 {name=l1 lab=WL}
C {lab_pin.sym} -120 -40 0 0 {name=l2 lab=SL}
C {lab_pin.sym} -120 -20 0 0 {name=l3 lab=SLB}
C {lab_pin.sym} 120 -60 0 1 {name=l4 lab=BLX}
C {lab_pin.sym} 120 -40 0 1 {name=l5 lab=BLBX}
C {lab_pin.sym} 120 -20 0 1 {name=l6 lab=BLY}
C {lab_pin.sym} 120 0 0 1 {name=l7 lab=BLBY}
C {lab_pin.sym} 120 20 0 1 {name=l8 lab=ML}
C {lab_pin.sym} 120 40 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 120 60 0 1 {name=l10 lab=VSS}
C {vsource.sym} -360 200 0 0 {name=VVDD value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -360 170 0 0 {name=l11 lab=VDD}
C {gnd.sym} -360 230 0 0 {name=l12 lab=0}
C {vsource.sym} -260 200 0 0 {name=VVSS value=0 savecurrent=false}
C {lab_pin.sym} -260 170 0 0 {name=l13 lab=VSS}
C {gnd.sym} -260 230 0 0 {name=l14 lab=0}
C {vsource.sym} -160 200 0 0 {name=VWL value=0 savecurrent=false}
C {lab_pin.sym} -160 170 0 0 {name=l15 lab=WL}
C {gnd.sym} -160 230 0 0 {name=l16 lab=0}
C {vsource.sym} -60 200 0 0 {name=VSL value=0 savecurrent=false}
C {lab_pin.sym} -60 170 0 0 {name=l17 lab=SL}
C {gnd.sym} -60 230 0 0 {name=l18 lab=0}
C {vsource.sym} 40 200 0 0 {name=VSLB value=0 savecurrent=false}
C {lab_pin.sym} 40 170 0 0 {name=l19 lab=SLB}
C {gnd.sym} 40 230 0 0 {name=l20 lab=0}
C {vsource.sym} 140 200 0 0 {name=VML value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 140 170 0 0 {name=l21 lab=ML}
C {gnd.sym} 140 230 0 0 {name=l22 lab=0}
C {vsource.sym} 240 200 0 0 {name=VBLX value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 240 170 0 0 {name=l23 lab=BLX}
C {gnd.sym} 240 230 0 0 {name=l24 lab=0}
C {vsource.sym} 340 200 0 0 {name=VBLBX value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 340 170 0 0 {name=l25 lab=BLBX}
C {gnd.sym} 340 230 0 0 {name=l26 lab=0}
C {vsource.sym} 440 200 0 0 {name=VBLY value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 440 170 0 0 {name=l27 lab=BLY}
C {gnd.sym} 440 230 0 0 {name=l28 lab=0}
C {vsource.sym} 540 200 0 0 {name=VBLBY value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 540 170 0 0 {name=l29 lab=BLBY}
C {gnd.sym} 540 230 0 0 {name=l30 lab=0}
C {vsource.sym} 640 200 0 0 {name=VFORCE value=0 savecurrent=false}
C {lab_pin.sym} 640 170 0 0 {name=l31 lab=FORCE}
C {gnd.sym} 640 230 0 0 {name=l32 lab=0}
C {res.sym} 740 200 0 0 {name=RD1 value=1e-3 m=1}
C {lab_pin.sym} 740 170 0 0 {name=l33 lab=FORCE}
C {lab_pin.sym} 740 230 0 0 {name=l34 lab=xdut.d1}
C {res.sym} 840 200 0 0 {name=RD1B value=1e12 m=1}
C {lab_pin.sym} 840 170 0 0 {name=l35 lab=FORCE}
C {lab_pin.sym} 840 230 0 0 {name=l36 lab=xdut.d1b}
C {res.sym} 940 200 0 0 {name=RD0 value=1e-3 m=1}
C {lab_pin.sym} 940 170 0 0 {name=l37 lab=FORCE}
C {lab_pin.sym} 940 230 0 0 {name=l38 lab=xdut.d0}
C {res.sym} 1040 200 0 0 {name=RD0B value=1e12 m=1}
C {lab_pin.sym} 1040 170 0 0 {name=l39 lab=FORCE}
C {lab_pin.sym} 1040 230 0 0 {name=l40 lab=xdut.d0b}
C {code_shown.sym} -360 300 0 0 {name=setup only_toplevel=false value="
.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.options klu
.include ../spice/gm_tcam_cell.spice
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
wrdata hold_x_q.txt v(xdut.d1) v(xdut.d1b)
wrdata hold_y_q.txt v(xdut.d0) v(xdut.d0b)
alter rd1 1e12
alter rd0 1e12
alter rd1b 1e-3
alter rd0b 1e-3
dc vforce 0 $top 1m
wrdata hold_x_qb.txt v(xdut.d1) v(xdut.d1b)
wrdata hold_y_qb.txt v(xdut.d0) v(xdut.d0b)
rusage all > rusage.txt
.endc
"}
