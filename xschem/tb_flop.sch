v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock-to-Q, setup and hold of gm_dff, the replica stage gm_dff_replica, and the gate delays of gm_inv_x1 and gm_nand3} -360 -420 0 0 0.5 0.5 {}
T {Every output drives four gm_inv_x1. CLK, D and the gate inputs come from sources through two gm_inv_x1 each, and every time is read at the pins.} -360 -380 0 0 0.3 0.3 {}
T {The first run captures D = 0, 1 and 0 at the CLK edges of 0.4, 2 and 3.6 ns, D changing at the falling edges as in the tile. Four searches then move the D edge about the 2 ns edge, and two runs stop the clock high and low for 1 us each.} -360 -355 0 0 0.3 0.3 {}
C {gm_dff.sym} 0 0 0 0 {name=xdff}
C {lab_pin.sym} -120 -30 0 0 {name=l1 lab=D}
C {lab_pin.sym} -120 -10 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 120 -30 0 1 {name=l3 lab=Q}
C {lab_pin.sym} 120 -10 0 1 {name=l4 lab=QB}
C {lab_pin.sym} 120 10 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 120 30 0 1 {name=l6 lab=VSS}
C {gm_dff_replica.sym} 400 0 0 0 {name=xrep}
C {lab_pin.sym} 280 -30 0 0 {name=l7 lab=CLK}
C {lab_pin.sym} 520 -30 0 1 {name=l8 lab=RQ}
C {lab_pin.sym} 520 -10 0 1 {name=l9 lab=RQB}
C {lab_pin.sym} 520 10 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 520 30 0 1 {name=l11 lab=VSS}
C {gm_inv_x1.sym} 0 200 0 0 {name=xfo4}
C {lab_pin.sym} -120 180 0 0 {name=l12 lab=FI}
C {lab_pin.sym} 120 180 0 1 {name=l13 lab=FO}
C {lab_pin.sym} 120 200 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 120 220 0 1 {name=l15 lab=VSS}
C {gm_nand3.sym} 400 200 0 0 {name=xnand}
C {lab_pin.sym} 280 180 0 0 {name=l16 lab=NA}
C {lab_pin.sym} 280 200 0 0 {name=l17 lab=NB}
C {lab_pin.sym} 280 220 0 0 {name=l18 lab=NC}
C {lab_pin.sym} 520 180 0 1 {name=l19 lab=NY}
C {lab_pin.sym} 520 200 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 520 220 0 1 {name=l21 lab=VSS}
C {vsource.sym} -360 600 0 0 {name=VVDD value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -360 570 0 0 {name=l22 lab=VDD}
C {gnd.sym} -360 630 0 0 {name=l23 lab=0}
C {vsource.sym} -260 600 0 0 {name=VVSS value=0 savecurrent=false}
C {lab_pin.sym} -260 570 0 0 {name=l24 lab=VSS}
C {gnd.sym} -260 630 0 0 {name=l25 lab=0}
C {vsource.sym} -160 600 0 0 {name=VCLK value="PULSE(0 \{vdd\} 0.4n 50p 50p \{clk_high\} \{clk_period\})" savecurrent=false}
C {lab_pin.sym} -160 570 0 0 {name=l26 lab=CLK_SRC}
C {gnd.sym} -160 630 0 0 {name=l27 lab=0}
C {vsource.sym} -60 600 0 0 {name=VD value="PWL(0 \{d0*vdd\} 1.2n \{d0*vdd\} 1.25n \{d1*vdd\} \{tb\} \{d1*vdd\} \{tb+50p\} \{d2*vdd\})" savecurrent=false}
C {lab_pin.sym} -60 570 0 0 {name=l28 lab=D_SRC}
C {gnd.sym} -60 630 0 0 {name=l29 lab=0}
C {vsource.sym} 40 600 0 0 {name=VFI value="PULSE(0 \{active*vdd\} 0.3n 50p 50p 0.75n 1.6n)" savecurrent=false}
C {lab_pin.sym} 40 570 0 0 {name=l30 lab=FI_SRC}
C {gnd.sym} 40 630 0 0 {name=l31 lab=0}
C {vsource.sym} 140 600 0 0 {name=VNA value="PWL(0 \{vdd\} 0.2n \{vdd\} 0.25n \{(1-active)*vdd\} 0.9n \{(1-active)*vdd\} 0.95n \{vdd\})" savecurrent=false}
C {lab_pin.sym} 140 570 0 0 {name=l32 lab=NA_SRC}
C {gnd.sym} 140 630 0 0 {name=l33 lab=0}
C {vsource.sym} 240 600 0 0 {name=VNB value="PWL(0 \{vdd\} 1.5n \{vdd\} 1.55n \{(1-active)*vdd\} 2.2n \{(1-active)*vdd\} 2.25n \{vdd\})" savecurrent=false}
C {lab_pin.sym} 240 570 0 0 {name=l34 lab=NB_SRC}
C {gnd.sym} 240 630 0 0 {name=l35 lab=0}
C {vsource.sym} 340 600 0 0 {name=VNC value="PWL(0 \{vdd\} 2.8n \{vdd\} 2.85n \{(1-active)*vdd\} 3.5n \{(1-active)*vdd\} 3.55n \{vdd\})" savecurrent=false}
C {lab_pin.sym} 340 570 0 0 {name=l36 lab=NC_SRC}
C {gnd.sym} 340 630 0 0 {name=l37 lab=0}
C {code_shown.sym} -360 700 0 0 {name=setup only_toplevel=false value="
.param vdd=1.8
.param d0=0 d1=1 d2=0 tb=2.8n active=1 clk_high=0.75n clk_period=1.6n
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.options klu
.include ../spice/gm_dff.spice
.include ../spice/gm_dff_replica.spice
.include ../spice/gm_inv_x1.spice
.include ../spice/gm_nand3.spice
* two inverters shape each source edge at its pin
xbclk1 CLK_SRC CLK_N VDD VSS gm_inv_x1
xbclk2 CLK_N CLK VDD VSS gm_inv_x1
xbd1 D_SRC D_N VDD VSS gm_inv_x1
xbd2 D_N D VDD VSS gm_inv_x1
xbfi1 FI_SRC FI_N VDD VSS gm_inv_x1
xbfi2 FI_N FI VDD VSS gm_inv_x1
xbfi3 FI_N FI_X1 VDD VSS gm_inv_x1
xbfi4 FI_N FI_X2 VDD VSS gm_inv_x1
xbfi5 FI_N FI_X3 VDD VSS gm_inv_x1
xbna1 NA_SRC NA_N VDD VSS gm_inv_x1
xbna2 NA_N NA VDD VSS gm_inv_x1
xbnb1 NB_SRC NB_N VDD VSS gm_inv_x1
xbnb2 NB_N NB VDD VSS gm_inv_x1
xbnc1 NC_SRC NC_N VDD VSS gm_inv_x1
xbnc2 NC_N NC VDD VSS gm_inv_x1
* a fanout of four gm_inv_x1 on every output
xlq1 Q LQ1 VDD VSS gm_inv_x1
xlq2 Q LQ2 VDD VSS gm_inv_x1
xlq3 Q LQ3 VDD VSS gm_inv_x1
xlq4 Q LQ4 VDD VSS gm_inv_x1
xlqb1 QB LQB1 VDD VSS gm_inv_x1
xlqb2 QB LQB2 VDD VSS gm_inv_x1
xlqb3 QB LQB3 VDD VSS gm_inv_x1
xlqb4 QB LQB4 VDD VSS gm_inv_x1
xlrq1 RQ LRQ1 VDD VSS gm_inv_x1
xlrq2 RQ LRQ2 VDD VSS gm_inv_x1
xlrq3 RQ LRQ3 VDD VSS gm_inv_x1
xlrq4 RQ LRQ4 VDD VSS gm_inv_x1
xlrqb1 RQB LRQB1 VDD VSS gm_inv_x1
xlrqb2 RQB LRQB2 VDD VSS gm_inv_x1
xlrqb3 RQB LRQB3 VDD VSS gm_inv_x1
xlrqb4 RQB LRQB4 VDD VSS gm_inv_x1
xlfo1 FO LFO1 VDD VSS gm_inv_x1
xlfo2 FO LFO2 VDD VSS gm_inv_x1
xlfo3 FO LFO3 VDD VSS gm_inv_x1
xlfo4 FO LFO4 VDD VSS gm_inv_x1
xlny1 NY LNY1 VDD VSS gm_inv_x1
xlny2 NY LNY2 VDD VSS gm_inv_x1
xlny3 NY LNY3 VDD VSS gm_inv_x1
xlny4 NY LNY4 VDD VSS gm_inv_x1
"}
C {code_shown.sym} 300 700 0 0 {name=control only_toplevel=false value="
.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* first run: Q rises after the CLK edge at 2 ns and falls after the one at 3.6 ns; gate delays alongside
reset
tran 20p 5n
wrdata flop_main.txt v(vdd) v(clk) v(d) v(q) v(qb) v(rq) v(rqb) v(fi) v(fo) v(na) v(nb) v(nc) v(ny)
meas tran supply find v(vdd) at=0.1n
let half = supply / 2
meas tran cq_rise trig v(clk) val=$&half td=1.9n rise=1 targ v(q) val=$&half td=1.9n rise=1
meas tran cq_fall trig v(clk) val=$&half td=3.5n rise=1 targ v(q) val=$&half td=3.5n fall=1
setplot const
let half = tran1.half
let cq_rise = tran1.cq_rise
let cq_fall = tran1.cq_fall

* searches over the D edge about the 2 ns CLK edge, with the gate inputs held still, each from a passing and a failing end: a trial
* passes when Q has the expected level 10 % after the first run's clock-to-Q and still at the end
let runs = 10
alterparam active = 0
let searches = 4
let s = 0
while s < searches
  if s = 0
    alterparam d0 = 0
    alterparam d1 = 0
    alterparam d2 = 1
    let low = 2.2e-9
    let high = 1.3e-9
    let expect = 1
    let push = cq_rise
  end
  if s = 1
    alterparam d0 = 1
    alterparam d1 = 1
    alterparam d2 = 0
    let low = 2.2e-9
    let high = 1.3e-9
    let expect = 0
    let push = cq_fall
  end
  if s = 2
    alterparam d0 = 1
    alterparam d1 = 0
    alterparam d2 = 1
    let low = 1.6e-9
    let high = 2.6e-9
    let expect = 0
    let push = cq_fall
  end
  if s = 3
    alterparam d0 = 0
    alterparam d1 = 1
    alterparam d2 = 0
    let low = 1.6e-9
    let high = 2.6e-9
    let expect = 1
    let push = cq_rise
  end
  let trial = vector(runs) * 0
  let early = vector(runs) * 0
  let late = vector(runs) * 0
  let tclk = vector(runs) * 0
  let tdata = vector(runs) * 0
  let level = vector(runs) * 0
  let edge = 0
  let k = 0
  while k < runs
    if k = 0
      let const.edge = const.high
    else
      if k = 1
        let const.edge = const.low
      else
        let const.edge = (const.low + const.high) / 2
      end
    end
    let edge = const.edge
    let mark = const.half
    alterparam tb = $&edge
    reset
    tran 20p 3.6n
    meas tran tc when v(clk)=$&mark rise=2
    meas tran td when v(d)=$&mark cross=last
    meas tran vs find v(vdd) at=3.5n
    let check = tc + 1.1 * const.push
    meas tran vq find v(q) at=$&check
    meas tran vl find v(q) at=3.5n
    let const.trial[const.k] = const.edge
    let const.early[const.k] = vq
    let const.late[const.k] = vl
    let const.tclk[const.k] = tc
    let const.tdata[const.k] = td
    let const.level[const.k] = vs
    let pass = 0
    if const.expect = 1
      if vq > vs / 2
        if vl > vs / 2
          let pass = 1
        end
      end
    else
      if vq < vs / 2
        if vl < vs / 2
          let pass = 1
        end
      end
    end
    if k > 1
      if pass = 1
        let const.high = const.edge
      else
        let const.low = const.edge
      end
    end
    let const.k = const.k + 1
  end
  setplot const
  let run = vector(runs)
  setscale run
  if s = 0
    wrdata flop_setup_rise.txt trial tclk tdata early late level
  end
  if s = 1
    wrdata flop_setup_fall.txt trial tclk tdata early late level
  end
  if s = 2
    wrdata flop_hold_rise.txt trial tclk tdata early late level
  end
  if s = 3
    wrdata flop_hold_fall.txt trial tclk tdata early late level
  end
  let s = s + 1
end

* clock stopped high for 1 us and then low for 1 us, once after capturing a 1 and once after a 0,
* with D turned over while it is stopped; Q is read at the end of each stop
let stop_value = vector(2)
let stop_high = vector(2) * 0
let stop_low = vector(2) * 0
let stop_supply = vector(2) * 0
alterparam clk_high = 1u
alterparam clk_period = 4u
alterparam tb = 1.5u
let v = 0
while v < 2
  let kept = 1 - v
  alterparam d0 = $&kept
  alterparam d1 = $&v
  alterparam d2 = $&v
  reset
  * each stop lasts a microsecond, so these runs keep a 1 ns step
  tran 1n 2u
  meas tran qh find v(q) at=0.99u
  meas tran ql find v(q) at=1.99u
  meas tran vs find v(vdd) at=1.99u
  let const.stop_value[const.v] = const.kept
  let const.stop_high[const.v] = qh
  let const.stop_low[const.v] = ql
  let const.stop_supply[const.v] = vs
  let const.v = const.v + 1
end
setplot const
let run = vector(2)
setscale run
wrdata flop_stopped.txt stop_value stop_high stop_low stop_supply
rusage all > rusage.txt
.endc
"}
