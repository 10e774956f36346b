v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Kickback of eight gm_sense_amp on one gm_vref} -360 -420 0 0 0.5 0.5 {}
T {Three searches: every ML at VDD, every ML at 0.2 VDD, and ML0 to ML3 at VDD with ML4 to ML7 at 0.2 VDD. SAE rises at 1, 5 and 9 ns and stays high for 2 ns.} -360 -380 0 0 0.3 0.3 {}
T {The VREF dip is read from the start of each SAE edge to its fall, and every decision is checked against the ML levels.} -360 -355 0 0 0.3 0.3 {}
C {gm_sense_amp.sym} 0 0 0 0 {name=xsa0}
C {lab_pin.sym} -120 -40 0 0 {name=l1 lab=ML0}
C {lab_pin.sym} -120 -20 0 0 {name=l2 lab=VREF}
C {lab_pin.sym} -120 0 0 0 {name=l3 lab=SAE}
C {lab_pin.sym} 120 -40 0 1 {name=l4 lab=HIT0}
C {lab_pin.sym} 120 -20 0 1 {name=l5 lab=MISS0}
C {lab_pin.sym} 120 0 0 1 {name=l6 lab=MATCH0}
C {lab_pin.sym} 120 20 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 120 40 0 1 {name=l8 lab=VSS}
C {gm_sense_amp.sym} 400 0 0 0 {name=xsa1}
C {lab_pin.sym} 280 -40 0 0 {name=l9 lab=ML1}
C {lab_pin.sym} 280 -20 0 0 {name=l10 lab=VREF}
C {lab_pin.sym} 280 0 0 0 {name=l11 lab=SAE}
C {lab_pin.sym} 520 -40 0 1 {name=l12 lab=HIT1}
C {lab_pin.sym} 520 -20 0 1 {name=l13 lab=MISS1}
C {lab_pin.sym} 520 0 0 1 {name=l14 lab=MATCH1}
C {lab_pin.sym} 520 20 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 520 40 0 1 {name=l16 lab=VSS}
C {gm_sense_amp.sym} 800 0 0 0 {name=xsa2}
C {lab_pin.sym} 680 -40 0 0 {name=l17 lab=ML2}
C {lab_pin.sym} 680 -20 0 0 {name=l18 lab=VREF}
C {lab_pin.sym} 680 0 0 0 {name=l19 lab=SAE}
C {lab_pin.sym} 920 -40 0 1 {name=l20 lab=HIT2}
C {lab_pin.sym} 920 -20 0 1 {name=l21 lab=MISS2}
C {lab_pin.sym} 920 0 0 1 {name=l22 lab=MATCH2}
C {lab_pin.sym} 920 20 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 920 40 0 1 {name=l24 lab=VSS}
C {gm_sense_amp.sym} 1200 0 0 0 {name=xsa3}
C {lab_pin.sym} 1080 -40 0 0 {name=l25 lab=ML3}
C {lab_pin.sym} 1080 -20 0 0 {name=l26 lab=VREF}
C {lab_pin.sym} 1080 0 0 0 {name=l27 lab=SAE}
C {lab_pin.sym} 1320 -40 0 1 {name=l28 lab=HIT3}
C {lab_pin.sym} 1320 -20 0 1 {name=l29 lab=MISS3}
C {lab_pin.sym} 1320 0 0 1 {name=l30 lab=MATCH3}
C {lab_pin.sym} 1320 20 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1320 40 0 1 {name=l32 lab=VSS}
C {gm_sense_amp.sym} 0 250 0 0 {name=xsa4}
C {lab_pin.sym} -120 210 0 0 {name=l33 lab=ML4}
C {lab_pin.sym} -120 230 0 0 {name=l34 lab=VREF}
C {lab_pin.sym} -120 250 0 0 {name=l35 lab=SAE}
C {lab_pin.sym} 120 210 0 1 {name=l36 lab=HIT4}
C {lab_pin.sym} 120 230 0 1 {name=l37 lab=MISS4}
C {lab_pin.sym} 120 250 0 1 {name=l38 lab=MATCH4}
C {lab_pin.sym} 120 270 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 120 290 0 1 {name=l40 lab=VSS}
C {gm_sense_amp.sym} 400 250 0 0 {name=xsa5}
C {lab_pin.sym} 280 210 0 0 {name=l41 lab=ML5}
C {lab_pin.sym} 280 230 0 0 {name=l42 lab=VREF}
C {lab_pin.sym} 280 250 0 0 {name=l43 lab=SAE}
C {lab_pin.sym} 520 210 0 1 {name=l44 lab=HIT5}
C {lab_pin.sym} 520 230 0 1 {name=l45 lab=MISS5}
C {lab_pin.sym} 520 250 0 1 {name=l46 lab=MATCH5}
C {lab_pin.sym} 520 270 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 520 290 0 1 {name=l48 lab=VSS}
C {gm_sense_amp.sym} 800 250 0 0 {name=xsa6}
C {lab_pin.sym} 680 210 0 0 {name=l49 lab=ML6}
C {lab_pin.sym} 680 230 0 0 {name=l50 lab=VREF}
C {lab_pin.sym} 680 250 0 0 {name=l51 lab=SAE}
C {lab_pin.sym} 920 210 0 1 {name=l52 lab=HIT6}
C {lab_pin.sym} 920 230 0 1 {name=l53 lab=MISS6}
C {lab_pin.sym} 920 250 0 1 {name=l54 lab=MATCH6}
C {lab_pin.sym} 920 270 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 920 290 0 1 {name=l56 lab=VSS}
C {gm_sense_amp.sym} 1200 250 0 0 {name=xsa7}
C {lab_pin.sym} 1080 210 0 0 {name=l57 lab=ML7}
C {lab_pin.sym} 1080 230 0 0 {name=l58 lab=VREF}
C {lab_pin.sym} 1080 250 0 0 {name=l59 lab=SAE}
C {lab_pin.sym} 1320 210 0 1 {name=l60 lab=HIT7}
C {lab_pin.sym} 1320 230 0 1 {name=l61 lab=MISS7}
C {lab_pin.sym} 1320 250 0 1 {name=l62 lab=MATCH7}
C {lab_pin.sym} 1320 270 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1320 290 0 1 {name=l64 lab=VSS}
C {gm_vref.sym} 0 -200 0 0 {name=xref}
C {lab_pin.sym} -120 -220 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 120 -220 0 1 {name=l66 lab=VREF}
C {lab_pin.sym} 120 -200 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 120 -180 0 1 {name=l68 lab=VSS}
C {vsource.sym} -360 600 0 0 {name=VVDD value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -360 570 0 0 {name=l69 lab=VDD}
C {gnd.sym} -360 630 0 0 {name=l70 lab=0}
C {vsource.sym} -260 600 0 0 {name=VVSS value=0 savecurrent=false}
C {lab_pin.sym} -260 570 0 0 {name=l71 lab=VSS}
C {gnd.sym} -260 630 0 0 {name=l72 lab=0}
C {vsource.sym} -160 600 0 0 {name=VSAE value="PULSE(0 \{vdd\} 1n 50p 50p 2n 4n)" savecurrent=false}
C {lab_pin.sym} -160 570 0 0 {name=l73 lab=SAE}
C {gnd.sym} -160 630 0 0 {name=l74 lab=0}
C {vsource.sym} -60 600 0 0 {name=VML0 value="PWL(0 \{vdd\} 3.5n \{vdd\} 3.6n \{0.2*vdd\} 7.5n \{0.2*vdd\} 7.6n \{vdd\})" savecurrent=false}
C {lab_pin.sym} -60 570 0 0 {name=l75 lab=ML0}
C {gnd.sym} -60 630 0 0 {name=l76 lab=0}
C {vsource.sym} 40 600 0 0 {name=VML1 value="PWL(0 \{vdd\} 3.5n \{vdd\} 3.6n \{0.2*vdd\} 7.5n \{0.2*vdd\} 7.6n \{vdd\})" savecurrent=false}
C {lab_pin.sym} 40 570 0 0 {name=l77 lab=ML1}
C {gnd.sym} 40 630 0 0 {name=l78 lab=0}
C {vsource.sym} 140 600 0 0 {name=VML2 value="PWL(0 \{vdd\} 3.5n \{vdd\} 3.6n \{0.2*vdd\} 7.5n \{0.2*vdd\} 7.6n \{vdd\})" savecurrent=false}
C {lab_pin.sym} 140 570 0 0 {name=l79 lab=ML2}
C {gnd.sym} 140 630 0 0 {name=l80 lab=0}
C {vsource.sym} 240 600 0 0 {name=VML3 value="PWL(0 \{vdd\} 3.5n \{vdd\} 3.6n \{0.2*vdd\} 7.5n \{0.2*vdd\} 7.6n \{vdd\})" savecurrent=false}
C {lab_pin.sym} 240 570 0 0 {name=l81 lab=ML3}
C {gnd.sym} 240 630 0 0 {name=l82 lab=0}
C {vsource.sym} 340 600 0 0 {name=VML4 value="PWL(0 \{vdd\} 3.5n \{vdd\} 3.6n \{0.2*vdd\} 7.5n \{0.2*vdd\} 7.6n \{0.2*vdd\})" savecurrent=false}
C {lab_pin.sym} 340 570 0 0 {name=l83 lab=ML4}
C {gnd.sym} 340 630 0 0 {name=l84 lab=0}
C {vsource.sym} 440 600 0 0 {name=VML5 value="PWL(0 \{vdd\} 3.5n \{vdd\} 3.6n \{0.2*vdd\} 7.5n \{0.2*vdd\} 7.6n \{0.2*vdd\})" savecurrent=false}
C {lab_pin.sym} 440 570 0 0 {name=l85 lab=ML5}
C {gnd.sym} 440 630 0 0 {name=l86 lab=0}
C {vsource.sym} 540 600 0 0 {name=VML6 value="PWL(0 \{vdd\} 3.5n \{vdd\} 3.6n \{0.2*vdd\} 7.5n \{0.2*vdd\} 7.6n \{0.2*vdd\})" savecurrent=false}
C {lab_pin.sym} 540 570 0 0 {name=l87 lab=ML6}
C {gnd.sym} 540 630 0 0 {name=l88 lab=0}
C {vsource.sym} 640 600 0 0 {name=VML7 value="PWL(0 \{vdd\} 3.5n \{vdd\} 3.6n \{0.2*vdd\} 7.5n \{0.2*vdd\} 7.6n \{0.2*vdd\})" savecurrent=false}
C {lab_pin.sym} 640 570 0 0 {name=l89 lab=ML7}
C {gnd.sym} 640 630 0 0 {name=l90 lab=0}
C {code_shown.sym} -360 700 0 0 {name=setup only_toplevel=false value="
.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.options klu
.include ../spice/gm_sense_amp.spice
.include ../spice/gm_vref.spice
"}
C {code_shown.sym} 300 700 0 0 {name=control only_toplevel=false value="
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
* 10 ps, since at 20 ps the VREF dip moved by 2.4 % (0.56 mV at ff_cold)
tran 10p 12.5n
wrdata kickback.txt v(vdd) v(sae) v(vref) v(hit0) v(hit1) v(hit2) v(hit3) v(hit4) v(hit5) v(hit6) v(hit7) v(miss0) v(miss1) v(miss2) v(miss3) v(miss4) v(miss5) v(miss6) v(miss7)
rusage all > rusage.txt
.endc
"}
