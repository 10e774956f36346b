* Own cells two levels deep
.subckt gm_pair a b vdd vss
X0 a b vss vss sky130_fd_pr__nfet_01v8 w=1
+ l=0.15
XM1 a b vdd vdd
* the model name is on the continued line
+ sky130_fd_pr__pfet_01v8 w=1 l=0.15
C0 a b 1.2e-16
R0 a b 10
.ends gm_pair

.subckt gm_quad a b c vdd vss
x1 a b vdd vss gm_pair
x2 b c vdd vss GM_PAIR
M3 c a vss vss sky130_fd_pr__nfet_01v8 w = 1 l = 0.15
Cc c vss 2f
.ends gm_quad
