v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} -400 -200 0 0 0.25 0.25 {}
T {div.sch : divide-by-2, divide-by-2 on ck0 with synchronous reset} -400 -170 0 0 0.25 0.25 {}
T {------------------------------------------------------------} -400 -140 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=ck0}
C {devices/ipin.sym} -400 60 0 0 {name=p2 lab=rstb}
C {devices/opin.sym} -400 120 0 0 {name=p3 lab=ck4}
C {devices/opin.sym} -400 180 0 0 {name=p4 lab=ck2g}
C {devices/iopin.sym} -400 240 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 300 0 0 {name=p6 lab=vss}
C {devices/opin.sym} -400 360 0 0 {name=p7 lab=ck4b}
C {devices/opin.sym} -400 420 0 0 {name=p8 lab=ck2gb}
C {asap7/pmos_lvt.sym} 400 0 0 0 {name=MP1 l=20n nfin=4}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l1 sig_type=std_logic lab=c0b}
C {devices/lab_pin.sym} 380 0 0 0 {name=l2 sig_type=std_logic lab=ck0}
C {devices/lab_pin.sym} 420 30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {nfin 4: one load on ck0, drives 24 fins of latch clocks} 440 40 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 600 0 0 0 {name=MN1 l=20n nfin=4}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l5 sig_type=std_logic lab=c0b}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 sig_type=std_logic lab=ck0}
C {devices/lab_pin.sym} 620 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {asap7/pmos_lvt.sym} 800 0 0 0 {name=MP2 l=20n nfin=4}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=c0b}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {asap7/nmos_lvt.sym} 1000 0 0 0 {name=MN2 l=20n nfin=4}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l13 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} 980 0 0 0 {name=l14 sig_type=std_logic lab=c0b}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {div/div_latch.sym} 1200 0 0 0 {name=x1}
C {devices/lab_pin.sym} 1140 -20 0 0 {name=l17 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l18 sig_type=std_logic lab=c0b}
C {devices/lab_pin.sym} 1140 20 0 0 {name=l19 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} 1260 -20 0 0 {name=l20 sig_type=std_logic lab=s1m}
C {devices/lab_pin.sym} 1200 -50 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 50 0 0 {name=l22 sig_type=std_logic lab=vss}
T {reset synchronizer, two flops on ck0} 1150 70 0 0 0.15 0.15 {}
C {div/div_latch.sym} 1400 0 0 0 {name=x2}
C {devices/lab_pin.sym} 1340 -20 0 0 {name=l23 sig_type=std_logic lab=s1m}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l24 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} 1340 20 0 0 {name=l25 sig_type=std_logic lab=c0b}
C {devices/lab_pin.sym} 1460 -20 0 0 {name=l26 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1400 -50 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1400 50 0 0 {name=l28 sig_type=std_logic lab=vss}
C {div/div_latch.sym} 1600 0 0 0 {name=x3}
C {devices/lab_pin.sym} 1540 -20 0 0 {name=l29 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l30 sig_type=std_logic lab=c0b}
C {devices/lab_pin.sym} 1540 20 0 0 {name=l31 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} 1660 -20 0 0 {name=l32 sig_type=std_logic lab=s2m}
C {devices/lab_pin.sym} 1600 -50 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1600 50 0 0 {name=l34 sig_type=std_logic lab=vss}
C {div/div_latch.sym} 1800 0 0 0 {name=x4}
C {devices/lab_pin.sym} 1740 -20 0 0 {name=l35 sig_type=std_logic lab=s2m}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l36 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} 1740 20 0 0 {name=l37 sig_type=std_logic lab=c0b}
C {devices/lab_pin.sym} 1860 -20 0 0 {name=l38 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 1800 -50 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 50 0 0 {name=l40 sig_type=std_logic lab=vss}
C {asap7/pmos_lvt.sym} 2000 0 0 0 {name=MP3 l=20n nfin=2}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l41 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l42 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {asap7/nmos_lvt.sym} 2200 0 0 0 {name=MN3 l=20n nfin=2}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l45 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l46 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l48 sig_type=std_logic lab=vss}
C {asap7/pmos_lvt.sym} 2400 0 0 0 {name=MP4 l=20n nfin=2}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l49 sig_type=std_logic lab=n4p}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l50 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {nfin 2: NOR2 for the ck4 toggle} 2440 40 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 2600 0 0 0 {name=MP5 l=20n nfin=2}
C {devices/lab_pin.sym} 2620 -30 0 0 {name=l53 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l54 sig_type=std_logic lab=q4}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l55 sig_type=std_logic lab=n4p}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {asap7/nmos_lvt.sym} 400 200 0 0 {name=MN4 l=20n nfin=2}
C {devices/lab_pin.sym} 420 170 0 0 {name=l57 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 380 200 0 0 {name=l58 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 420 230 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 200 0 0 {name=l60 sig_type=std_logic lab=vss}
C {asap7/nmos_lvt.sym} 600 200 0 0 {name=MN5 l=20n nfin=2}
C {devices/lab_pin.sym} 620 170 0 0 {name=l61 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 580 200 0 0 {name=l62 sig_type=std_logic lab=q4}
C {devices/lab_pin.sym} 620 230 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 200 0 0 {name=l64 sig_type=std_logic lab=vss}
C {asap7/pmos_lvt.sym} 800 200 0 0 {name=MP6 l=20n nfin=2}
C {devices/lab_pin.sym} 820 170 0 0 {name=l65 sig_type=std_logic lab=q4b}
C {devices/lab_pin.sym} 780 200 0 0 {name=l66 sig_type=std_logic lab=q4}
C {devices/lab_pin.sym} 820 230 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 200 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {nfin 2: complement for the ck2g toggle and ck4} 840 240 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1000 200 0 0 {name=MN6 l=20n nfin=2}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l69 sig_type=std_logic lab=q4b}
C {devices/lab_pin.sym} 980 200 0 0 {name=l70 sig_type=std_logic lab=q4}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l72 sig_type=std_logic lab=vss}
C {asap7/pmos_lvt.sym} 1200 200 0 0 {name=MP7 l=20n nfin=2}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l73 sig_type=std_logic lab=q2b}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l74 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {asap7/nmos_lvt.sym} 1400 200 0 0 {name=MN7 l=20n nfin=2}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l77 sig_type=std_logic lab=q2b}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l78 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l80 sig_type=std_logic lab=vss}
C {asap7/pmos_lvt.sym} 1600 200 0 0 {name=MP8 l=20n nfin=3}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l81 sig_type=std_logic lab=n2a}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l82 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {nfin 3: three-high stack of AOI221, q2 xor q4 gated by run} 1640 240 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1800 200 0 0 {name=MP9 l=20n nfin=3}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l85 sig_type=std_logic lab=n2b}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l86 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l87 sig_type=std_logic lab=n2a}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {asap7/pmos_lvt.sym} 2000 200 0 0 {name=MP10 l=20n nfin=3}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l89 sig_type=std_logic lab=n2b}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l90 sig_type=std_logic lab=q4}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l91 sig_type=std_logic lab=n2a}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {asap7/pmos_lvt.sym} 2200 200 0 0 {name=MP11 l=20n nfin=3}
C {devices/lab_pin.sym} 2220 170 0 0 {name=l93 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l94 sig_type=std_logic lab=q2b}
C {devices/lab_pin.sym} 2220 230 0 0 {name=l95 sig_type=std_logic lab=n2b}
C {devices/lab_pin.sym} 2220 200 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {asap7/pmos_lvt.sym} 2400 200 0 0 {name=MP12 l=20n nfin=3}
C {devices/lab_pin.sym} 2420 170 0 0 {name=l97 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l98 sig_type=std_logic lab=q4b}
C {devices/lab_pin.sym} 2420 230 0 0 {name=l99 sig_type=std_logic lab=n2b}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {asap7/nmos_lvt.sym} 2600 200 0 0 {name=MN8 l=20n nfin=2}
C {devices/lab_pin.sym} 2620 170 0 0 {name=l101 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 2580 200 0 0 {name=l102 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 2620 230 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 200 0 0 {name=l104 sig_type=std_logic lab=vss}
T {nfin 2: AOI221 pull-down} 2640 240 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 400 400 0 0 {name=MN9 l=20n nfin=2}
C {devices/lab_pin.sym} 420 370 0 0 {name=l105 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 380 400 0 0 {name=l106 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 420 430 0 0 {name=l107 sig_type=std_logic lab=n2c}
C {devices/lab_pin.sym} 420 400 0 0 {name=l108 sig_type=std_logic lab=vss}
C {asap7/nmos_lvt.sym} 600 400 0 0 {name=MN10 l=20n nfin=2}
C {devices/lab_pin.sym} 620 370 0 0 {name=l109 sig_type=std_logic lab=n2c}
C {devices/lab_pin.sym} 580 400 0 0 {name=l110 sig_type=std_logic lab=q4}
C {devices/lab_pin.sym} 620 430 0 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 400 0 0 {name=l112 sig_type=std_logic lab=vss}
C {asap7/nmos_lvt.sym} 800 400 0 0 {name=MN11 l=20n nfin=2}
C {devices/lab_pin.sym} 820 370 0 0 {name=l113 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 780 400 0 0 {name=l114 sig_type=std_logic lab=q2b}
C {devices/lab_pin.sym} 820 430 0 0 {name=l115 sig_type=std_logic lab=n2d}
C {devices/lab_pin.sym} 820 400 0 0 {name=l116 sig_type=std_logic lab=vss}
C {asap7/nmos_lvt.sym} 1000 400 0 0 {name=MN12 l=20n nfin=2}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l117 sig_type=std_logic lab=n2d}
C {devices/lab_pin.sym} 980 400 0 0 {name=l118 sig_type=std_logic lab=q4b}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l120 sig_type=std_logic lab=vss}
C {div/div_latch.sym} 1200 400 0 0 {name=x5}
C {devices/lab_pin.sym} 1140 380 0 0 {name=l121 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 1140 400 0 0 {name=l122 sig_type=std_logic lab=c0b}
C {devices/lab_pin.sym} 1140 420 0 0 {name=l123 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} 1260 380 0 0 {name=l124 sig_type=std_logic lab=f4m}
C {devices/lab_pin.sym} 1200 350 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 450 0 0 {name=l126 sig_type=std_logic lab=vss}
T {counter flops, ck4 and ck2g change on the same ck0 edge} 1150 470 0 0 0.15 0.15 {}
C {div/div_latch.sym} 1400 400 0 0 {name=x6}
C {devices/lab_pin.sym} 1340 380 0 0 {name=l127 sig_type=std_logic lab=f4m}
C {devices/lab_pin.sym} 1340 400 0 0 {name=l128 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} 1340 420 0 0 {name=l129 sig_type=std_logic lab=c0b}
C {devices/lab_pin.sym} 1460 380 0 0 {name=l130 sig_type=std_logic lab=q4}
C {devices/lab_pin.sym} 1400 350 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1400 450 0 0 {name=l132 sig_type=std_logic lab=vss}
C {div/div_latch.sym} 1600 400 0 0 {name=x7}
C {devices/lab_pin.sym} 1540 380 0 0 {name=l133 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1540 400 0 0 {name=l134 sig_type=std_logic lab=c0b}
C {devices/lab_pin.sym} 1540 420 0 0 {name=l135 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} 1660 380 0 0 {name=l136 sig_type=std_logic lab=f2m}
C {devices/lab_pin.sym} 1600 350 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1600 450 0 0 {name=l138 sig_type=std_logic lab=vss}
C {div/div_latch.sym} 1800 400 0 0 {name=x8}
C {devices/lab_pin.sym} 1740 380 0 0 {name=l139 sig_type=std_logic lab=f2m}
C {devices/lab_pin.sym} 1740 400 0 0 {name=l140 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} 1740 420 0 0 {name=l141 sig_type=std_logic lab=c0b}
C {devices/lab_pin.sym} 1860 380 0 0 {name=l142 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1800 350 0 0 {name=l143 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 450 0 0 {name=l144 sig_type=std_logic lab=vss}
C {asap7/pmos_lvt.sym} 2000 400 0 0 {name=MP13 l=20n nfin=4}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l145 sig_type=std_logic lab=ck4}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l146 sig_type=std_logic lab=q4b}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l147 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l148 sig_type=std_logic lab=vdd}
T {nfin 4: drives two demux retiming flops and rep_in} 2040 440 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 2200 400 0 0 {name=MN13 l=20n nfin=4}
C {devices/lab_pin.sym} 2220 370 0 0 {name=l149 sig_type=std_logic lab=ck4}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l150 sig_type=std_logic lab=q4b}
C {devices/lab_pin.sym} 2220 430 0 0 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 400 0 0 {name=l152 sig_type=std_logic lab=vss}
C {asap7/pmos_lvt.sym} 2400 400 0 0 {name=MP14 l=20n nfin=4}
C {devices/lab_pin.sym} 2420 370 0 0 {name=l153 sig_type=std_logic lab=ck4b}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l154 sig_type=std_logic lab=q4}
C {devices/lab_pin.sym} 2420 430 0 0 {name=l155 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 400 0 0 {name=l156 sig_type=std_logic lab=vdd}
C {asap7/nmos_lvt.sym} 2600 400 0 0 {name=MN14 l=20n nfin=4}
C {devices/lab_pin.sym} 2620 370 0 0 {name=l157 sig_type=std_logic lab=ck4b}
C {devices/lab_pin.sym} 2580 400 0 0 {name=l158 sig_type=std_logic lab=q4}
C {devices/lab_pin.sym} 2620 430 0 0 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 400 0 0 {name=l160 sig_type=std_logic lab=vss}
C {asap7/pmos_lvt.sym} 400 600 0 0 {name=MP15 l=20n nfin=6}
C {devices/lab_pin.sym} 420 570 0 0 {name=l161 sig_type=std_logic lab=ck2g}
C {devices/lab_pin.sym} 380 600 0 0 {name=l162 sig_type=std_logic lab=q2b}
C {devices/lab_pin.sym} 420 630 0 0 {name=l163 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 600 0 0 {name=l164 sig_type=std_logic lab=vdd}
T {nfin 6: drives the demux output latches and the logic} 440 640 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 600 600 0 0 {name=MN15 l=20n nfin=6}
C {devices/lab_pin.sym} 620 570 0 0 {name=l165 sig_type=std_logic lab=ck2g}
C {devices/lab_pin.sym} 580 600 0 0 {name=l166 sig_type=std_logic lab=q2b}
C {devices/lab_pin.sym} 620 630 0 0 {name=l167 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 600 0 0 {name=l168 sig_type=std_logic lab=vss}
C {asap7/pmos_lvt.sym} 800 600 0 0 {name=MP16 l=20n nfin=4}
C {devices/lab_pin.sym} 820 570 0 0 {name=l169 sig_type=std_logic lab=ck2gb}
C {devices/lab_pin.sym} 780 600 0 0 {name=l170 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 820 630 0 0 {name=l171 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 600 0 0 {name=l172 sig_type=std_logic lab=vdd}
C {asap7/nmos_lvt.sym} 1000 600 0 0 {name=MN16 l=20n nfin=4}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l173 sig_type=std_logic lab=ck2gb}
C {devices/lab_pin.sym} 980 600 0 0 {name=l174 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l175 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l176 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 600 0 0 {name=C1 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l177 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l178 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1400 600 0 0 {name=C2 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 1400 570 0 0 {name=l179 sig_type=std_logic lab=c0b}
C {devices/lab_pin.sym} 1400 630 0 0 {name=l180 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 600 0 0 {name=C3 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 1600 570 0 0 {name=l181 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1600 630 0 0 {name=l182 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1800 600 0 0 {name=C4 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 1800 570 0 0 {name=l183 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 1800 630 0 0 {name=l184 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2000 600 0 0 {name=C5 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 2000 570 0 0 {name=l185 sig_type=std_logic lab=f2m}
C {devices/lab_pin.sym} 2000 630 0 0 {name=l186 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2200 600 0 0 {name=C6 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 2200 570 0 0 {name=l187 sig_type=std_logic lab=f4m}
C {devices/lab_pin.sym} 2200 630 0 0 {name=l188 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2400 600 0 0 {name=C7 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 2400 570 0 0 {name=l189 sig_type=std_logic lab=n2a}
C {devices/lab_pin.sym} 2400 630 0 0 {name=l190 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2600 600 0 0 {name=C8 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 2600 570 0 0 {name=l191 sig_type=std_logic lab=n2b}
C {devices/lab_pin.sym} 2600 630 0 0 {name=l192 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 800 0 0 {name=C9 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 400 770 0 0 {name=l193 sig_type=std_logic lab=n2c}
C {devices/lab_pin.sym} 400 830 0 0 {name=l194 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 800 0 0 {name=C10 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 600 770 0 0 {name=l195 sig_type=std_logic lab=n2d}
C {devices/lab_pin.sym} 600 830 0 0 {name=l196 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 800 0 0 {name=C11 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 800 770 0 0 {name=l197 sig_type=std_logic lab=n4p}
C {devices/lab_pin.sym} 800 830 0 0 {name=l198 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1000 800 0 0 {name=C12 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 1000 770 0 0 {name=l199 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1000 830 0 0 {name=l200 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 800 0 0 {name=C13 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 1200 770 0 0 {name=l201 sig_type=std_logic lab=q2b}
C {devices/lab_pin.sym} 1200 830 0 0 {name=l202 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1400 800 0 0 {name=C14 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 1400 770 0 0 {name=l203 sig_type=std_logic lab=q4}
C {devices/lab_pin.sym} 1400 830 0 0 {name=l204 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 800 0 0 {name=C15 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 1600 770 0 0 {name=l205 sig_type=std_logic lab=q4b}
C {devices/lab_pin.sym} 1600 830 0 0 {name=l206 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1800 800 0 0 {name=C16 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 1800 770 0 0 {name=l207 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1800 830 0 0 {name=l208 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2000 800 0 0 {name=C17 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 2000 770 0 0 {name=l209 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 2000 830 0 0 {name=l210 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2200 800 0 0 {name=C18 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 2200 770 0 0 {name=l211 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 2200 830 0 0 {name=l212 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2400 800 0 0 {name=C19 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 2400 770 0 0 {name=l213 sig_type=std_logic lab=s1m}
C {devices/lab_pin.sym} 2400 830 0 0 {name=l214 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2600 800 0 0 {name=C20 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 2600 770 0 0 {name=l215 sig_type=std_logic lab=s2m}
C {devices/lab_pin.sym} 2600 830 0 0 {name=l216 sig_type=std_logic lab=vss}
