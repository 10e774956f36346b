v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Compare bench of gm_tcam_cell} -360 -520 0 0 0.5 0.5 {}
T {Nine cells, one for each stored value (1, 0, X) and key (1, 0, masked), each on its own ML. The cells are written through WL, precharged, and searched by SRCH.} -360 -480 0 0 0.3 0.3 {}
T {The word of eight cells is written 1, rewritten 0, and searched with key 0 in every bit.} -360 -450 0 0 0.3 0.3 {}
C {gm_tcam_cell.sym} 0 -300 0 0 {name=xs1_k1}
C {lab_pin.sym} -120 -360 0 0 {name=l1 lab=WL}
C {lab_pin.sym} -120 -340 0 0 {name=l2 lab=SRCH}
C {lab_pin.sym} -120 -320 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 120 -360 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 120 -340 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 120 -320 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 120 -300 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 120 -280 0 1 {name=l8 lab=ML_S1_K1}
C {lab_pin.sym} 120 -260 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 120 -240 0 1 {name=l10 lab=VSS}
C {pmos4.sym} 260 -280 0 0 {name=MPRE_S1_K1 model=sky130_fd_pr__pfet_01v8 spiceprefix=X w=1 l=0.15 extra="ad=0.29 pd=2.58 as=0.29 ps=2.58" m=1}
C {lab_pin.sym} 240 -280 0 0 {name=l11 lab=PREB}
C {lab_pin.sym} 280 -310 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 280 -280 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 280 -250 0 1 {name=l14 lab=ML_S1_K1}
C {capa.sym} 360 -280 0 0 {name=CML_S1_K1 value=22f m=1}
C {lab_pin.sym} 360 -310 0 0 {name=l15 lab=ML_S1_K1}
C {gnd.sym} 360 -250 0 0 {name=l16 lab=0}
C {gm_tcam_cell.sym} 700 -300 0 0 {name=xs1_k0}
C {lab_pin.sym} 580 -360 0 0 {name=l17 lab=WL}
C {lab_pin.sym} 580 -340 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 580 -320 0 0 {name=l19 lab=SRCH}
C {lab_pin.sym} 820 -360 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 820 -340 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 820 -320 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 820 -300 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 820 -280 0 1 {name=l24 lab=ML_S1_K0}
C {lab_pin.sym} 820 -260 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 820 -240 0 1 {name=l26 lab=VSS}
C {pmos4.sym} 960 -280 0 0 {name=MPRE_S1_K0 model=sky130_fd_pr__pfet_01v8 spiceprefix=X w=1 l=0.15 extra="ad=0.29 pd=2.58 as=0.29 ps=2.58" m=1}
C {lab_pin.sym} 940 -280 0 0 {name=l27 lab=PREB}
C {lab_pin.sym} 980 -310 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 980 -280 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 980 -250 0 1 {name=l30 lab=ML_S1_K0}
C {capa.sym} 1060 -280 0 0 {name=CML_S1_K0 value=22f m=1}
C {lab_pin.sym} 1060 -310 0 0 {name=l31 lab=ML_S1_K0}
C {gnd.sym} 1060 -250 0 0 {name=l32 lab=0}
C {gm_tcam_cell.sym} 1400 -300 0 0 {name=xs1_km}
C {lab_pin.sym} 1280 -360 0 0 {name=l33 lab=WL}
C {lab_pin.sym} 1280 -340 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 1280 -320 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 1520 -360 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 1520 -340 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 1520 -320 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 1520 -300 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1520 -280 0 1 {name=l40 lab=ML_S1_KM}
C {lab_pin.sym} 1520 -260 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1520 -240 0 1 {name=l42 lab=VSS}
C {pmos4.sym} 1660 -280 0 0 {name=MPRE_S1_KM model=sky130_fd_pr__pfet_01v8 spiceprefix=X w=1 l=0.15 extra="ad=0.29 pd=2.58 as=0.29 ps=2.58" m=1}
C {lab_pin.sym} 1640 -280 0 0 {name=l43 lab=PREB}
C {lab_pin.sym} 1680 -310 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 1680 -280 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1680 -250 0 1 {name=l46 lab=ML_S1_KM}
C {capa.sym} 1760 -280 0 0 {name=CML_S1_KM value=22f m=1}
C {lab_pin.sym} 1760 -310 0 0 {name=l47 lab=ML_S1_KM}
C {gnd.sym} 1760 -250 0 0 {name=l48 lab=0}
C {gm_tcam_cell.sym} 0 -50 0 0 {name=xs0_k1}
C {lab_pin.sym} -120 -110 0 0 {name=l49 lab=WL}
C {lab_pin.sym} -120 -90 0 0 {name=l50 lab=SRCH}
C {lab_pin.sym} -120 -70 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 120 -110 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 120 -90 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 120 -70 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 120 -50 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 120 -30 0 1 {name=l56 lab=ML_S0_K1}
C {lab_pin.sym} 120 -10 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 120 10 0 1 {name=l58 lab=VSS}
C {pmos4.sym} 260 -30 0 0 {name=MPRE_S0_K1 model=sky130_fd_pr__pfet_01v8 spiceprefix=X w=1 l=0.15 extra="ad=0.29 pd=2.58 as=0.29 ps=2.58" m=1}
C {lab_pin.sym} 240 -30 0 0 {name=l59 lab=PREB}
C {lab_pin.sym} 280 -60 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 280 -30 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 280 0 0 1 {name=l62 lab=ML_S0_K1}
C {capa.sym} 360 -30 0 0 {name=CML_S0_K1 value=22f m=1}
C {lab_pin.sym} 360 -60 0 0 {name=l63 lab=ML_S0_K1}
C {gnd.sym} 360 0 0 0 {name=l64 lab=0}
C {gm_tcam_cell.sym} 700 -50 0 0 {name=xs0_k0}
C {lab_pin.sym} 580 -110 0 0 {name=l65 lab=WL}
C {lab_pin.sym} 580 -90 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 580 -70 0 0 {name=l67 lab=SRCH}
C {lab_pin.sym} 820 -110 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 820 -90 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 820 -70 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 820 -50 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 820 -30 0 1 {name=l72 lab=ML_S0_K0}
C {lab_pin.sym} 820 -10 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 820 10 0 1 {name=l74 lab=VSS}
C {pmos4.sym} 960 -30 0 0 {name=MPRE_S0_K0 model=sky130_fd_pr__pfet_01v8 spiceprefix=X w=1 l=0.15 extra="ad=0.29 pd=2.58 as=0.29 ps=2.58" m=1}
C {lab_pin.sym} 940 -30 0 0 {name=l75 lab=PREB}
C {lab_pin.sym} 980 -60 0 1 {name=l76 lab=VDD}
C {lab_pin.sym} 980 -30 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 980 0 0 1 {name=l78 lab=ML_S0_K0}
C {capa.sym} 1060 -30 0 0 {name=CML_S0_K0 value=22f m=1}
C {lab_pin.sym} 1060 -60 0 0 {name=l79 lab=ML_S0_K0}
C {gnd.sym} 1060 0 0 0 {name=l80 lab=0}
C {gm_tcam_cell.sym} 1400 -50 0 0 {name=xs0_km}
C {lab_pin.sym} 1280 -110 0 0 {name=l81 lab=WL}
C {lab_pin.sym} 1280 -90 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 1280 -70 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1520 -110 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 1520 -90 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1520 -70 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 1520 -50 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1520 -30 0 1 {name=l88 lab=ML_S0_KM}
C {lab_pin.sym} 1520 -10 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1520 10 0 1 {name=l90 lab=VSS}
C {pmos4.sym} 1660 -30 0 0 {name=MPRE_S0_KM model=sky130_fd_pr__pfet_01v8 spiceprefix=X w=1 l=0.15 extra="ad=0.29 pd=2.58 as=0.29 ps=2.58" m=1}
C {lab_pin.sym} 1640 -30 0 0 {name=l91 lab=PREB}
C {lab_pin.sym} 1680 -60 0 1 {name=l92 lab=VDD}
C {lab_pin.sym} 1680 -30 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 1680 0 0 1 {name=l94 lab=ML_S0_KM}
C {capa.sym} 1760 -30 0 0 {name=CML_S0_KM value=22f m=1}
C {lab_pin.sym} 1760 -60 0 0 {name=l95 lab=ML_S0_KM}
C {gnd.sym} 1760 0 0 0 {name=l96 lab=0}
C {gm_tcam_cell.sym} 0 200 0 0 {name=xsx_k1}
C {lab_pin.sym} -120 140 0 0 {name=l97 lab=WL}
C {lab_pin.sym} -120 160 0 0 {name=l98 lab=SRCH}
C {lab_pin.sym} -120 180 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 120 140 0 1 {name=l100 lab=VSS}
C {lab_pin.sym} 120 160 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 120 180 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 120 200 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 120 220 0 1 {name=l104 lab=ML_SX_K1}
C {lab_pin.sym} 120 240 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 120 260 0 1 {name=l106 lab=VSS}
C {pmos4.sym} 260 220 0 0 {name=MPRE_SX_K1 model=sky130_fd_pr__pfet_01v8 spiceprefix=X w=1 l=0.15 extra="ad=0.29 pd=2.58 as=0.29 ps=2.58" m=1}
C {lab_pin.sym} 240 220 0 0 {name=l107 lab=PREB}
C {lab_pin.sym} 280 190 0 1 {name=l108 lab=VDD}
C {lab_pin.sym} 280 220 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 280 250 0 1 {name=l110 lab=ML_SX_K1}
C {capa.sym} 360 220 0 0 {name=CML_SX_K1 value=22f m=1}
C {lab_pin.sym} 360 190 0 0 {name=l111 lab=ML_SX_K1}
C {gnd.sym} 360 250 0 0 {name=l112 lab=0}
C {gm_tcam_cell.sym} 700 200 0 0 {name=xsx_k0}
C {lab_pin.sym} 580 140 0 0 {name=l113 lab=WL}
C {lab_pin.sym} 580 160 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 580 180 0 0 {name=l115 lab=SRCH}
C {lab_pin.sym} 820 140 0 1 {name=l116 lab=VSS}
C {lab_pin.sym} 820 160 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 820 180 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 820 200 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 820 220 0 1 {name=l120 lab=ML_SX_K0}
C {lab_pin.sym} 820 240 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 820 260 0 1 {name=l122 lab=VSS}
C {pmos4.sym} 960 220 0 0 {name=MPRE_SX_K0 model=sky130_fd_pr__pfet_01v8 spiceprefix=X w=1 l=0.15 extra="ad=0.29 pd=2.58 as=0.29 ps=2.58" m=1}
C {lab_pin.sym} 940 220 0 0 {name=l123 lab=PREB}
C {lab_pin.sym} 980 190 0 1 {name=l124 lab=VDD}
C {lab_pin.sym} 980 220 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 980 250 0 1 {name=l126 lab=ML_SX_K0}
C {capa.sym} 1060 220 0 0 {name=CML_SX_K0 value=22f m=1}
C {lab_pin.sym} 1060 190 0 0 {name=l127 lab=ML_SX_K0}
C {gnd.sym} 1060 250 0 0 {name=l128 lab=0}
C {gm_tcam_cell.sym} 1400 200 0 0 {name=xsx_km}
C {lab_pin.sym} 1280 140 0 0 {name=l129 lab=WL}
C {lab_pin.sym} 1280 160 0 0 {name=l130 lab=VSS}
C {lab_pin.sym} 1280 180 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 1520 140 0 1 {name=l132 lab=VSS}
C {lab_pin.sym} 1520 160 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 1520 180 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 1520 200 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 1520 220 0 1 {name=l136 lab=ML_SX_KM}
C {lab_pin.sym} 1520 240 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 1520 260 0 1 {name=l138 lab=VSS}
C {pmos4.sym} 1660 220 0 0 {name=MPRE_SX_KM model=sky130_fd_pr__pfet_01v8 spiceprefix=X w=1 l=0.15 extra="ad=0.29 pd=2.58 as=0.29 ps=2.58" m=1}
C {lab_pin.sym} 1640 220 0 0 {name=l139 lab=PREB}
C {lab_pin.sym} 1680 190 0 1 {name=l140 lab=VDD}
C {lab_pin.sym} 1680 220 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 1680 250 0 1 {name=l142 lab=ML_SX_KM}
C {capa.sym} 1760 220 0 0 {name=CML_SX_KM value=22f m=1}
C {lab_pin.sym} 1760 190 0 0 {name=l143 lab=ML_SX_KM}
C {gnd.sym} 1760 250 0 0 {name=l144 lab=0}
C {gm_tcam_cell.sym} 0 600 0 0 {name=xw0}
C {lab_pin.sym} -120 540 0 0 {name=l145 lab=WL}
C {lab_pin.sym} -120 560 0 0 {name=l146 lab=VSS}
C {lab_pin.sym} -120 580 0 0 {name=l147 lab=SRCH}
C {lab_pin.sym} 120 540 0 1 {name=l148 lab=BLW}
C {lab_pin.sym} 120 560 0 1 {name=l149 lab=BLBW}
C {lab_pin.sym} 120 580 0 1 {name=l150 lab=BLBW}
C {lab_pin.sym} 120 600 0 1 {name=l151 lab=BLW}
C {lab_pin.sym} 120 620 0 1 {name=l152 lab=ML_WORD}
C {lab_pin.sym} 120 640 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 120 660 0 1 {name=l154 lab=VSS}
C {gm_tcam_cell.sym} 350 600 0 0 {name=xw1}
C {lab_pin.sym} 230 540 0 0 {name=l155 lab=WL}
C {lab_pin.sym} 230 560 0 0 {name=l156 lab=VSS}
C {lab_pin.sym} 230 580 0 0 {name=l157 lab=SRCH}
C {lab_pin.sym} 470 540 0 1 {name=l158 lab=BLW}
C {lab_pin.sym} 470 560 0 1 {name=l159 lab=BLBW}
C {lab_pin.sym} 470 580 0 1 {name=l160 lab=BLBW}
C {lab_pin.sym} 470 600 0 1 {name=l161 lab=BLW}
C {lab_pin.sym} 470 620 0 1 {name=l162 lab=ML_WORD}
C {lab_pin.sym} 470 640 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 470 660 0 1 {name=l164 lab=VSS}
C {gm_tcam_cell.sym} 700 600 0 0 {name=xw2}
C {lab_pin.sym} 580 540 0 0 {name=l165 lab=WL}
C {lab_pin.sym} 580 560 0 0 {name=l166 lab=VSS}
C {lab_pin.sym} 580 580 0 0 {name=l167 lab=SRCH}
C {lab_pin.sym} 820 540 0 1 {name=l168 lab=BLW}
C {lab_pin.sym} 820 560 0 1 {name=l169 lab=BLBW}
C {lab_pin.sym} 820 580 0 1 {name=l170 lab=BLBW}
C {lab_pin.sym} 820 600 0 1 {name=l171 lab=BLW}
C {lab_pin.sym} 820 620 0 1 {name=l172 lab=ML_WORD}
C {lab_pin.sym} 820 640 0 1 {name=l173 lab=VDD}
C {lab_pin.sym} 820 660 0 1 {name=l174 lab=VSS}
C {gm_tcam_cell.sym} 1050 600 0 0 {name=xw3}
C {lab_pin.sym} 930 540 0 0 {name=l175 lab=WL}
C {lab_pin.sym} 930 560 0 0 {name=l176 lab=VSS}
C {lab_pin.sym} 930 580 0 0 {name=l177 lab=SRCH}
C {lab_pin.sym} 1170 540 0 1 {name=l178 lab=BLW}
C {lab_pin.sym} 1170 560 0 1 {name=l179 lab=BLBW}
C {lab_pin.sym} 1170 580 0 1 {name=l180 lab=BLBW}
C {lab_pin.sym} 1170 600 0 1 {name=l181 lab=BLW}
C {lab_pin.sym} 1170 620 0 1 {name=l182 lab=ML_WORD}
C {lab_pin.sym} 1170 640 0 1 {name=l183 lab=VDD}
C {lab_pin.sym} 1170 660 0 1 {name=l184 lab=VSS}
C {gm_tcam_cell.sym} 1400 600 0 0 {name=xw4}
C {lab_pin.sym} 1280 540 0 0 {name=l185 lab=WL}
C {lab_pin.sym} 1280 560 0 0 {name=l186 lab=VSS}
C {lab_pin.sym} 1280 580 0 0 {name=l187 lab=SRCH}
C {lab_pin.sym} 1520 540 0 1 {name=l188 lab=BLW}
C {lab_pin.sym} 1520 560 0 1 {name=l189 lab=BLBW}
C {lab_pin.sym} 1520 580 0 1 {name=l190 lab=BLBW}
C {lab_pin.sym} 1520 600 0 1 {name=l191 lab=BLW}
C {lab_pin.sym} 1520 620 0 1 {name=l192 lab=ML_WORD}
C {lab_pin.sym} 1520 640 0 1 {name=l193 lab=VDD}
C {lab_pin.sym} 1520 660 0 1 {name=l194 lab=VSS}
C {gm_tcam_cell.sym} 1750 600 0 0 {name=xw5}
C {lab_pin.sym} 1630 540 0 0 {name=l195 lab=WL}
C {lab_pin.sym} 1630 560 0 0 {name=l196 lab=VSS}
C {lab_pin.sym} 1630 580 0 0 {name=l197 lab=SRCH}
C {lab_pin.sym} 1870 540 0 1 {name=l198 lab=BLW}
C {lab_pin.sym} 1870 560 0 1 {name=l199 lab=BLBW}
C {lab_pin.sym} 1870 580 0 1 {name=l200 lab=BLBW}
C {lab_pin.sym} 1870 600 0 1 {name=l201 lab=BLW}
C {lab_pin.sym} 1870 620 0 1 {name=l202 lab=ML_WORD}
C {lab_pin.sym} 1870 640 0 1 {name=l203 lab=VDD}
C {lab_pin.sym} 1870 660 0 1 {name=l204 lab=VSS}
C {gm_tcam_cell.sym} 2100 600 0 0 {name=xw6}
C {lab_pin.sym} 1980 540 0 0 {name=l205 lab=WL}
C {lab_pin.sym} 1980 560 0 0 {name=l206 lab=VSS}
C {lab_pin.sym} 1980 580 0 0 {name=l207 lab=SRCH}
C {lab_pin.sym} 2220 540 0 1 {name=l208 lab=BLW}
C {lab_pin.sym} 2220 560 0 1 {name=l209 lab=BLBW}
C {lab_pin.sym} 2220 580 0 1 {name=l210 lab=BLBW}
C {lab_pin.sym} 2220 600 0 1 {name=l211 lab=BLW}
C {lab_pin.sym} 2220 620 0 1 {name=l212 lab=ML_WORD}
C {lab_pin.sym} 2220 640 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 2220 660 0 1 {name=l214 lab=VSS}
C {gm_tcam_cell.sym} 2450 600 0 0 {name=xw7}
C {lab_pin.sym} 2330 540 0 0 {name=l215 lab=WL}
C {lab_pin.sym} 2330 560 0 0 {name=l216 lab=VSS}
C {lab_pin.sym} 2330 580 0 0 {name=l217 lab=SRCH}
C {lab_pin.sym} 2570 540 0 1 {name=l218 lab=BLW}
C {lab_pin.sym} 2570 560 0 1 {name=l219 lab=BLBW}
C {lab_pin.sym} 2570 580 0 1 {name=l220 lab=BLBW}
C {lab_pin.sym} 2570 600 0 1 {name=l221 lab=BLW}
C {lab_pin.sym} 2570 620 0 1 {name=l222 lab=ML_WORD}
C {lab_pin.sym} 2570 640 0 1 {name=l223 lab=VDD}
C {lab_pin.sym} 2570 660 0 1 {name=l224 lab=VSS}
C {pmos4.sym} 2900 620 0 0 {name=MPRE_WORD model=sky130_fd_pr__pfet_01v8 spiceprefix=X w=1 l=0.15 extra="ad=0.29 pd=2.58 as=0.29 ps=2.58" m=1}
C {lab_pin.sym} 2880 620 0 0 {name=l225 lab=PREB}
C {lab_pin.sym} 2920 590 0 1 {name=l226 lab=VDD}
C {lab_pin.sym} 2920 620 0 1 {name=l227 lab=VDD}
C {lab_pin.sym} 2920 650 0 1 {name=l228 lab=ML_WORD}
C {capa.sym} 3000 620 0 0 {name=CML_WORD value=10.5f m=1}
C {lab_pin.sym} 3000 590 0 0 {name=l229 lab=ML_WORD}
C {gnd.sym} 3000 650 0 0 {name=l230 lab=0}
T {CML_WORD is the 22 fF budget less the drains that the word brings itself, 16 stack drains at up to 0.67 fF (1.00 x 0.29 um of diffusion, ML at 1.3 to 1.98 V, tt) and up to 0.8 fF for MPRE_WORD.} 2700 720 0 0 0.25 0.25 {}
T {The extracted cell brings these drains, and the schematic cell about half of them, so the word never carries more than 22 fF.} 2700 750 0 0 0.25 0.25 {}
C {vsource.sym} -360 900 0 0 {name=VVDD value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -360 870 0 0 {name=l231 lab=VDD}
C {gnd.sym} -360 930 0 0 {name=l232 lab=0}
C {vsource.sym} -220 900 0 0 {name=VVSS value="0" savecurrent=false}
C {lab_pin.sym} -220 870 0 0 {name=l233 lab=VSS}
C {gnd.sym} -220 930 0 0 {name=l234 lab=0}
C {vsource.sym} -80 900 0 0 {name=VWL value="PWL(0 0 100p 0 150p \{vdd\} 950p \{vdd\} 1n 0 1.5n 0 1.55n \{vdd\} 2.35n \{vdd\} 2.4n 0)" savecurrent=false}
C {lab_pin.sym} -80 870 0 0 {name=l235 lab=WL}
C {gnd.sym} -80 930 0 0 {name=l236 lab=0}
C {vsource.sym} 60 900 0 0 {name=VBLW value="PWL(0 \{vdd\} 1.15n \{vdd\} 1.2n 0)" savecurrent=false}
C {lab_pin.sym} 60 870 0 0 {name=l237 lab=BLW}
C {gnd.sym} 60 930 0 0 {name=l238 lab=0}
C {vsource.sym} 200 900 0 0 {name=VBLBW value="PWL(0 0 1.15n 0 1.2n \{vdd\})" savecurrent=false}
C {lab_pin.sym} 200 870 0 0 {name=l239 lab=BLBW}
C {gnd.sym} 200 930 0 0 {name=l240 lab=0}
C {vsource.sym} 340 900 0 0 {name=VPREB value="PWL(0 0 2.75n 0 2.8n \{vdd\})" savecurrent=false}
C {lab_pin.sym} 340 870 0 0 {name=l241 lab=PREB}
C {gnd.sym} 340 930 0 0 {name=l242 lab=0}
C {vsource.sym} 480 900 0 0 {name=VSRCH value="PWL(0 0 3n 0 3.05n \{vdd\})" savecurrent=false}
C {lab_pin.sym} 480 870 0 0 {name=l243 lab=SRCH}
C {gnd.sym} 480 930 0 0 {name=l244 lab=0}
C {code_shown.sym} -360 1000 0 0 {name=setup only_toplevel=false value="
.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.options klu
.include ../spice/gm_tcam_cell.spice
"}
C {code_shown.sym} 300 1000 0 0 {name=control only_toplevel=false value="
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
* 10 ps, since at 20 ps the word's charge-sharing droop moved by 4.6 % (8 mV at ff_cold)
tran 10p 8.2n
wrdata compare.txt v(vdd) v(srch) v(ml_s1_k1) v(ml_s1_k0) v(ml_s1_km) v(ml_s0_k1) v(ml_s0_k0) v(ml_s0_km) v(ml_sx_k1) v(ml_sx_k0) v(ml_sx_km) v(ml_word)
rusage all > rusage.txt
.endc
"}
