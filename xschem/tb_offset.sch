v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input offset of gm_sense_amp by bisection} -360 -280 0 0 0.5 0.5 {}
T {ML is VREF + dv. Each run starts from the operating point with SAE low and reads the outputs 4 ns after SAE rises.} -360 -240 0 0 0.3 0.3 {}
T {The first two runs check that the decision flips inside +-320 mV, then 12 runs halve the bracket. The offset is the dv at which HIT takes over from MISS.} -360 -215 0 0 0.3 0.3 {}
T {slope and the SAE width and period turn the same deck into a slow ramp with SAE clocked, for the second method.} -360 -190 0 0 0.3 0.3 {}
C {gm_sense_amp.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -120 -40 0 0 {name=l1 lab=ML}
C {lab_pin.sym} -120 -20 0 0 {name=l2 lab=VREF}
C {lab_pin.sym} -120 0 0 0 {name=l3 lab=SAE}
C {lab_pin.sym} 120 -40 0 1 {name=l4 lab=HIT}
C {lab_pin.sym} 120 -20 0 1 {name=l5 lab=MISS}
C {lab_pin.sym} 120 0 0 1 {name=l6 lab=MATCH}
C {lab_pin.sym} 120 20 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 120 40 0 1 {name=l8 lab=VSS}
C {vsource.sym} -360 200 0 0 {name=VVDD value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -360 170 0 0 {name=l9 lab=VDD}
C {gnd.sym} -360 230 0 0 {name=l10 lab=0}
C {vsource.sym} -260 200 0 0 {name=VVSS value=0 savecurrent=false}
C {lab_pin.sym} -260 170 0 0 {name=l11 lab=VSS}
C {gnd.sym} -260 230 0 0 {name=l12 lab=0}
C {vsource.sym} -160 200 0 0 {name=VVREF value=\{vdd/2\} savecurrent=false}
C {lab_pin.sym} -160 170 0 0 {name=l13 lab=VREF}
C {gnd.sym} -160 230 0 0 {name=l14 lab=0}
C {vsource.sym} -60 200 0 0 {name=VML value="PWL(0 \{vdd/2+dv\} 1u \{vdd/2+dv+slope*1u\})" savecurrent=false}
C {lab_pin.sym} -60 170 0 0 {name=l15 lab=ML}
C {gnd.sym} -60 230 0 0 {name=l16 lab=0}
C {vsource.sym} 40 200 0 0 {name=VSAE value="PULSE(0 \{vdd\} 0.5n 50p 50p \{sae_width\} \{sae_period\})" savecurrent=false}
C {lab_pin.sym} 40 170 0 0 {name=l17 lab=SAE}
C {gnd.sym} 40 230 0 0 {name=l18 lab=0}
C {code_shown.sym} -360 300 0 0 {name=setup only_toplevel=false value="
.param vdd=1.8
.param dv=0 slope=0 sae_width=10n sae_period=20n
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.options klu
.include ../spice/gm_sense_amp.spice
.nodeset v(match)=0
"}
C {code_shown.sym} 100 300 0 0 {name=control only_toplevel=false value="
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
let runs = 14
let low = -0.32
let high = 0.32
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
  tran 20p 4.6n
  meas tran vh find v(hit) at=4.5n
  meas tran vm find v(miss) at=4.5n
  meas tran vs find v(vdd) at=4.5n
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
wrdata offset.txt trial hit miss supply
rusage all > rusage.txt
.endc
"}
