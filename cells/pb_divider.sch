v {xschem version=3.4.5 file_version=1.2
* written by cells/pb_divider.py
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VOUT}
C {opin.sym} -400 -270 0 0 {name=p2 lab=FB}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=RSEL}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VOUT}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=top1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {unit of 9.2 kohm} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R2 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l4 lab=top1}
C {lab_pin.sym} 300 30 0 0 {name=l5 lab=top2}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R3 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l7 lab=top2}
C {lab_pin.sym} 600 30 0 0 {name=l8 lab=top3}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=R4 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -30 0 0 {name=l10 lab=top3}
C {lab_pin.sym} 900 30 0 0 {name=l11 lab=top4}
C {lab_pin.sym} 880 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R5 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l13 lab=top4}
C {lab_pin.sym} 1200 30 0 0 {name=l14 lab=top5}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=R6 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l16 lab=top5}
C {lab_pin.sym} 1500 30 0 0 {name=l17 lab=top6}
C {lab_pin.sym} 1480 0 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=R7 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 0 {name=l19 lab=top6}
C {lab_pin.sym} 0 330 0 0 {name=l20 lab=top7}
C {lab_pin.sym} -20 300 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 300 0 0 {name=R8 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 270 0 0 {name=l22 lab=top7}
C {lab_pin.sym} 300 330 0 0 {name=l23 lab=top8}
C {lab_pin.sym} 280 300 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 300 0 0 {name=R9 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 270 0 0 {name=l25 lab=top8}
C {lab_pin.sym} 600 330 0 0 {name=l26 lab=top9}
C {lab_pin.sym} 580 300 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 300 0 0 {name=R10 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 270 0 0 {name=l28 lab=top9}
C {lab_pin.sym} 900 330 0 0 {name=l29 lab=top10}
C {lab_pin.sym} 880 300 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 300 0 0 {name=R11 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 270 0 0 {name=l31 lab=top10}
C {lab_pin.sym} 1200 330 0 0 {name=l32 lab=top11}
C {lab_pin.sym} 1180 300 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 300 0 0 {name=R12 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 270 0 0 {name=l34 lab=top11}
C {lab_pin.sym} 1500 330 0 0 {name=l35 lab=top12}
C {lab_pin.sym} 1480 300 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=R13 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 0 {name=l37 lab=top12}
C {lab_pin.sym} 0 630 0 0 {name=l38 lab=top13}
C {lab_pin.sym} -20 600 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 600 0 0 {name=R14 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 570 0 0 {name=l40 lab=top13}
C {lab_pin.sym} 300 630 0 0 {name=l41 lab=top14}
C {lab_pin.sym} 280 600 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 600 0 0 {name=R15 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 570 0 0 {name=l43 lab=top14}
C {lab_pin.sym} 600 630 0 0 {name=l44 lab=top15}
C {lab_pin.sym} 580 600 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 600 0 0 {name=R16 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 570 0 0 {name=l46 lab=top15}
C {lab_pin.sym} 900 630 0 0 {name=l47 lab=top16}
C {lab_pin.sym} 880 600 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 600 0 0 {name=R17 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 570 0 0 {name=l49 lab=top16}
C {lab_pin.sym} 1200 630 0 0 {name=l50 lab=top17}
C {lab_pin.sym} 1180 600 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 600 0 0 {name=R18 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 570 0 0 {name=l52 lab=top17}
C {lab_pin.sym} 1500 630 0 0 {name=l53 lab=top18}
C {lab_pin.sym} 1480 600 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=R19 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 870 0 0 {name=l55 lab=top18}
C {lab_pin.sym} 0 930 0 0 {name=l56 lab=top19}
C {lab_pin.sym} -20 900 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 900 0 0 {name=R20 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 870 0 0 {name=l58 lab=top19}
C {lab_pin.sym} 300 930 0 0 {name=l59 lab=top20}
C {lab_pin.sym} 280 900 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 900 0 0 {name=R21 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 870 0 0 {name=l61 lab=top20}
C {lab_pin.sym} 600 930 0 0 {name=l62 lab=top21}
C {lab_pin.sym} 580 900 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 900 0 0 {name=R22 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 870 0 0 {name=l64 lab=top21}
C {lab_pin.sym} 900 930 0 0 {name=l65 lab=top22}
C {lab_pin.sym} 880 900 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 900 0 0 {name=R23 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 870 0 0 {name=l67 lab=top22}
C {lab_pin.sym} 1200 930 0 0 {name=l68 lab=top23}
C {lab_pin.sym} 1180 900 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 900 0 0 {name=R24 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 870 0 0 {name=l70 lab=top23}
C {lab_pin.sym} 1500 930 0 0 {name=l71 lab=top24}
C {lab_pin.sym} 1480 900 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=R25 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1170 0 0 {name=l73 lab=top24}
C {lab_pin.sym} 0 1230 0 0 {name=l74 lab=top25}
C {lab_pin.sym} -20 1200 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 1200 0 0 {name=R26 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 1170 0 0 {name=l76 lab=top25}
C {lab_pin.sym} 300 1230 0 0 {name=l77 lab=top26}
C {lab_pin.sym} 280 1200 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 1200 0 0 {name=R27 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1170 0 0 {name=l79 lab=top26}
C {lab_pin.sym} 600 1230 0 0 {name=l80 lab=top27}
C {lab_pin.sym} 580 1200 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 1200 0 0 {name=R28 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 1170 0 0 {name=l82 lab=top27}
C {lab_pin.sym} 900 1230 0 0 {name=l83 lab=top28}
C {lab_pin.sym} 880 1200 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 1200 0 0 {name=R29 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l85 lab=top28}
C {lab_pin.sym} 1200 1230 0 0 {name=l86 lab=top29}
C {lab_pin.sym} 1180 1200 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 1200 0 0 {name=R30 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1170 0 0 {name=l88 lab=top29}
C {lab_pin.sym} 1500 1230 0 0 {name=l89 lab=top30}
C {lab_pin.sym} 1480 1200 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1500 0 0 {name=R31 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1470 0 0 {name=l91 lab=top30}
C {lab_pin.sym} 0 1530 0 0 {name=l92 lab=top31}
C {lab_pin.sym} -20 1500 0 0 {name=l93 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 1500 0 0 {name=R32 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 1470 0 0 {name=l94 lab=top31}
C {lab_pin.sym} 300 1530 0 0 {name=l95 lab=top32}
C {lab_pin.sym} 280 1500 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 1500 0 0 {name=R33 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1470 0 0 {name=l97 lab=top32}
C {lab_pin.sym} 600 1530 0 0 {name=l98 lab=top33}
C {lab_pin.sym} 580 1500 0 0 {name=l99 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 1500 0 0 {name=R34 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 1470 0 0 {name=l100 lab=top33}
C {lab_pin.sym} 900 1530 0 0 {name=l101 lab=top34}
C {lab_pin.sym} 880 1500 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 1500 0 0 {name=R35 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1470 0 0 {name=l103 lab=top34}
C {lab_pin.sym} 1200 1530 0 0 {name=l104 lab=top35}
C {lab_pin.sym} 1180 1500 0 0 {name=l105 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 1500 0 0 {name=R36 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1470 0 0 {name=l106 lab=top35}
C {lab_pin.sym} 1500 1530 0 0 {name=l107 lab=top36}
C {lab_pin.sym} 1480 1500 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1800 0 0 {name=R37 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1770 0 0 {name=l109 lab=top36}
C {lab_pin.sym} 0 1830 0 0 {name=l110 lab=top37}
C {lab_pin.sym} -20 1800 0 0 {name=l111 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 1800 0 0 {name=R38 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 1770 0 0 {name=l112 lab=top37}
C {lab_pin.sym} 300 1830 0 0 {name=l113 lab=top38}
C {lab_pin.sym} 280 1800 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 1800 0 0 {name=R39 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1770 0 0 {name=l115 lab=top38}
C {lab_pin.sym} 600 1830 0 0 {name=l116 lab=top39}
C {lab_pin.sym} 580 1800 0 0 {name=l117 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 1800 0 0 {name=R40 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 1770 0 0 {name=l118 lab=top39}
C {lab_pin.sym} 900 1830 0 0 {name=l119 lab=top40}
C {lab_pin.sym} 880 1800 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 1800 0 0 {name=R41 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1770 0 0 {name=l121 lab=top40}
C {lab_pin.sym} 1200 1830 0 0 {name=l122 lab=top41}
C {lab_pin.sym} 1180 1800 0 0 {name=l123 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 1800 0 0 {name=R42 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1770 0 0 {name=l124 lab=top41}
C {lab_pin.sym} 1500 1830 0 0 {name=l125 lab=top42}
C {lab_pin.sym} 1480 1800 0 0 {name=l126 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 2100 0 0 {name=R43 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2070 0 0 {name=l127 lab=top42}
C {lab_pin.sym} 0 2130 0 0 {name=l128 lab=top43}
C {lab_pin.sym} -20 2100 0 0 {name=l129 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 2100 0 0 {name=R44 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 2070 0 0 {name=l130 lab=top43}
C {lab_pin.sym} 300 2130 0 0 {name=l131 lab=top44}
C {lab_pin.sym} 280 2100 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 2100 0 0 {name=R45 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 2070 0 0 {name=l133 lab=top44}
C {lab_pin.sym} 600 2130 0 0 {name=l134 lab=top45}
C {lab_pin.sym} 580 2100 0 0 {name=l135 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 2100 0 0 {name=R46 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 2070 0 0 {name=l136 lab=top45}
C {lab_pin.sym} 900 2130 0 0 {name=l137 lab=top46}
C {lab_pin.sym} 880 2100 0 0 {name=l138 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 2100 0 0 {name=R47 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2070 0 0 {name=l139 lab=top46}
C {lab_pin.sym} 1200 2130 0 0 {name=l140 lab=top47}
C {lab_pin.sym} 1180 2100 0 0 {name=l141 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 2100 0 0 {name=R48 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 2070 0 0 {name=l142 lab=top47}
C {lab_pin.sym} 1500 2130 0 0 {name=l143 lab=top48}
C {lab_pin.sym} 1480 2100 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 2400 0 0 {name=R49 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2370 0 0 {name=l145 lab=top48}
C {lab_pin.sym} 0 2430 0 0 {name=l146 lab=top49}
C {lab_pin.sym} -20 2400 0 0 {name=l147 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 2400 0 0 {name=R50 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 2370 0 0 {name=l148 lab=top49}
C {lab_pin.sym} 300 2430 0 0 {name=l149 lab=top50}
C {lab_pin.sym} 280 2400 0 0 {name=l150 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 2400 0 0 {name=R51 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 2370 0 0 {name=l151 lab=top50}
C {lab_pin.sym} 600 2430 0 0 {name=l152 lab=top51}
C {lab_pin.sym} 580 2400 0 0 {name=l153 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 2400 0 0 {name=R52 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 2370 0 0 {name=l154 lab=top51}
C {lab_pin.sym} 900 2430 0 0 {name=l155 lab=top52}
C {lab_pin.sym} 880 2400 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 2400 0 0 {name=R53 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2370 0 0 {name=l157 lab=top52}
C {lab_pin.sym} 1200 2430 0 0 {name=l158 lab=top53}
C {lab_pin.sym} 1180 2400 0 0 {name=l159 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 2400 0 0 {name=R54 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 2370 0 0 {name=l160 lab=top53}
C {lab_pin.sym} 1500 2430 0 0 {name=l161 lab=top54}
C {lab_pin.sym} 1480 2400 0 0 {name=l162 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 2700 0 0 {name=R55 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2670 0 0 {name=l163 lab=top54}
C {lab_pin.sym} 0 2730 0 0 {name=l164 lab=top55}
C {lab_pin.sym} -20 2700 0 0 {name=l165 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 2700 0 0 {name=R56 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 2670 0 0 {name=l166 lab=top55}
C {lab_pin.sym} 300 2730 0 0 {name=l167 lab=top56}
C {lab_pin.sym} 280 2700 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 2700 0 0 {name=R57 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 2670 0 0 {name=l169 lab=top56}
C {lab_pin.sym} 600 2730 0 0 {name=l170 lab=top57}
C {lab_pin.sym} 580 2700 0 0 {name=l171 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 2700 0 0 {name=R58 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 2670 0 0 {name=l172 lab=top57}
C {lab_pin.sym} 900 2730 0 0 {name=l173 lab=top58}
C {lab_pin.sym} 880 2700 0 0 {name=l174 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 2700 0 0 {name=R59 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2670 0 0 {name=l175 lab=top58}
C {lab_pin.sym} 1200 2730 0 0 {name=l176 lab=top59}
C {lab_pin.sym} 1180 2700 0 0 {name=l177 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 2700 0 0 {name=R60 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 2670 0 0 {name=l178 lab=top59}
C {lab_pin.sym} 1500 2730 0 0 {name=l179 lab=top60}
C {lab_pin.sym} 1480 2700 0 0 {name=l180 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 3000 0 0 {name=R61 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2970 0 0 {name=l181 lab=top60}
C {lab_pin.sym} 0 3030 0 0 {name=l182 lab=top61}
C {lab_pin.sym} -20 3000 0 0 {name=l183 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 3000 0 0 {name=R62 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 2970 0 0 {name=l184 lab=top61}
C {lab_pin.sym} 300 3030 0 0 {name=l185 lab=top62}
C {lab_pin.sym} 280 3000 0 0 {name=l186 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 3000 0 0 {name=R63 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 2970 0 0 {name=l187 lab=top62}
C {lab_pin.sym} 600 3030 0 0 {name=l188 lab=top63}
C {lab_pin.sym} 580 3000 0 0 {name=l189 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 3000 0 0 {name=R64 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 2970 0 0 {name=l190 lab=top63}
C {lab_pin.sym} 900 3030 0 0 {name=l191 lab=top64}
C {lab_pin.sym} 880 3000 0 0 {name=l192 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 3000 0 0 {name=R65 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2970 0 0 {name=l193 lab=top64}
C {lab_pin.sym} 1200 3030 0 0 {name=l194 lab=top65}
C {lab_pin.sym} 1180 3000 0 0 {name=l195 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 3000 0 0 {name=R66 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 2970 0 0 {name=l196 lab=top65}
C {lab_pin.sym} 1500 3030 0 0 {name=l197 lab=top66}
C {lab_pin.sym} 1480 3000 0 0 {name=l198 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 3300 0 0 {name=R67 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 3270 0 0 {name=l199 lab=top66}
C {lab_pin.sym} 0 3330 0 0 {name=l200 lab=top67}
C {lab_pin.sym} -20 3300 0 0 {name=l201 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 3300 0 0 {name=R68 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 3270 0 0 {name=l202 lab=top67}
C {lab_pin.sym} 300 3330 0 0 {name=l203 lab=top68}
C {lab_pin.sym} 280 3300 0 0 {name=l204 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 3300 0 0 {name=R69 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 3270 0 0 {name=l205 lab=top68}
C {lab_pin.sym} 600 3330 0 0 {name=l206 lab=top69}
C {lab_pin.sym} 580 3300 0 0 {name=l207 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 3300 0 0 {name=R70 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 3270 0 0 {name=l208 lab=top69}
C {lab_pin.sym} 900 3330 0 0 {name=l209 lab=top70}
C {lab_pin.sym} 880 3300 0 0 {name=l210 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 3300 0 0 {name=R71 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 3270 0 0 {name=l211 lab=top70}
C {lab_pin.sym} 1200 3330 0 0 {name=l212 lab=top71}
C {lab_pin.sym} 1180 3300 0 0 {name=l213 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 3300 0 0 {name=R72 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 3270 0 0 {name=l214 lab=top71}
C {lab_pin.sym} 1500 3330 0 0 {name=l215 lab=top72}
C {lab_pin.sym} 1480 3300 0 0 {name=l216 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 3600 0 0 {name=R73 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 3570 0 0 {name=l217 lab=top72}
C {lab_pin.sym} 0 3630 0 0 {name=l218 lab=top73}
C {lab_pin.sym} -20 3600 0 0 {name=l219 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 3600 0 0 {name=R74 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 3570 0 0 {name=l220 lab=top73}
C {lab_pin.sym} 300 3630 0 0 {name=l221 lab=top74}
C {lab_pin.sym} 280 3600 0 0 {name=l222 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 3600 0 0 {name=R75 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 3570 0 0 {name=l223 lab=top74}
C {lab_pin.sym} 600 3630 0 0 {name=l224 lab=top75}
C {lab_pin.sym} 580 3600 0 0 {name=l225 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 3600 0 0 {name=R76 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 3570 0 0 {name=l226 lab=top75}
C {lab_pin.sym} 900 3630 0 0 {name=l227 lab=top76}
C {lab_pin.sym} 880 3600 0 0 {name=l228 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 3600 0 0 {name=R77 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 3570 0 0 {name=l229 lab=top76}
C {lab_pin.sym} 1200 3630 0 0 {name=l230 lab=top77}
C {lab_pin.sym} 1180 3600 0 0 {name=l231 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 3600 0 0 {name=R78 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 3570 0 0 {name=l232 lab=top77}
C {lab_pin.sym} 1500 3630 0 0 {name=l233 lab=top78}
C {lab_pin.sym} 1480 3600 0 0 {name=l234 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 3900 0 0 {name=R79 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 3870 0 0 {name=l235 lab=top78}
C {lab_pin.sym} 0 3930 0 0 {name=l236 lab=top79}
C {lab_pin.sym} -20 3900 0 0 {name=l237 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 3900 0 0 {name=R80 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 3870 0 0 {name=l238 lab=top79}
C {lab_pin.sym} 300 3930 0 0 {name=l239 lab=top80}
C {lab_pin.sym} 280 3900 0 0 {name=l240 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 3900 0 0 {name=R81 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 3870 0 0 {name=l241 lab=top80}
C {lab_pin.sym} 600 3930 0 0 {name=l242 lab=top81}
C {lab_pin.sym} 580 3900 0 0 {name=l243 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 3900 0 0 {name=R82 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 3870 0 0 {name=l244 lab=top81}
C {lab_pin.sym} 900 3930 0 0 {name=l245 lab=top82}
C {lab_pin.sym} 880 3900 0 0 {name=l246 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 3900 0 0 {name=R83 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 3870 0 0 {name=l247 lab=top82}
C {lab_pin.sym} 1200 3930 0 0 {name=l248 lab=top83}
C {lab_pin.sym} 1180 3900 0 0 {name=l249 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 3900 0 0 {name=R84 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 3870 0 0 {name=l250 lab=top83}
C {lab_pin.sym} 1500 3930 0 0 {name=l251 lab=top84}
C {lab_pin.sym} 1480 3900 0 0 {name=l252 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 4200 0 0 {name=R85 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 4170 0 0 {name=l253 lab=top84}
C {lab_pin.sym} 0 4230 0 0 {name=l254 lab=top85}
C {lab_pin.sym} -20 4200 0 0 {name=l255 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 4200 0 0 {name=R86 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 4170 0 0 {name=l256 lab=top85}
C {lab_pin.sym} 300 4230 0 0 {name=l257 lab=top86}
C {lab_pin.sym} 280 4200 0 0 {name=l258 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 4200 0 0 {name=R87 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 4170 0 0 {name=l259 lab=top86}
C {lab_pin.sym} 600 4230 0 0 {name=l260 lab=top87}
C {lab_pin.sym} 580 4200 0 0 {name=l261 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 4200 0 0 {name=R88 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 4170 0 0 {name=l262 lab=top87}
C {lab_pin.sym} 900 4230 0 0 {name=l263 lab=top88}
C {lab_pin.sym} 880 4200 0 0 {name=l264 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 4200 0 0 {name=R89 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 4170 0 0 {name=l265 lab=top88}
C {lab_pin.sym} 1200 4230 0 0 {name=l266 lab=top89}
C {lab_pin.sym} 1180 4200 0 0 {name=l267 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 4200 0 0 {name=R90 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 4170 0 0 {name=l268 lab=top89}
C {lab_pin.sym} 1500 4230 0 0 {name=l269 lab=top90}
C {lab_pin.sym} 1480 4200 0 0 {name=l270 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 4500 0 0 {name=R91 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 4470 0 0 {name=l271 lab=top90}
C {lab_pin.sym} 0 4530 0 0 {name=l272 lab=FB}
C {lab_pin.sym} -20 4500 0 0 {name=l273 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 4500 0 0 {name=R92 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 4470 0 0 {name=l274 lab=FB}
C {lab_pin.sym} 300 4530 0 0 {name=l275 lab=bottom1}
C {lab_pin.sym} 280 4500 0 0 {name=l276 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 4500 0 0 {name=R93 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 4470 0 0 {name=l277 lab=bottom1}
C {lab_pin.sym} 600 4530 0 0 {name=l278 lab=bottom2}
C {lab_pin.sym} 580 4500 0 0 {name=l279 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 4500 0 0 {name=R94 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 4470 0 0 {name=l280 lab=bottom2}
C {lab_pin.sym} 900 4530 0 0 {name=l281 lab=bottom3}
C {lab_pin.sym} 880 4500 0 0 {name=l282 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 4500 0 0 {name=R95 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 4470 0 0 {name=l283 lab=bottom3}
C {lab_pin.sym} 1200 4530 0 0 {name=l284 lab=bottom4}
C {lab_pin.sym} 1180 4500 0 0 {name=l285 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 4500 0 0 {name=R96 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 4470 0 0 {name=l286 lab=bottom4}
C {lab_pin.sym} 1500 4530 0 0 {name=l287 lab=bottom5}
C {lab_pin.sym} 1480 4500 0 0 {name=l288 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 4800 0 0 {name=R97 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 4770 0 0 {name=l289 lab=bottom5}
C {lab_pin.sym} 0 4830 0 0 {name=l290 lab=bottom6}
C {lab_pin.sym} -20 4800 0 0 {name=l291 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 4800 0 0 {name=R98 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 4770 0 0 {name=l292 lab=bottom6}
C {lab_pin.sym} 300 4830 0 0 {name=l293 lab=bottom7}
C {lab_pin.sym} 280 4800 0 0 {name=l294 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 4800 0 0 {name=R99 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 4770 0 0 {name=l295 lab=bottom7}
C {lab_pin.sym} 600 4830 0 0 {name=l296 lab=bottom8}
C {lab_pin.sym} 580 4800 0 0 {name=l297 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 4800 0 0 {name=R100 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 4770 0 0 {name=l298 lab=bottom8}
C {lab_pin.sym} 900 4830 0 0 {name=l299 lab=bottom9}
C {lab_pin.sym} 880 4800 0 0 {name=l300 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 4800 0 0 {name=R101 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 4770 0 0 {name=l301 lab=bottom9}
C {lab_pin.sym} 1200 4830 0 0 {name=l302 lab=bottom10}
C {lab_pin.sym} 1180 4800 0 0 {name=l303 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 4800 0 0 {name=R102 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 4770 0 0 {name=l304 lab=bottom10}
C {lab_pin.sym} 1500 4830 0 0 {name=l305 lab=bottom11}
C {lab_pin.sym} 1480 4800 0 0 {name=l306 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 5100 0 0 {name=R103 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 5070 0 0 {name=l307 lab=bottom11}
C {lab_pin.sym} 0 5130 0 0 {name=l308 lab=bottom12}
C {lab_pin.sym} -20 5100 0 0 {name=l309 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 5100 0 0 {name=R104 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 5070 0 0 {name=l310 lab=bottom12}
C {lab_pin.sym} 300 5130 0 0 {name=l311 lab=bottom13}
C {lab_pin.sym} 280 5100 0 0 {name=l312 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 5100 0 0 {name=R105 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 5070 0 0 {name=l313 lab=bottom13}
C {lab_pin.sym} 600 5130 0 0 {name=l314 lab=bottom14}
C {lab_pin.sym} 580 5100 0 0 {name=l315 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 5100 0 0 {name=R106 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 5070 0 0 {name=l316 lab=bottom14}
C {lab_pin.sym} 900 5130 0 0 {name=l317 lab=bottom15}
C {lab_pin.sym} 880 5100 0 0 {name=l318 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 5100 0 0 {name=R107 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 5070 0 0 {name=l319 lab=bottom15}
C {lab_pin.sym} 1200 5130 0 0 {name=l320 lab=bottom16}
C {lab_pin.sym} 1180 5100 0 0 {name=l321 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 5100 0 0 {name=R108 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 5070 0 0 {name=l322 lab=bottom16}
C {lab_pin.sym} 1500 5130 0 0 {name=l323 lab=bottom17}
C {lab_pin.sym} 1480 5100 0 0 {name=l324 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 5400 0 0 {name=R109 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 5370 0 0 {name=l325 lab=bottom17}
C {lab_pin.sym} 0 5430 0 0 {name=l326 lab=bottom18}
C {lab_pin.sym} -20 5400 0 0 {name=l327 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 5400 0 0 {name=R110 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 5370 0 0 {name=l328 lab=bottom18}
C {lab_pin.sym} 300 5430 0 0 {name=l329 lab=bottom19}
C {lab_pin.sym} 280 5400 0 0 {name=l330 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 5400 0 0 {name=R111 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 5370 0 0 {name=l331 lab=bottom19}
C {lab_pin.sym} 600 5430 0 0 {name=l332 lab=bottom20}
C {lab_pin.sym} 580 5400 0 0 {name=l333 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 5400 0 0 {name=R112 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 5370 0 0 {name=l334 lab=bottom20}
C {lab_pin.sym} 900 5430 0 0 {name=l335 lab=bottom21}
C {lab_pin.sym} 880 5400 0 0 {name=l336 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 5400 0 0 {name=R113 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 5370 0 0 {name=l337 lab=bottom21}
C {lab_pin.sym} 1200 5430 0 0 {name=l338 lab=bottom22}
C {lab_pin.sym} 1180 5400 0 0 {name=l339 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 5400 0 0 {name=R114 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 5370 0 0 {name=l340 lab=bottom22}
C {lab_pin.sym} 1500 5430 0 0 {name=l341 lab=bottom23}
C {lab_pin.sym} 1480 5400 0 0 {name=l342 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 5700 0 0 {name=R115 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 5670 0 0 {name=l343 lab=bottom23}
C {lab_pin.sym} 0 5730 0 0 {name=l344 lab=bottom24}
C {lab_pin.sym} -20 5700 0 0 {name=l345 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 5700 0 0 {name=R116 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 5670 0 0 {name=l346 lab=bottom24}
C {lab_pin.sym} 300 5730 0 0 {name=l347 lab=bottom25}
C {lab_pin.sym} 280 5700 0 0 {name=l348 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 5700 0 0 {name=R117 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 5670 0 0 {name=l349 lab=bottom25}
C {lab_pin.sym} 600 5730 0 0 {name=l350 lab=bottom26}
C {lab_pin.sym} 580 5700 0 0 {name=l351 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 5700 0 0 {name=R118 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 5670 0 0 {name=l352 lab=bottom26}
C {lab_pin.sym} 900 5730 0 0 {name=l353 lab=bottom27}
C {lab_pin.sym} 880 5700 0 0 {name=l354 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 5700 0 0 {name=R119 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 5670 0 0 {name=l355 lab=bottom27}
C {lab_pin.sym} 1200 5730 0 0 {name=l356 lab=bottom28}
C {lab_pin.sym} 1180 5700 0 0 {name=l357 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 5700 0 0 {name=R120 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 5670 0 0 {name=l358 lab=bottom28}
C {lab_pin.sym} 1500 5730 0 0 {name=l359 lab=bottom29}
C {lab_pin.sym} 1480 5700 0 0 {name=l360 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 6000 0 0 {name=R121 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 5970 0 0 {name=l361 lab=bottom29}
C {lab_pin.sym} 0 6030 0 0 {name=l362 lab=bottom30}
C {lab_pin.sym} -20 6000 0 0 {name=l363 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 6000 0 0 {name=R122 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 5970 0 0 {name=l364 lab=bottom30}
C {lab_pin.sym} 300 6030 0 0 {name=l365 lab=bottom31}
C {lab_pin.sym} 280 6000 0 0 {name=l366 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 6000 0 0 {name=R123 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 5970 0 0 {name=l367 lab=bottom31}
C {lab_pin.sym} 600 6030 0 0 {name=l368 lab=bottom32}
C {lab_pin.sym} 580 6000 0 0 {name=l369 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 6000 0 0 {name=R124 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 5970 0 0 {name=l370 lab=bottom32}
C {lab_pin.sym} 900 6030 0 0 {name=l371 lab=bottom33}
C {lab_pin.sym} 880 6000 0 0 {name=l372 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 6000 0 0 {name=R125 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 5970 0 0 {name=l373 lab=bottom33}
C {lab_pin.sym} 1200 6030 0 0 {name=l374 lab=bottom34}
C {lab_pin.sym} 1180 6000 0 0 {name=l375 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 6000 0 0 {name=R126 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 5970 0 0 {name=l376 lab=bottom34}
C {lab_pin.sym} 1500 6030 0 0 {name=l377 lab=bottom35}
C {lab_pin.sym} 1480 6000 0 0 {name=l378 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 6300 0 0 {name=R127 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 6270 0 0 {name=l379 lab=bottom35}
C {lab_pin.sym} 0 6330 0 0 {name=l380 lab=bottom36}
C {lab_pin.sym} -20 6300 0 0 {name=l381 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 6300 0 0 {name=R128 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 6270 0 0 {name=l382 lab=bottom36}
C {lab_pin.sym} 300 6330 0 0 {name=l383 lab=bottom37}
C {lab_pin.sym} 280 6300 0 0 {name=l384 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 6300 0 0 {name=R129 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 6270 0 0 {name=l385 lab=bottom37}
C {lab_pin.sym} 600 6330 0 0 {name=l386 lab=bottom38}
C {lab_pin.sym} 580 6300 0 0 {name=l387 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 6300 0 0 {name=R130 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 6270 0 0 {name=l388 lab=bottom38}
C {lab_pin.sym} 900 6330 0 0 {name=l389 lab=bottom39}
C {lab_pin.sym} 880 6300 0 0 {name=l390 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 6300 0 0 {name=R131 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 6270 0 0 {name=l391 lab=bottom39}
C {lab_pin.sym} 1200 6330 0 0 {name=l392 lab=bottom40}
C {lab_pin.sym} 1180 6300 0 0 {name=l393 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 6300 0 0 {name=R132 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 6270 0 0 {name=l394 lab=bottom40}
C {lab_pin.sym} 1500 6330 0 0 {name=l395 lab=bottom41}
C {lab_pin.sym} 1480 6300 0 0 {name=l396 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 6600 0 0 {name=R133 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 6570 0 0 {name=l397 lab=bottom41}
C {lab_pin.sym} 0 6630 0 0 {name=l398 lab=tap}
C {lab_pin.sym} -20 6600 0 0 {name=l399 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 6600 0 0 {name=R134 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 6570 0 0 {name=l400 lab=tap}
C {lab_pin.sym} 300 6630 0 0 {name=l401 lab=shunt1}
C {lab_pin.sym} 280 6600 0 0 {name=l402 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 6600 0 0 {name=R135 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 6570 0 0 {name=l403 lab=shunt1}
C {lab_pin.sym} 600 6630 0 0 {name=l404 lab=shunt2}
C {lab_pin.sym} 580 6600 0 0 {name=l405 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 6600 0 0 {name=R136 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 6570 0 0 {name=l406 lab=shunt2}
C {lab_pin.sym} 900 6630 0 0 {name=l407 lab=shunt3}
C {lab_pin.sym} 880 6600 0 0 {name=l408 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 6600 0 0 {name=R137 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 6570 0 0 {name=l409 lab=shunt3}
C {lab_pin.sym} 1200 6630 0 0 {name=l410 lab=shunt4}
C {lab_pin.sym} 1180 6600 0 0 {name=l411 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 6600 0 0 {name=R138 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 6570 0 0 {name=l412 lab=shunt4}
C {lab_pin.sym} 1500 6630 0 0 {name=l413 lab=shunt5}
C {lab_pin.sym} 1480 6600 0 0 {name=l414 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 6900 0 0 {name=R139 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 6870 0 0 {name=l415 lab=shunt5}
C {lab_pin.sym} 0 6930 0 0 {name=l416 lab=shunt6}
C {lab_pin.sym} -20 6900 0 0 {name=l417 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 6900 0 0 {name=R140 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 6870 0 0 {name=l418 lab=shunt6}
C {lab_pin.sym} 300 6930 0 0 {name=l419 lab=shunt7}
C {lab_pin.sym} 280 6900 0 0 {name=l420 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 6900 0 0 {name=R141 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 6870 0 0 {name=l421 lab=shunt7}
C {lab_pin.sym} 600 6930 0 0 {name=l422 lab=shunt8}
C {lab_pin.sym} 580 6900 0 0 {name=l423 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 6900 0 0 {name=R142 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 6870 0 0 {name=l424 lab=shunt8}
C {lab_pin.sym} 900 6930 0 0 {name=l425 lab=shunt9}
C {lab_pin.sym} 880 6900 0 0 {name=l426 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 6900 0 0 {name=R143 W=1.41 L=38.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 6870 0 0 {name=l427 lab=shunt9}
C {lab_pin.sym} 1200 6930 0 0 {name=l428 lab=VSS}
C {lab_pin.sym} 1180 6900 0 0 {name=l429 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 7200 0 0 {name=M1 L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 7170 0 0 {name=l430 lab=tap}
C {lab_pin.sym} 1520 7230 0 0 {name=l431 lab=VSS}
C {lab_pin.sym} 1480 7200 0 0 {name=l432 lab=RSEL}
C {lab_pin.sym} 1520 7200 0 0 {name=l433 lab=VSS}
T {shunts the lowest 10 units for 3.8 V; source at VSS so that its gate drive is the full VIN} 1540 7140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 7500 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 7470 0 0 {name=l434 lab=VOUT}
C {lab_pin.sym} 0 7530 0 0 {name=l435 lab=FB}
T {feed-forward 0.8 pF, zero near 240 kHz; a larger one spreads the crossover with the resistor corner} 40 7440 0 0 0.2 0.2 {}
C {capa.sym} 300 7500 0 0 {name=cw_fb value=10f}
C {lab_pin.sym} 300 7470 0 0 {name=l436 lab=FB}
C {lab_pin.sym} 300 7530 0 0 {name=l437 lab=VSS}
T {route of FB to the OTA} 340 7440 0 0 0.2 0.2 {}
