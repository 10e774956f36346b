v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Wake-up, level and capacitance of gm_vref} -360 -280 0 0 0.5 0.5 {}
T {VREF starts at 0 V with EN low, EN rises at 100 ns, and the run lasts 5 us. The AC run drives 1 A at 1 MHz into VREF with EN high.} -360 -240 0 0 0.3 0.3 {}
C {gm_vref.sym} 0 0 0 0 {name=xref}
C {lab_pin.sym} -120 -20 0 0 {name=l1 lab=EN}
C {lab_pin.sym} 120 -20 0 1 {name=l2 lab=VREF}
C {lab_pin.sym} 120 0 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 120 20 0 1 {name=l4 lab=VSS}
C {vsource.sym} -360 200 0 0 {name=VVDD value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -360 170 0 0 {name=l5 lab=VDD}
C {gnd.sym} -360 230 0 0 {name=l6 lab=0}
C {vsource.sym} -260 200 0 0 {name=VVSS value=0 savecurrent=false}
C {lab_pin.sym} -260 170 0 0 {name=l7 lab=VSS}
C {gnd.sym} -260 230 0 0 {name=l8 lab=0}
C {vsource.sym} -160 200 0 0 {name=VEN value="DC \{vdd\} PWL(0 0 100n 0 100.05n \{vdd\})" savecurrent=false}
C {lab_pin.sym} -160 170 0 0 {name=l9 lab=EN}
C {gnd.sym} -160 230 0 0 {name=l10 lab=0}
C {isource.sym} -60 200 0 0 {name=IAC value="DC 0 AC 1"}
C {lab_pin.sym} -60 230 0 0 {name=l11 lab=VREF}
C {gnd.sym} -60 170 2 0 {name=l12 lab=0}
C {code_shown.sym} -360 300 0 0 {name=setup only_toplevel=false value="
.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.options klu
.include ../spice/gm_vref.spice
.ic v(vref)=0
"}
C {code_shown.sym} 100 300 0 0 {name=control only_toplevel=false value="
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
let ac_frequency = 0
let ac_conductance = 0
let ac_susceptance = 0
ac lin 1 1meg 1meg
let const.ac_frequency = real(frequency)
let const.ac_conductance = real(1 / v(vref))
let const.ac_susceptance = imag(1 / v(vref))
* the wake-up lasts microseconds, so this run keeps a 5 ns maximum step
tran 1n 5u 0 5n
wrdata vref.txt v(vdd) v(en) v(vref)
setplot const
let point = vector(1)
setscale point
wrdata vref_ac.txt ac_frequency ac_conductance ac_susceptance
rusage all > rusage.txt
.endc
"}
