v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {gm_tile8t_4x2.sym} 0 0 0 0 {name=x1}
