v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} 0 -260 0 0 0.3 0.3 {}
T {dcode.sch  thermometer decoder of one delay line} 0 -230 0 0 0.3 0.3 {}
T {------------------------------------------------------------} 0 -200 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=k3}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=k4}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=k5}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=t1}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=t2}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=t3}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=t4}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=t5}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=t6}
C {devices/opin.sym} -400 360 0 0 {name=p10 lab=t7}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=vss}
C {asap7/pmos_lvt.sym} 0 0 0 0 {name=MPG10 l=20n nfin=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=G1_s0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=k5}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {nfin 1: static decode, drives one inverter} 30 40 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 200 0 0 0 {name=MPG11 l=20n nfin=1}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=G1_s1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=k4}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=G1_s0}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
T {nfin 1: static decode, drives one inverter} 230 40 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 400 0 0 0 {name=MPG12 l=20n nfin=1}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=t1b}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=k3}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=G1_s1}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
T {nfin 1: static decode, drives one inverter} 430 40 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 600 0 0 0 {name=MNG10 l=20n nfin=1}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=t1b}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=k5}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
T {nfin 1: static decode, drives one inverter} 630 40 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 800 0 0 0 {name=MNG11 l=20n nfin=1}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 lab=t1b}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=k4}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
T {nfin 1: static decode, drives one inverter} 830 40 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1000 0 0 0 {name=MNG12 l=20n nfin=1}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l21 lab=t1b}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=k3}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
T {nfin 1: static decode, drives one inverter} 1030 40 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1200 0 0 0 {name=MPI1 l=20n nfin=4}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l25 lab=t1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=t1b}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 lab=vdd}
T {nfin 4: drives the switch gates of four cells} 1230 40 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1400 0 0 0 {name=MNI1 l=20n nfin=4}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l29 lab=t1}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 lab=t1b}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l32 lab=vss}
T {nfin 4: drives the switch gates of four cells} 1430 40 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 0 200 0 0 {name=MPG20 l=20n nfin=1}
C {devices/lab_pin.sym} 20 170 0 0 {name=l33 lab=G2_s0}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 lab=k5}
C {devices/lab_pin.sym} 20 230 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 20 200 0 0 {name=l36 lab=vdd}
T {nfin 1: static decode, drives one inverter} 30 240 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 200 200 0 0 {name=MPG21 l=20n nfin=1}
C {devices/lab_pin.sym} 220 170 0 0 {name=l37 lab=t2b}
C {devices/lab_pin.sym} 180 200 0 0 {name=l38 lab=k4}
C {devices/lab_pin.sym} 220 230 0 0 {name=l39 lab=G2_s0}
C {devices/lab_pin.sym} 220 200 0 0 {name=l40 lab=vdd}
T {nfin 1: static decode, drives one inverter} 230 240 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 400 200 0 0 {name=MNG20 l=20n nfin=1}
C {devices/lab_pin.sym} 420 170 0 0 {name=l41 lab=t2b}
C {devices/lab_pin.sym} 380 200 0 0 {name=l42 lab=k5}
C {devices/lab_pin.sym} 420 230 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 420 200 0 0 {name=l44 lab=vss}
T {nfin 1: static decode, drives one inverter} 430 240 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 600 200 0 0 {name=MNG21 l=20n nfin=1}
C {devices/lab_pin.sym} 620 170 0 0 {name=l45 lab=t2b}
C {devices/lab_pin.sym} 580 200 0 0 {name=l46 lab=k4}
C {devices/lab_pin.sym} 620 230 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 620 200 0 0 {name=l48 lab=vss}
T {nfin 1: static decode, drives one inverter} 630 240 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 800 200 0 0 {name=MPI2 l=20n nfin=4}
C {devices/lab_pin.sym} 820 170 0 0 {name=l49 lab=t2}
C {devices/lab_pin.sym} 780 200 0 0 {name=l50 lab=t2b}
C {devices/lab_pin.sym} 820 230 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 820 200 0 0 {name=l52 lab=vdd}
T {nfin 4: drives the switch gates of four cells} 830 240 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1000 200 0 0 {name=MNI2 l=20n nfin=4}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l53 lab=t2}
C {devices/lab_pin.sym} 980 200 0 0 {name=l54 lab=t2b}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l56 lab=vss}
T {nfin 4: drives the switch gates of four cells} 1030 240 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1200 200 0 0 {name=MNG3a l=20n nfin=1}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l57 lab=t3b}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l58 lab=k5}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l60 lab=vss}
T {nfin 1: static decode, drives one inverter} 1230 240 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1400 200 0 0 {name=MNG3b l=20n nfin=1}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l61 lab=t3b}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l62 lab=k4}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l63 lab=g3_s}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l64 lab=vss}
T {nfin 1: static decode, drives one inverter} 1430 240 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 400 0 0 {name=MNG3c l=20n nfin=1}
C {devices/lab_pin.sym} 20 370 0 0 {name=l65 lab=g3_s}
C {devices/lab_pin.sym} -20 400 0 0 {name=l66 lab=k3}
C {devices/lab_pin.sym} 20 430 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=l68 lab=vss}
T {nfin 1: static decode, drives one inverter} 30 440 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 200 400 0 0 {name=MPG3a l=20n nfin=1}
C {devices/lab_pin.sym} 220 370 0 0 {name=l69 lab=g3_p}
C {devices/lab_pin.sym} 180 400 0 0 {name=l70 lab=k5}
C {devices/lab_pin.sym} 220 430 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 220 400 0 0 {name=l72 lab=vdd}
T {nfin 1: static decode, drives one inverter} 230 440 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 400 400 0 0 {name=MPG3b l=20n nfin=1}
C {devices/lab_pin.sym} 420 370 0 0 {name=l73 lab=t3b}
C {devices/lab_pin.sym} 380 400 0 0 {name=l74 lab=k4}
C {devices/lab_pin.sym} 420 430 0 0 {name=l75 lab=g3_p}
C {devices/lab_pin.sym} 420 400 0 0 {name=l76 lab=vdd}
T {nfin 1: static decode, drives one inverter} 430 440 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 600 400 0 0 {name=MPG3c l=20n nfin=1}
C {devices/lab_pin.sym} 620 370 0 0 {name=l77 lab=t3b}
C {devices/lab_pin.sym} 580 400 0 0 {name=l78 lab=k3}
C {devices/lab_pin.sym} 620 430 0 0 {name=l79 lab=g3_p}
C {devices/lab_pin.sym} 620 400 0 0 {name=l80 lab=vdd}
T {nfin 1: static decode, drives one inverter} 630 440 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 800 400 0 0 {name=MPI3 l=20n nfin=4}
C {devices/lab_pin.sym} 820 370 0 0 {name=l81 lab=t3}
C {devices/lab_pin.sym} 780 400 0 0 {name=l82 lab=t3b}
C {devices/lab_pin.sym} 820 430 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 820 400 0 0 {name=l84 lab=vdd}
T {nfin 4: drives the switch gates of four cells} 830 440 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1000 400 0 0 {name=MNI3 l=20n nfin=4}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l85 lab=t3}
C {devices/lab_pin.sym} 980 400 0 0 {name=l86 lab=t3b}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l88 lab=vss}
T {nfin 4: drives the switch gates of four cells} 1030 440 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1200 400 0 0 {name=MPI4a l=20n nfin=1}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l89 lab=t4b}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l90 lab=k5}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l92 lab=vdd}
T {nfin 1: static decode, drives one inverter} 1230 440 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1400 400 0 0 {name=MNI4a l=20n nfin=1}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l93 lab=t4b}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l94 lab=k5}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l96 lab=vss}
T {nfin 1: static decode, drives one inverter} 1430 440 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 0 600 0 0 {name=MPI4 l=20n nfin=4}
C {devices/lab_pin.sym} 20 570 0 0 {name=l97 lab=t4}
C {devices/lab_pin.sym} -20 600 0 0 {name=l98 lab=t4b}
C {devices/lab_pin.sym} 20 630 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 20 600 0 0 {name=l100 lab=vdd}
T {nfin 4: drives the switch gates of four cells} 30 640 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 200 600 0 0 {name=MNI4 l=20n nfin=4}
C {devices/lab_pin.sym} 220 570 0 0 {name=l101 lab=t4}
C {devices/lab_pin.sym} 180 600 0 0 {name=l102 lab=t4b}
C {devices/lab_pin.sym} 220 630 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 220 600 0 0 {name=l104 lab=vss}
T {nfin 4: drives the switch gates of four cells} 230 640 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 400 600 0 0 {name=MPG5a l=20n nfin=1}
C {devices/lab_pin.sym} 420 570 0 0 {name=l105 lab=t5b}
C {devices/lab_pin.sym} 380 600 0 0 {name=l106 lab=k5}
C {devices/lab_pin.sym} 420 630 0 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 420 600 0 0 {name=l108 lab=vdd}
T {nfin 1: static decode, drives one inverter} 430 640 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 600 600 0 0 {name=MPG5b l=20n nfin=1}
C {devices/lab_pin.sym} 620 570 0 0 {name=l109 lab=t5b}
C {devices/lab_pin.sym} 580 600 0 0 {name=l110 lab=k4}
C {devices/lab_pin.sym} 620 630 0 0 {name=l111 lab=g5_p}
C {devices/lab_pin.sym} 620 600 0 0 {name=l112 lab=vdd}
T {nfin 1: static decode, drives one inverter} 630 640 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 800 600 0 0 {name=MPG5c l=20n nfin=1}
C {devices/lab_pin.sym} 820 570 0 0 {name=l113 lab=g5_p}
C {devices/lab_pin.sym} 780 600 0 0 {name=l114 lab=k3}
C {devices/lab_pin.sym} 820 630 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 820 600 0 0 {name=l116 lab=vdd}
T {nfin 1: static decode, drives one inverter} 830 640 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1000 600 0 0 {name=MNG5a l=20n nfin=1}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l117 lab=t5b}
C {devices/lab_pin.sym} 980 600 0 0 {name=l118 lab=k5}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l119 lab=g5_s}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l120 lab=vss}
T {nfin 1: static decode, drives one inverter} 1030 640 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1200 600 0 0 {name=MNG5b l=20n nfin=1}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l121 lab=g5_s}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l122 lab=k4}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l124 lab=vss}
T {nfin 1: static decode, drives one inverter} 1230 640 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1400 600 0 0 {name=MNG5c l=20n nfin=1}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l125 lab=g5_s}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l126 lab=k3}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l128 lab=vss}
T {nfin 1: static decode, drives one inverter} 1430 640 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 0 800 0 0 {name=MPI5 l=20n nfin=4}
C {devices/lab_pin.sym} 20 770 0 0 {name=l129 lab=t5}
C {devices/lab_pin.sym} -20 800 0 0 {name=l130 lab=t5b}
C {devices/lab_pin.sym} 20 830 0 0 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 20 800 0 0 {name=l132 lab=vdd}
T {nfin 4: drives the switch gates of four cells} 30 840 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 200 800 0 0 {name=MNI5 l=20n nfin=4}
C {devices/lab_pin.sym} 220 770 0 0 {name=l133 lab=t5}
C {devices/lab_pin.sym} 180 800 0 0 {name=l134 lab=t5b}
C {devices/lab_pin.sym} 220 830 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 220 800 0 0 {name=l136 lab=vss}
T {nfin 4: drives the switch gates of four cells} 230 840 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 400 800 0 0 {name=MNG60 l=20n nfin=1}
C {devices/lab_pin.sym} 420 770 0 0 {name=l137 lab=G6_s0}
C {devices/lab_pin.sym} 380 800 0 0 {name=l138 lab=k5}
C {devices/lab_pin.sym} 420 830 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 420 800 0 0 {name=l140 lab=vss}
T {nfin 1: static decode, drives one inverter} 430 840 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 600 800 0 0 {name=MNG61 l=20n nfin=1}
C {devices/lab_pin.sym} 620 770 0 0 {name=l141 lab=t6b}
C {devices/lab_pin.sym} 580 800 0 0 {name=l142 lab=k4}
C {devices/lab_pin.sym} 620 830 0 0 {name=l143 lab=G6_s0}
C {devices/lab_pin.sym} 620 800 0 0 {name=l144 lab=vss}
T {nfin 1: static decode, drives one inverter} 630 840 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 800 800 0 0 {name=MPG60 l=20n nfin=1}
C {devices/lab_pin.sym} 820 770 0 0 {name=l145 lab=t6b}
C {devices/lab_pin.sym} 780 800 0 0 {name=l146 lab=k5}
C {devices/lab_pin.sym} 820 830 0 0 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 820 800 0 0 {name=l148 lab=vdd}
T {nfin 1: static decode, drives one inverter} 830 840 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1000 800 0 0 {name=MPG61 l=20n nfin=1}
C {devices/lab_pin.sym} 1020 770 0 0 {name=l149 lab=t6b}
C {devices/lab_pin.sym} 980 800 0 0 {name=l150 lab=k4}
C {devices/lab_pin.sym} 1020 830 0 0 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l152 lab=vdd}
T {nfin 1: static decode, drives one inverter} 1030 840 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1200 800 0 0 {name=MPI6 l=20n nfin=4}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l153 lab=t6}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l154 lab=t6b}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l156 lab=vdd}
T {nfin 4: drives the switch gates of four cells} 1230 840 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1400 800 0 0 {name=MNI6 l=20n nfin=4}
C {devices/lab_pin.sym} 1420 770 0 0 {name=l157 lab=t6}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l158 lab=t6b}
C {devices/lab_pin.sym} 1420 830 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l160 lab=vss}
T {nfin 4: drives the switch gates of four cells} 1430 840 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 1000 0 0 {name=MNG70 l=20n nfin=1}
C {devices/lab_pin.sym} 20 970 0 0 {name=l161 lab=G7_s0}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l162 lab=k5}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l164 lab=vss}
T {nfin 1: static decode, drives one inverter} 30 1040 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 200 1000 0 0 {name=MNG71 l=20n nfin=1}
C {devices/lab_pin.sym} 220 970 0 0 {name=l165 lab=G7_s1}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l166 lab=k4}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l167 lab=G7_s0}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l168 lab=vss}
T {nfin 1: static decode, drives one inverter} 230 1040 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 400 1000 0 0 {name=MNG72 l=20n nfin=1}
C {devices/lab_pin.sym} 420 970 0 0 {name=l169 lab=t7b}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l170 lab=k3}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l171 lab=G7_s1}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l172 lab=vss}
T {nfin 1: static decode, drives one inverter} 430 1040 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 600 1000 0 0 {name=MPG70 l=20n nfin=1}
C {devices/lab_pin.sym} 620 970 0 0 {name=l173 lab=t7b}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l174 lab=k5}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l176 lab=vdd}
T {nfin 1: static decode, drives one inverter} 630 1040 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 800 1000 0 0 {name=MPG71 l=20n nfin=1}
C {devices/lab_pin.sym} 820 970 0 0 {name=l177 lab=t7b}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l178 lab=k4}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l180 lab=vdd}
T {nfin 1: static decode, drives one inverter} 830 1040 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1000 1000 0 0 {name=MPG72 l=20n nfin=1}
C {devices/lab_pin.sym} 1020 970 0 0 {name=l181 lab=t7b}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l182 lab=k3}
C {devices/lab_pin.sym} 1020 1030 0 0 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l184 lab=vdd}
T {nfin 1: static decode, drives one inverter} 1030 1040 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1200 1000 0 0 {name=MPI7 l=20n nfin=4}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l185 lab=t7}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l186 lab=t7b}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l188 lab=vdd}
T {nfin 4: drives the switch gates of four cells} 1230 1040 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1400 1000 0 0 {name=MNI7 l=20n nfin=4}
C {devices/lab_pin.sym} 1420 970 0 0 {name=l189 lab=t7}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l190 lab=t7b}
C {devices/lab_pin.sym} 1420 1030 0 0 {name=l191 lab=vss}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l192 lab=vss}
T {nfin 4: drives the switch gates of four cells} 1430 1040 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 1200 0 0 {name=CWG1_s0 m=1 value="\{0.15f*cscale*dlwire\}"}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l193 lab=G1_s0}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l194 lab=vss}
T {wire load} 10 1240 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 1200 0 0 {name=CWG1_s1 m=1 value="\{0.15f*cscale*dlwire\}"}
C {devices/lab_pin.sym} 200 1170 0 0 {name=l195 lab=G1_s1}
C {devices/lab_pin.sym} 200 1230 0 0 {name=l196 lab=vss}
T {wire load} 210 1240 0 0 0.15 0.15 {}
C {devices/capa.sym} 400 1200 0 0 {name=CWG2_s0 m=1 value="\{0.15f*cscale*dlwire\}"}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l197 lab=G2_s0}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l198 lab=vss}
T {wire load} 410 1240 0 0 0.15 0.15 {}
C {devices/capa.sym} 600 1200 0 0 {name=CWG6_s0 m=1 value="\{0.15f*cscale*dlwire\}"}
C {devices/lab_pin.sym} 600 1170 0 0 {name=l199 lab=G6_s0}
C {devices/lab_pin.sym} 600 1230 0 0 {name=l200 lab=vss}
T {wire load} 610 1240 0 0 0.15 0.15 {}
C {devices/capa.sym} 800 1200 0 0 {name=CWG7_s0 m=1 value="\{0.15f*cscale*dlwire\}"}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l201 lab=G7_s0}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l202 lab=vss}
T {wire load} 810 1240 0 0 0.15 0.15 {}
C {devices/capa.sym} 1000 1200 0 0 {name=CWG7_s1 m=1 value="\{0.15f*cscale*dlwire\}"}
C {devices/lab_pin.sym} 1000 1170 0 0 {name=l203 lab=G7_s1}
C {devices/lab_pin.sym} 1000 1230 0 0 {name=l204 lab=vss}
T {wire load} 1010 1240 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 1200 0 0 {name=CWg3_p m=1 value="\{0.15f*cscale*dlwire\}"}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l205 lab=g3_p}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l206 lab=vss}
T {wire load} 1210 1240 0 0 0.15 0.15 {}
C {devices/capa.sym} 1400 1200 0 0 {name=CWg3_s m=1 value="\{0.15f*cscale*dlwire\}"}
C {devices/lab_pin.sym} 1400 1170 0 0 {name=l207 lab=g3_s}
C {devices/lab_pin.sym} 1400 1230 0 0 {name=l208 lab=vss}
T {wire load} 1410 1240 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 1400 0 0 {name=CWg5_p m=1 value="\{0.15f*cscale*dlwire\}"}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l209 lab=g5_p}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l210 lab=vss}
T {wire load} 10 1440 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 1400 0 0 {name=CWg5_s m=1 value="\{0.15f*cscale*dlwire\}"}
C {devices/lab_pin.sym} 200 1370 0 0 {name=l211 lab=g5_s}
C {devices/lab_pin.sym} 200 1430 0 0 {name=l212 lab=vss}
T {wire load} 210 1440 0 0 0.15 0.15 {}
C {devices/capa.sym} 400 1400 0 0 {name=CWt1b m=1 value="\{0.15f*cscale*dlwire\}"}
C {devices/lab_pin.sym} 400 1370 0 0 {name=l213 lab=t1b}
C {devices/lab_pin.sym} 400 1430 0 0 {name=l214 lab=vss}
T {wire load} 410 1440 0 0 0.15 0.15 {}
C {devices/capa.sym} 600 1400 0 0 {name=CWt2b m=1 value="\{0.15f*cscale*dlwire\}"}
C {devices/lab_pin.sym} 600 1370 0 0 {name=l215 lab=t2b}
C {devices/lab_pin.sym} 600 1430 0 0 {name=l216 lab=vss}
T {wire load} 610 1440 0 0 0.15 0.15 {}
C {devices/capa.sym} 800 1400 0 0 {name=CWt3b m=1 value="\{0.15f*cscale*dlwire\}"}
C {devices/lab_pin.sym} 800 1370 0 0 {name=l217 lab=t3b}
C {devices/lab_pin.sym} 800 1430 0 0 {name=l218 lab=vss}
T {wire load} 810 1440 0 0 0.15 0.15 {}
C {devices/capa.sym} 1000 1400 0 0 {name=CWt4b m=1 value="\{0.15f*cscale*dlwire\}"}
C {devices/lab_pin.sym} 1000 1370 0 0 {name=l219 lab=t4b}
C {devices/lab_pin.sym} 1000 1430 0 0 {name=l220 lab=vss}
T {wire load} 1010 1440 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 1400 0 0 {name=CWt5b m=1 value="\{0.15f*cscale*dlwire\}"}
C {devices/lab_pin.sym} 1200 1370 0 0 {name=l221 lab=t5b}
C {devices/lab_pin.sym} 1200 1430 0 0 {name=l222 lab=vss}
T {wire load} 1210 1440 0 0 0.15 0.15 {}
C {devices/capa.sym} 1400 1400 0 0 {name=CWt6b m=1 value="\{0.15f*cscale*dlwire\}"}
C {devices/lab_pin.sym} 1400 1370 0 0 {name=l223 lab=t6b}
C {devices/lab_pin.sym} 1400 1430 0 0 {name=l224 lab=vss}
T {wire load} 1410 1440 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 1600 0 0 {name=CWt7b m=1 value="\{0.15f*cscale*dlwire\}"}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l225 lab=t7b}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l226 lab=vss}
T {wire load} 10 1640 0 0 0.15 0.15 {}
