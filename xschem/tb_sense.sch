v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Decision time and floating-matchline trip of gm_sense_amp, eight amplifiers on one gm_vref} -360 -420 0 0 0.5 0.5 {}
T {Every ML is precharged through a switch that opens at 0.3 ns and then floats on 22 fF, as in the tile. ML1 to ML7 match at VDD.} -360 -380 0 0 0.3 0.3 {}
T {ML0 misses at 0.2 VDD, then 45 mV under VREF, and a bisection over ML0 - VREF finds the level at which its decision flips.} -360 -355 0 0 0.3 0.3 {}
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
C {vsource.sym} -160 600 0 0 {name=VSAE value="PULSE(0 \{vdd\} 0.5n 50p 50p \{sae_width\} 10n)" savecurrent=false}
C {lab_pin.sym} -160 570 0 0 {name=l73 lab=SAE}
C {gnd.sym} -160 630 0 0 {name=l74 lab=0}
C {vsource.sym} -60 600 0 0 {name=VPCH value="PWL(0 1 0.3n 1 0.31n 0)" savecurrent=false}
C {lab_pin.sym} -60 570 0 0 {name=l75 lab=PCH}
C {gnd.sym} -60 630 0 0 {name=l76 lab=0}
C {code_shown.sym} -360 700 0 0 {name=setup only_toplevel=false value="
.param vdd=1.8
.param frac=0.2 follow=0 dv=0 sae_width=2n
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.options klu
.include ../spice/gm_sense_amp.spice
.include ../spice/gm_vref.spice
* ML0 is precharged from PRE0, the others from VDD; each floats on 22 fF once PCH falls
.model precharge sw vt=0.5 vh=0.1 ron=100 roff=1e12
BPRE0 PRE0 0 V = frac * v(VDD) + follow * v(VREF) + dv
SPRE0 PRE0 ML0 PCH 0 precharge
CML0 ML0 0 22f
SPRE1 VDD ML1 PCH 0 precharge
CML1 ML1 0 22f
SPRE2 VDD ML2 PCH 0 precharge
CML2 ML2 0 22f
SPRE3 VDD ML3 PCH 0 precharge
CML3 ML3 0 22f
SPRE4 VDD ML4 PCH 0 precharge
CML4 ML4 0 22f
SPRE5 VDD ML5 PCH 0 precharge
CML5 ML5 0 22f
SPRE6 VDD ML6 PCH 0 precharge
CML6 ML6 0 22f
SPRE7 VDD ML7 PCH 0 precharge
CML7 ML7 0 22f
"}
C {code_shown.sym} 300 700 0 0 {name=control only_toplevel=false value="
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
* 10 ps in every run, since at 20 ps the floating trip moved by 3.5 mV at ff_cold
* and the weak-miss decision by 2.8 ps at ff_hot

* miss at 0.2 VDD, then a weak miss 45 mV under VREF
alterparam frac = 0.2
reset
tran 10p 2.6n
wrdata sense_miss.txt v(vdd) v(sae) v(vref) v(ml0) v(hit0) v(hit1) v(hit2) v(hit3) v(hit4) v(hit5) v(hit6) v(hit7) v(miss0) v(miss1) v(miss2) v(miss3) v(miss4) v(miss5) v(miss6) v(miss7)
alterparam frac = 0
alterparam follow = 1
alterparam dv = -0.045
reset
tran 10p 2.6n
wrdata sense_weak.txt v(vdd) v(sae) v(vref) v(ml0) v(hit0) v(hit1) v(hit2) v(hit3) v(hit4) v(hit5) v(hit6) v(hit7) v(miss0) v(miss1) v(miss2) v(miss3) v(miss4) v(miss5) v(miss6) v(miss7)

* floating trip: ML0 - VREF by bisection, outputs read 4.1 ns after SAE rises
alterparam sae_width = 4.5n
setplot const
let runs = 14
let low = -0.16
let high = 0.16
let trial = vector(runs) * 0
let hit = vector(runs) * 0
let miss = vector(runs) * 0
let supply = vector(runs) * 0
let k = 0
let mid = 0
while k < runs
  if k = 0
    let mid = low
  else
    if k = 1
      let mid = high
    else
      let mid = (low + high) / 2
    end
  end
  alterparam dv = $&mid
  reset
  tran 10p 4.7n
  meas tran vh find v(hit0) at=4.6n
  meas tran vm find v(miss0) at=4.6n
  meas tran vs find v(vdd) at=4.6n
  let const.trial[const.k] = const.mid
  let const.hit[const.k] = vh
  let const.miss[const.k] = vm
  let const.supply[const.k] = vs
  if k > 1
    if vh > vm
      let const.high = const.mid
    else
      let const.low = const.mid
    end
  end
  let const.k = const.k + 1
end
setplot const
let run = vector(runs)
setscale run
wrdata sense_trip.txt trial hit miss supply
rusage all > rusage.txt
.endc
"}
