v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} -400 -200 0 0 0.25 0.25 {}
T {demux4.sch : 1:4 demultiplexer of one data and one error bit} -400 -170 0 0 0.25 0.25 {}
T {------------------------------------------------------------} -400 -140 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -400 60 0 0 {name=p2 lab=e}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=ck}
C {devices/ipin.sym} -400 180 0 0 {name=p4 lab=ck4}
C {devices/ipin.sym} -400 240 0 0 {name=p5 lab=ck2g}
C {devices/opin.sym} -400 300 0 0 {name=p6 lab=q0}
C {devices/opin.sym} -400 360 0 0 {name=p7 lab=q1}
C {devices/opin.sym} -400 420 0 0 {name=p8 lab=q2}
C {devices/opin.sym} -400 480 0 0 {name=p9 lab=q3}
C {devices/opin.sym} -400 540 0 0 {name=p10 lab=eq0}
C {devices/opin.sym} -400 600 0 0 {name=p11 lab=eq1}
C {devices/opin.sym} -400 660 0 0 {name=p12 lab=eq2}
C {devices/opin.sym} -400 720 0 0 {name=p13 lab=eq3}
C {devices/iopin.sym} -400 780 0 0 {name=p14 lab=vdd}
C {devices/iopin.sym} -400 840 0 0 {name=p15 lab=vss}
C {asap7/pmos_lvt.sym} 400 0 0 0 {name=MP1 l=20n nfin=4}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l1 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 380 0 0 0 {name=l2 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 420 30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {nfin 4: own phase clock, 24 fins of latch clocks} 440 40 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 600 0 0 0 {name=MN1 l=20n nfin=4}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l5 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 620 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {asap7/pmos_lvt.sym} 800 0 0 0 {name=MP2 l=20n nfin=4}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=ci}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {asap7/nmos_lvt.sym} 1000 0 0 0 {name=MN2 l=20n nfin=4}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l13 sig_type=std_logic lab=ci}
C {devices/lab_pin.sym} 980 0 0 0 {name=l14 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {demux4/demux4_latch.sym} 1200 0 0 0 {name=x1}
C {devices/lab_pin.sym} 1140 -20 0 0 {name=l17 sig_type=std_logic lab=ck4}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l18 sig_type=std_logic lab=ci}
C {devices/lab_pin.sym} 1140 20 0 0 {name=l19 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 1260 -20 0 0 {name=l20 sig_type=std_logic lab=r4m}
C {devices/lab_pin.sym} 1200 -50 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 50 0 0 {name=l22 sig_type=std_logic lab=vss}
T {ck4 and ck2g retimed on the falling edge of the own phase} 1150 70 0 0 0.15 0.15 {}
C {demux4/demux4_latch.sym} 1400 0 0 0 {name=x2}
C {devices/lab_pin.sym} 1340 -20 0 0 {name=l23 sig_type=std_logic lab=r4m}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l24 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 1340 20 0 0 {name=l25 sig_type=std_logic lab=ci}
C {devices/lab_pin.sym} 1460 -20 0 0 {name=l26 sig_type=std_logic lab=k4}
C {devices/lab_pin.sym} 1400 -50 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1400 50 0 0 {name=l28 sig_type=std_logic lab=vss}
C {demux4/demux4_latch.sym} 1600 0 0 0 {name=x3}
C {devices/lab_pin.sym} 1540 -20 0 0 {name=l29 sig_type=std_logic lab=ck2g}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l30 sig_type=std_logic lab=ci}
C {devices/lab_pin.sym} 1540 20 0 0 {name=l31 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 1660 -20 0 0 {name=l32 sig_type=std_logic lab=r2m}
C {devices/lab_pin.sym} 1600 -50 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1600 50 0 0 {name=l34 sig_type=std_logic lab=vss}
C {demux4/demux4_latch.sym} 1800 0 0 0 {name=x4}
C {devices/lab_pin.sym} 1740 -20 0 0 {name=l35 sig_type=std_logic lab=r2m}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l36 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 1740 20 0 0 {name=l37 sig_type=std_logic lab=ci}
C {devices/lab_pin.sym} 1860 -20 0 0 {name=l38 sig_type=std_logic lab=k2}
C {devices/lab_pin.sym} 1800 -50 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 50 0 0 {name=l40 sig_type=std_logic lab=vss}
C {asap7/pmos_lvt.sym} 2000 0 0 0 {name=MP3 l=20n nfin=4}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l41 sig_type=std_logic lab=k4b}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l42 sig_type=std_logic lab=k4}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {nfin 4: local 4 GHz clock, 30 fins of latch clocks} 2040 40 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 2200 0 0 0 {name=MN3 l=20n nfin=4}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l45 sig_type=std_logic lab=k4b}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l46 sig_type=std_logic lab=k4}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l48 sig_type=std_logic lab=vss}
C {asap7/pmos_lvt.sym} 2400 0 0 0 {name=MP4 l=20n nfin=4}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l49 sig_type=std_logic lab=k4i}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l50 sig_type=std_logic lab=k4b}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {asap7/nmos_lvt.sym} 2600 0 0 0 {name=MN4 l=20n nfin=4}
C {devices/lab_pin.sym} 2620 -30 0 0 {name=l53 sig_type=std_logic lab=k4i}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l54 sig_type=std_logic lab=k4b}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l56 sig_type=std_logic lab=vss}
C {asap7/pmos_lvt.sym} 400 200 0 0 {name=MP5 l=20n nfin=4}
C {devices/lab_pin.sym} 420 170 0 0 {name=l57 sig_type=std_logic lab=k2b}
C {devices/lab_pin.sym} 380 200 0 0 {name=l58 sig_type=std_logic lab=k2}
C {devices/lab_pin.sym} 420 230 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 200 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {nfin 4: local 2 GHz clock, 24 fins of latch clocks} 440 240 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 600 200 0 0 {name=MN5 l=20n nfin=4}
C {devices/lab_pin.sym} 620 170 0 0 {name=l61 sig_type=std_logic lab=k2b}
C {devices/lab_pin.sym} 580 200 0 0 {name=l62 sig_type=std_logic lab=k2}
C {devices/lab_pin.sym} 620 230 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 200 0 0 {name=l64 sig_type=std_logic lab=vss}
C {asap7/pmos_lvt.sym} 800 200 0 0 {name=MP6 l=20n nfin=4}
C {devices/lab_pin.sym} 820 170 0 0 {name=l65 sig_type=std_logic lab=k2i}
C {devices/lab_pin.sym} 780 200 0 0 {name=l66 sig_type=std_logic lab=k2b}
C {devices/lab_pin.sym} 820 230 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 200 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {asap7/nmos_lvt.sym} 1000 200 0 0 {name=MN6 l=20n nfin=4}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l69 sig_type=std_logic lab=k2i}
C {devices/lab_pin.sym} 980 200 0 0 {name=l70 sig_type=std_logic lab=k2b}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l72 sig_type=std_logic lab=vss}
C {asap7/pmos_lvt.sym} 1200 200 0 0 {name=MP7 l=20n nfin=4}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l73 sig_type=std_logic lab=g2b}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l74 sig_type=std_logic lab=ck2g}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {nfin 4: ck2g for the output latches} 1240 240 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1400 200 0 0 {name=MN7 l=20n nfin=4}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l77 sig_type=std_logic lab=g2b}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l78 sig_type=std_logic lab=ck2g}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l80 sig_type=std_logic lab=vss}
C {asap7/pmos_lvt.sym} 1600 200 0 0 {name=MP8 l=20n nfin=4}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l81 sig_type=std_logic lab=g2i}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l82 sig_type=std_logic lab=g2b}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {asap7/nmos_lvt.sym} 1800 200 0 0 {name=MN8 l=20n nfin=4}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l85 sig_type=std_logic lab=g2i}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l86 sig_type=std_logic lab=g2b}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l88 sig_type=std_logic lab=vss}
C {asap7/pmos_lvt.sym} 2000 200 0 0 {name=MP9 l=20n nfin=2}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l89 sig_type=std_logic lab=dib}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l90 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {nfin 2: input buffer, adds hold margin for a fast slicer} 2040 240 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 2200 200 0 0 {name=MN9 l=20n nfin=2}
C {devices/lab_pin.sym} 2220 170 0 0 {name=l93 sig_type=std_logic lab=dib}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l94 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 2220 230 0 0 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 200 0 0 {name=l96 sig_type=std_logic lab=vss}
C {asap7/pmos_lvt.sym} 2400 200 0 0 {name=MP10 l=20n nfin=2}
C {devices/lab_pin.sym} 2420 170 0 0 {name=l97 sig_type=std_logic lab=di}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l98 sig_type=std_logic lab=dib}
C {devices/lab_pin.sym} 2420 230 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {asap7/nmos_lvt.sym} 2600 200 0 0 {name=MN10 l=20n nfin=2}
C {devices/lab_pin.sym} 2620 170 0 0 {name=l101 sig_type=std_logic lab=di}
C {devices/lab_pin.sym} 2580 200 0 0 {name=l102 sig_type=std_logic lab=dib}
C {devices/lab_pin.sym} 2620 230 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 200 0 0 {name=l104 sig_type=std_logic lab=vss}
C {demux4/demux4_latch.sym} 400 400 0 0 {name=x5}
C {devices/lab_pin.sym} 340 380 0 0 {name=l105 sig_type=std_logic lab=di}
C {devices/lab_pin.sym} 340 400 0 0 {name=l106 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 340 420 0 0 {name=l107 sig_type=std_logic lab=ci}
C {devices/lab_pin.sym} 460 380 0 0 {name=l108 sig_type=std_logic lab=dxm}
C {devices/lab_pin.sym} 400 350 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 450 0 0 {name=l110 sig_type=std_logic lab=vss}
T {front flop on the rising edge of the own phase} 350 470 0 0 0.15 0.15 {}
C {demux4/demux4_latch.sym} 600 400 0 0 {name=x6}
C {devices/lab_pin.sym} 540 380 0 0 {name=l111 sig_type=std_logic lab=dxm}
C {devices/lab_pin.sym} 540 400 0 0 {name=l112 sig_type=std_logic lab=ci}
C {devices/lab_pin.sym} 540 420 0 0 {name=l113 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 660 380 0 0 {name=l114 sig_type=std_logic lab=dx}
C {devices/lab_pin.sym} 600 350 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 450 0 0 {name=l116 sig_type=std_logic lab=vss}
C {demux4/demux4_latch.sym} 800 400 0 0 {name=x7}
C {devices/lab_pin.sym} 740 380 0 0 {name=l117 sig_type=std_logic lab=dx}
C {devices/lab_pin.sym} 740 400 0 0 {name=l118 sig_type=std_logic lab=k4b}
C {devices/lab_pin.sym} 740 420 0 0 {name=l119 sig_type=std_logic lab=k4i}
C {devices/lab_pin.sym} 860 380 0 0 {name=l120 sig_type=std_logic lab=dam}
C {devices/lab_pin.sym} 800 350 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 450 0 0 {name=l122 sig_type=std_logic lab=vss}
T {1:2 on both edges of the local ck4} 750 470 0 0 0.15 0.15 {}
C {demux4/demux4_latch.sym} 1000 400 0 0 {name=x8}
C {devices/lab_pin.sym} 940 380 0 0 {name=l123 sig_type=std_logic lab=dam}
C {devices/lab_pin.sym} 940 400 0 0 {name=l124 sig_type=std_logic lab=k4i}
C {devices/lab_pin.sym} 940 420 0 0 {name=l125 sig_type=std_logic lab=k4b}
C {devices/lab_pin.sym} 1060 380 0 0 {name=l126 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 1000 350 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 450 0 0 {name=l128 sig_type=std_logic lab=vss}
C {demux4/demux4_latch.sym} 1200 400 0 0 {name=x9}
C {devices/lab_pin.sym} 1140 380 0 0 {name=l129 sig_type=std_logic lab=dx}
C {devices/lab_pin.sym} 1140 400 0 0 {name=l130 sig_type=std_logic lab=k4i}
C {devices/lab_pin.sym} 1140 420 0 0 {name=l131 sig_type=std_logic lab=k4b}
C {devices/lab_pin.sym} 1260 380 0 0 {name=l132 sig_type=std_logic lab=dbm}
C {devices/lab_pin.sym} 1200 350 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 450 0 0 {name=l134 sig_type=std_logic lab=vss}
C {demux4/demux4_latch.sym} 1400 400 0 0 {name=x10}
C {devices/lab_pin.sym} 1340 380 0 0 {name=l135 sig_type=std_logic lab=dbm}
C {devices/lab_pin.sym} 1340 400 0 0 {name=l136 sig_type=std_logic lab=k4b}
C {devices/lab_pin.sym} 1340 420 0 0 {name=l137 sig_type=std_logic lab=k4i}
C {devices/lab_pin.sym} 1460 380 0 0 {name=l138 sig_type=std_logic lab=db0}
C {devices/lab_pin.sym} 1400 350 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1400 450 0 0 {name=l140 sig_type=std_logic lab=vss}
C {demux4/demux4_latch.sym} 1600 400 0 0 {name=x11}
C {devices/lab_pin.sym} 1540 380 0 0 {name=l141 sig_type=std_logic lab=db0}
C {devices/lab_pin.sym} 1540 400 0 0 {name=l142 sig_type=std_logic lab=k4i}
C {devices/lab_pin.sym} 1540 420 0 0 {name=l143 sig_type=std_logic lab=k4b}
C {devices/lab_pin.sym} 1660 380 0 0 {name=l144 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 1600 350 0 0 {name=l145 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1600 450 0 0 {name=l146 sig_type=std_logic lab=vss}
C {demux4/demux4_latch.sym} 1800 400 0 0 {name=x12}
C {devices/lab_pin.sym} 1740 380 0 0 {name=l147 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 1740 400 0 0 {name=l148 sig_type=std_logic lab=k2i}
C {devices/lab_pin.sym} 1740 420 0 0 {name=l149 sig_type=std_logic lab=k2b}
C {devices/lab_pin.sym} 1860 380 0 0 {name=l150 sig_type=std_logic lab=dp0m}
C {devices/lab_pin.sym} 1800 350 0 0 {name=l151 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 450 0 0 {name=l152 sig_type=std_logic lab=vss}
T {1:2 on both edges of the local ck2g} 1750 470 0 0 0.15 0.15 {}
C {demux4/demux4_latch.sym} 2000 400 0 0 {name=x13}
C {devices/lab_pin.sym} 1940 380 0 0 {name=l153 sig_type=std_logic lab=dp0m}
C {devices/lab_pin.sym} 1940 400 0 0 {name=l154 sig_type=std_logic lab=k2b}
C {devices/lab_pin.sym} 1940 420 0 0 {name=l155 sig_type=std_logic lab=k2i}
C {devices/lab_pin.sym} 2060 380 0 0 {name=l156 sig_type=std_logic lab=dp0}
C {devices/lab_pin.sym} 2000 350 0 0 {name=l157 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2000 450 0 0 {name=l158 sig_type=std_logic lab=vss}
C {demux4/demux4_latch.sym} 2200 400 0 0 {name=x14}
C {devices/lab_pin.sym} 2140 380 0 0 {name=l159 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 2140 400 0 0 {name=l160 sig_type=std_logic lab=k2i}
C {devices/lab_pin.sym} 2140 420 0 0 {name=l161 sig_type=std_logic lab=k2b}
C {devices/lab_pin.sym} 2260 380 0 0 {name=l162 sig_type=std_logic lab=dp1m}
C {devices/lab_pin.sym} 2200 350 0 0 {name=l163 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2200 450 0 0 {name=l164 sig_type=std_logic lab=vss}
C {demux4/demux4_latch.sym} 2400 400 0 0 {name=x15}
C {devices/lab_pin.sym} 2340 380 0 0 {name=l165 sig_type=std_logic lab=dp1m}
C {devices/lab_pin.sym} 2340 400 0 0 {name=l166 sig_type=std_logic lab=k2b}
C {devices/lab_pin.sym} 2340 420 0 0 {name=l167 sig_type=std_logic lab=k2i}
C {devices/lab_pin.sym} 2460 380 0 0 {name=l168 sig_type=std_logic lab=dp1}
C {devices/lab_pin.sym} 2400 350 0 0 {name=l169 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2400 450 0 0 {name=l170 sig_type=std_logic lab=vss}
C {demux4/demux4_latch.sym} 2600 400 0 0 {name=x16}
C {devices/lab_pin.sym} 2540 380 0 0 {name=l171 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 2540 400 0 0 {name=l172 sig_type=std_logic lab=k2b}
C {devices/lab_pin.sym} 2540 420 0 0 {name=l173 sig_type=std_logic lab=k2i}
C {devices/lab_pin.sym} 2660 380 0 0 {name=l174 sig_type=std_logic lab=dp2m}
C {devices/lab_pin.sym} 2600 350 0 0 {name=l175 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2600 450 0 0 {name=l176 sig_type=std_logic lab=vss}
C {demux4/demux4_latch.sym} 400 600 0 0 {name=x17}
C {devices/lab_pin.sym} 340 580 0 0 {name=l177 sig_type=std_logic lab=dp2m}
C {devices/lab_pin.sym} 340 600 0 0 {name=l178 sig_type=std_logic lab=k2i}
C {devices/lab_pin.sym} 340 620 0 0 {name=l179 sig_type=std_logic lab=k2b}
C {devices/lab_pin.sym} 460 580 0 0 {name=l180 sig_type=std_logic lab=du2}
C {devices/lab_pin.sym} 400 550 0 0 {name=l181 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 650 0 0 {name=l182 sig_type=std_logic lab=vss}
C {demux4/demux4_latch.sym} 600 600 0 0 {name=x18}
C {devices/lab_pin.sym} 540 580 0 0 {name=l183 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 540 600 0 0 {name=l184 sig_type=std_logic lab=k2b}
C {devices/lab_pin.sym} 540 620 0 0 {name=l185 sig_type=std_logic lab=k2i}
C {devices/lab_pin.sym} 660 580 0 0 {name=l186 sig_type=std_logic lab=dp3m}
C {devices/lab_pin.sym} 600 550 0 0 {name=l187 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 650 0 0 {name=l188 sig_type=std_logic lab=vss}
C {demux4/demux4_latch.sym} 800 600 0 0 {name=x19}
C {devices/lab_pin.sym} 740 580 0 0 {name=l189 sig_type=std_logic lab=dp3m}
C {devices/lab_pin.sym} 740 600 0 0 {name=l190 sig_type=std_logic lab=k2i}
C {devices/lab_pin.sym} 740 620 0 0 {name=l191 sig_type=std_logic lab=k2b}
C {devices/lab_pin.sym} 860 580 0 0 {name=l192 sig_type=std_logic lab=du3}
C {devices/lab_pin.sym} 800 550 0 0 {name=l193 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 650 0 0 {name=l194 sig_type=std_logic lab=vss}
C {demux4/demux4_latch.sym} 1000 600 0 0 {name=x20}
C {devices/lab_pin.sym} 940 580 0 0 {name=l195 sig_type=std_logic lab=dp0}
C {devices/lab_pin.sym} 940 600 0 0 {name=l196 sig_type=std_logic lab=k2i}
C {devices/lab_pin.sym} 940 620 0 0 {name=l197 sig_type=std_logic lab=k2b}
C {devices/lab_pin.sym} 1060 580 0 0 {name=l198 sig_type=std_logic lab=du0}
C {devices/lab_pin.sym} 1000 550 0 0 {name=l199 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 650 0 0 {name=l200 sig_type=std_logic lab=vss}
C {demux4/demux4_latch.sym} 1200 600 0 0 {name=x21}
C {devices/lab_pin.sym} 1140 580 0 0 {name=l201 sig_type=std_logic lab=dp1}
C {devices/lab_pin.sym} 1140 600 0 0 {name=l202 sig_type=std_logic lab=k2i}
C {devices/lab_pin.sym} 1140 620 0 0 {name=l203 sig_type=std_logic lab=k2b}
C {devices/lab_pin.sym} 1260 580 0 0 {name=l204 sig_type=std_logic lab=du1}
C {devices/lab_pin.sym} 1200 550 0 0 {name=l205 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 650 0 0 {name=l206 sig_type=std_logic lab=vss}
C {demux4/demux4_latch.sym} 1400 600 0 0 {name=x22}
C {devices/lab_pin.sym} 1340 580 0 0 {name=l207 sig_type=std_logic lab=du0}
C {devices/lab_pin.sym} 1340 600 0 0 {name=l208 sig_type=std_logic lab=g2b}
C {devices/lab_pin.sym} 1340 620 0 0 {name=l209 sig_type=std_logic lab=g2i}
C {devices/lab_pin.sym} 1460 580 0 0 {name=l210 sig_type=std_logic lab=q0}
C {devices/lab_pin.sym} 1400 550 0 0 {name=l211 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1400 650 0 0 {name=l212 sig_type=std_logic lab=vss}
T {output latches, open while ck2g is low} 1350 670 0 0 0.15 0.15 {}
C {demux4/demux4_latch.sym} 1600 600 0 0 {name=x23}
C {devices/lab_pin.sym} 1540 580 0 0 {name=l213 sig_type=std_logic lab=du1}
C {devices/lab_pin.sym} 1540 600 0 0 {name=l214 sig_type=std_logic lab=g2b}
C {devices/lab_pin.sym} 1540 620 0 0 {name=l215 sig_type=std_logic lab=g2i}
C {devices/lab_pin.sym} 1660 580 0 0 {name=l216 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1600 550 0 0 {name=l217 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1600 650 0 0 {name=l218 sig_type=std_logic lab=vss}
C {demux4/demux4_latch.sym} 1800 600 0 0 {name=x24}
C {devices/lab_pin.sym} 1740 580 0 0 {name=l219 sig_type=std_logic lab=du2}
C {devices/lab_pin.sym} 1740 600 0 0 {name=l220 sig_type=std_logic lab=g2b}
C {devices/lab_pin.sym} 1740 620 0 0 {name=l221 sig_type=std_logic lab=g2i}
C {devices/lab_pin.sym} 1860 580 0 0 {name=l222 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1800 550 0 0 {name=l223 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 650 0 0 {name=l224 sig_type=std_logic lab=vss}
C {demux4/demux4_latch.sym} 2000 600 0 0 {name=x25}
C {devices/lab_pin.sym} 1940 580 0 0 {name=l225 sig_type=std_logic lab=du3}
C {devices/lab_pin.sym} 1940 600 0 0 {name=l226 sig_type=std_logic lab=g2b}
C {devices/lab_pin.sym} 1940 620 0 0 {name=l227 sig_type=std_logic lab=g2i}
C {devices/lab_pin.sym} 2060 580 0 0 {name=l228 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 2000 550 0 0 {name=l229 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2000 650 0 0 {name=l230 sig_type=std_logic lab=vss}
C {asap7/pmos_lvt.sym} 2200 600 0 0 {name=MP11 l=20n nfin=2}
C {devices/lab_pin.sym} 2220 570 0 0 {name=l231 sig_type=std_logic lab=eib}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l232 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 2220 630 0 0 {name=l233 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 600 0 0 {name=l234 sig_type=std_logic lab=vdd}
T {nfin 2: input buffer, adds hold margin for a fast slicer} 2240 640 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 2400 600 0 0 {name=MN11 l=20n nfin=2}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l235 sig_type=std_logic lab=eib}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l236 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l237 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l238 sig_type=std_logic lab=vss}
C {asap7/pmos_lvt.sym} 2600 600 0 0 {name=MP12 l=20n nfin=2}
C {devices/lab_pin.sym} 2620 570 0 0 {name=l239 sig_type=std_logic lab=ei}
C {devices/lab_pin.sym} 2580 600 0 0 {name=l240 sig_type=std_logic lab=eib}
C {devices/lab_pin.sym} 2620 630 0 0 {name=l241 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2620 600 0 0 {name=l242 sig_type=std_logic lab=vdd}
C {asap7/nmos_lvt.sym} 400 800 0 0 {name=MN12 l=20n nfin=2}
C {devices/lab_pin.sym} 420 770 0 0 {name=l243 sig_type=std_logic lab=ei}
C {devices/lab_pin.sym} 380 800 0 0 {name=l244 sig_type=std_logic lab=eib}
C {devices/lab_pin.sym} 420 830 0 0 {name=l245 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 800 0 0 {name=l246 sig_type=std_logic lab=vss}
C {demux4/demux4_latch.sym} 600 800 0 0 {name=x26}
C {devices/lab_pin.sym} 540 780 0 0 {name=l247 sig_type=std_logic lab=ei}
C {devices/lab_pin.sym} 540 800 0 0 {name=l248 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 540 820 0 0 {name=l249 sig_type=std_logic lab=ci}
C {devices/lab_pin.sym} 660 780 0 0 {name=l250 sig_type=std_logic lab=exm}
C {devices/lab_pin.sym} 600 750 0 0 {name=l251 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 850 0 0 {name=l252 sig_type=std_logic lab=vss}
T {front flop on the rising edge of the own phase} 550 870 0 0 0.15 0.15 {}
C {demux4/demux4_latch.sym} 800 800 0 0 {name=x27}
C {devices/lab_pin.sym} 740 780 0 0 {name=l253 sig_type=std_logic lab=exm}
C {devices/lab_pin.sym} 740 800 0 0 {name=l254 sig_type=std_logic lab=ci}
C {devices/lab_pin.sym} 740 820 0 0 {name=l255 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 860 780 0 0 {name=l256 sig_type=std_logic lab=ex}
C {devices/lab_pin.sym} 800 750 0 0 {name=l257 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 850 0 0 {name=l258 sig_type=std_logic lab=vss}
C {demux4/demux4_latch.sym} 1000 800 0 0 {name=x28}
C {devices/lab_pin.sym} 940 780 0 0 {name=l259 sig_type=std_logic lab=ex}
C {devices/lab_pin.sym} 940 800 0 0 {name=l260 sig_type=std_logic lab=k4b}
C {devices/lab_pin.sym} 940 820 0 0 {name=l261 sig_type=std_logic lab=k4i}
C {devices/lab_pin.sym} 1060 780 0 0 {name=l262 sig_type=std_logic lab=eam}
C {devices/lab_pin.sym} 1000 750 0 0 {name=l263 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 850 0 0 {name=l264 sig_type=std_logic lab=vss}
T {1:2 on both edges of the local ck4} 950 870 0 0 0.15 0.15 {}
C {demux4/demux4_latch.sym} 1200 800 0 0 {name=x29}
C {devices/lab_pin.sym} 1140 780 0 0 {name=l265 sig_type=std_logic lab=eam}
C {devices/lab_pin.sym} 1140 800 0 0 {name=l266 sig_type=std_logic lab=k4i}
C {devices/lab_pin.sym} 1140 820 0 0 {name=l267 sig_type=std_logic lab=k4b}
C {devices/lab_pin.sym} 1260 780 0 0 {name=l268 sig_type=std_logic lab=ea}
C {devices/lab_pin.sym} 1200 750 0 0 {name=l269 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 850 0 0 {name=l270 sig_type=std_logic lab=vss}
C {demux4/demux4_latch.sym} 1400 800 0 0 {name=x30}
C {devices/lab_pin.sym} 1340 780 0 0 {name=l271 sig_type=std_logic lab=ex}
C {devices/lab_pin.sym} 1340 800 0 0 {name=l272 sig_type=std_logic lab=k4i}
C {devices/lab_pin.sym} 1340 820 0 0 {name=l273 sig_type=std_logic lab=k4b}
C {devices/lab_pin.sym} 1460 780 0 0 {name=l274 sig_type=std_logic lab=ebm}
C {devices/lab_pin.sym} 1400 750 0 0 {name=l275 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1400 850 0 0 {name=l276 sig_type=std_logic lab=vss}
C {demux4/demux4_latch.sym} 1600 800 0 0 {name=x31}
C {devices/lab_pin.sym} 1540 780 0 0 {name=l277 sig_type=std_logic lab=ebm}
C {devices/lab_pin.sym} 1540 800 0 0 {name=l278 sig_type=std_logic lab=k4b}
C {devices/lab_pin.sym} 1540 820 0 0 {name=l279 sig_type=std_logic lab=k4i}
C {devices/lab_pin.sym} 1660 780 0 0 {name=l280 sig_type=std_logic lab=eb0}
C {devices/lab_pin.sym} 1600 750 0 0 {name=l281 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1600 850 0 0 {name=l282 sig_type=std_logic lab=vss}
C {demux4/demux4_latch.sym} 1800 800 0 0 {name=x32}
C {devices/lab_pin.sym} 1740 780 0 0 {name=l283 sig_type=std_logic lab=eb0}
C {devices/lab_pin.sym} 1740 800 0 0 {name=l284 sig_type=std_logic lab=k4i}
C {devices/lab_pin.sym} 1740 820 0 0 {name=l285 sig_type=std_logic lab=k4b}
C {devices/lab_pin.sym} 1860 780 0 0 {name=l286 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 1800 750 0 0 {name=l287 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 850 0 0 {name=l288 sig_type=std_logic lab=vss}
C {demux4/demux4_latch.sym} 2000 800 0 0 {name=x33}
C {devices/lab_pin.sym} 1940 780 0 0 {name=l289 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 1940 800 0 0 {name=l290 sig_type=std_logic lab=k2i}
C {devices/lab_pin.sym} 1940 820 0 0 {name=l291 sig_type=std_logic lab=k2b}
C {devices/lab_pin.sym} 2060 780 0 0 {name=l292 sig_type=std_logic lab=ep0m}
C {devices/lab_pin.sym} 2000 750 0 0 {name=l293 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2000 850 0 0 {name=l294 sig_type=std_logic lab=vss}
T {1:2 on both edges of the local ck2g} 1950 870 0 0 0.15 0.15 {}
C {demux4/demux4_latch.sym} 2200 800 0 0 {name=x34}
C {devices/lab_pin.sym} 2140 780 0 0 {name=l295 sig_type=std_logic lab=ep0m}
C {devices/lab_pin.sym} 2140 800 0 0 {name=l296 sig_type=std_logic lab=k2b}
C {devices/lab_pin.sym} 2140 820 0 0 {name=l297 sig_type=std_logic lab=k2i}
C {devices/lab_pin.sym} 2260 780 0 0 {name=l298 sig_type=std_logic lab=ep0}
C {devices/lab_pin.sym} 2200 750 0 0 {name=l299 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2200 850 0 0 {name=l300 sig_type=std_logic lab=vss}
C {demux4/demux4_latch.sym} 2400 800 0 0 {name=x35}
C {devices/lab_pin.sym} 2340 780 0 0 {name=l301 sig_type=std_logic lab=ea}
C {devices/lab_pin.sym} 2340 800 0 0 {name=l302 sig_type=std_logic lab=k2i}
C {devices/lab_pin.sym} 2340 820 0 0 {name=l303 sig_type=std_logic lab=k2b}
C {devices/lab_pin.sym} 2460 780 0 0 {name=l304 sig_type=std_logic lab=ep1m}
C {devices/lab_pin.sym} 2400 750 0 0 {name=l305 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2400 850 0 0 {name=l306 sig_type=std_logic lab=vss}
C {demux4/demux4_latch.sym} 2600 800 0 0 {name=x36}
C {devices/lab_pin.sym} 2540 780 0 0 {name=l307 sig_type=std_logic lab=ep1m}
C {devices/lab_pin.sym} 2540 800 0 0 {name=l308 sig_type=std_logic lab=k2b}
C {devices/lab_pin.sym} 2540 820 0 0 {name=l309 sig_type=std_logic lab=k2i}
C {devices/lab_pin.sym} 2660 780 0 0 {name=l310 sig_type=std_logic lab=ep1}
C {devices/lab_pin.sym} 2600 750 0 0 {name=l311 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2600 850 0 0 {name=l312 sig_type=std_logic lab=vss}
C {demux4/demux4_latch.sym} 400 1000 0 0 {name=x37}
C {devices/lab_pin.sym} 340 980 0 0 {name=l313 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 340 1000 0 0 {name=l314 sig_type=std_logic lab=k2b}
C {devices/lab_pin.sym} 340 1020 0 0 {name=l315 sig_type=std_logic lab=k2i}
C {devices/lab_pin.sym} 460 980 0 0 {name=l316 sig_type=std_logic lab=ep2m}
C {devices/lab_pin.sym} 400 950 0 0 {name=l317 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 1050 0 0 {name=l318 sig_type=std_logic lab=vss}
C {demux4/demux4_latch.sym} 600 1000 0 0 {name=x38}
C {devices/lab_pin.sym} 540 980 0 0 {name=l319 sig_type=std_logic lab=ep2m}
C {devices/lab_pin.sym} 540 1000 0 0 {name=l320 sig_type=std_logic lab=k2i}
C {devices/lab_pin.sym} 540 1020 0 0 {name=l321 sig_type=std_logic lab=k2b}
C {devices/lab_pin.sym} 660 980 0 0 {name=l322 sig_type=std_logic lab=eu2}
C {devices/lab_pin.sym} 600 950 0 0 {name=l323 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 1050 0 0 {name=l324 sig_type=std_logic lab=vss}
C {demux4/demux4_latch.sym} 800 1000 0 0 {name=x39}
C {devices/lab_pin.sym} 740 980 0 0 {name=l325 sig_type=std_logic lab=ea}
C {devices/lab_pin.sym} 740 1000 0 0 {name=l326 sig_type=std_logic lab=k2b}
C {devices/lab_pin.sym} 740 1020 0 0 {name=l327 sig_type=std_logic lab=k2i}
C {devices/lab_pin.sym} 860 980 0 0 {name=l328 sig_type=std_logic lab=ep3m}
C {devices/lab_pin.sym} 800 950 0 0 {name=l329 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 1050 0 0 {name=l330 sig_type=std_logic lab=vss}
C {demux4/demux4_latch.sym} 1000 1000 0 0 {name=x40}
C {devices/lab_pin.sym} 940 980 0 0 {name=l331 sig_type=std_logic lab=ep3m}
C {devices/lab_pin.sym} 940 1000 0 0 {name=l332 sig_type=std_logic lab=k2i}
C {devices/lab_pin.sym} 940 1020 0 0 {name=l333 sig_type=std_logic lab=k2b}
C {devices/lab_pin.sym} 1060 980 0 0 {name=l334 sig_type=std_logic lab=eu3}
C {devices/lab_pin.sym} 1000 950 0 0 {name=l335 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 1050 0 0 {name=l336 sig_type=std_logic lab=vss}
C {demux4/demux4_latch.sym} 1200 1000 0 0 {name=x41}
C {devices/lab_pin.sym} 1140 980 0 0 {name=l337 sig_type=std_logic lab=ep0}
C {devices/lab_pin.sym} 1140 1000 0 0 {name=l338 sig_type=std_logic lab=k2i}
C {devices/lab_pin.sym} 1140 1020 0 0 {name=l339 sig_type=std_logic lab=k2b}
C {devices/lab_pin.sym} 1260 980 0 0 {name=l340 sig_type=std_logic lab=eu0}
C {devices/lab_pin.sym} 1200 950 0 0 {name=l341 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 1050 0 0 {name=l342 sig_type=std_logic lab=vss}
C {demux4/demux4_latch.sym} 1400 1000 0 0 {name=x42}
C {devices/lab_pin.sym} 1340 980 0 0 {name=l343 sig_type=std_logic lab=ep1}
C {devices/lab_pin.sym} 1340 1000 0 0 {name=l344 sig_type=std_logic lab=k2i}
C {devices/lab_pin.sym} 1340 1020 0 0 {name=l345 sig_type=std_logic lab=k2b}
C {devices/lab_pin.sym} 1460 980 0 0 {name=l346 sig_type=std_logic lab=eu1}
C {devices/lab_pin.sym} 1400 950 0 0 {name=l347 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1400 1050 0 0 {name=l348 sig_type=std_logic lab=vss}
C {demux4/demux4_latch.sym} 1600 1000 0 0 {name=x43}
C {devices/lab_pin.sym} 1540 980 0 0 {name=l349 sig_type=std_logic lab=eu0}
C {devices/lab_pin.sym} 1540 1000 0 0 {name=l350 sig_type=std_logic lab=g2b}
C {devices/lab_pin.sym} 1540 1020 0 0 {name=l351 sig_type=std_logic lab=g2i}
C {devices/lab_pin.sym} 1660 980 0 0 {name=l352 sig_type=std_logic lab=eq0}
C {devices/lab_pin.sym} 1600 950 0 0 {name=l353 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1600 1050 0 0 {name=l354 sig_type=std_logic lab=vss}
T {output latches, open while ck2g is low} 1550 1070 0 0 0.15 0.15 {}
C {demux4/demux4_latch.sym} 1800 1000 0 0 {name=x44}
C {devices/lab_pin.sym} 1740 980 0 0 {name=l355 sig_type=std_logic lab=eu1}
C {devices/lab_pin.sym} 1740 1000 0 0 {name=l356 sig_type=std_logic lab=g2b}
C {devices/lab_pin.sym} 1740 1020 0 0 {name=l357 sig_type=std_logic lab=g2i}
C {devices/lab_pin.sym} 1860 980 0 0 {name=l358 sig_type=std_logic lab=eq1}
C {devices/lab_pin.sym} 1800 950 0 0 {name=l359 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 1050 0 0 {name=l360 sig_type=std_logic lab=vss}
C {demux4/demux4_latch.sym} 2000 1000 0 0 {name=x45}
C {devices/lab_pin.sym} 1940 980 0 0 {name=l361 sig_type=std_logic lab=eu2}
C {devices/lab_pin.sym} 1940 1000 0 0 {name=l362 sig_type=std_logic lab=g2b}
C {devices/lab_pin.sym} 1940 1020 0 0 {name=l363 sig_type=std_logic lab=g2i}
C {devices/lab_pin.sym} 2060 980 0 0 {name=l364 sig_type=std_logic lab=eq2}
C {devices/lab_pin.sym} 2000 950 0 0 {name=l365 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2000 1050 0 0 {name=l366 sig_type=std_logic lab=vss}
C {demux4/demux4_latch.sym} 2200 1000 0 0 {name=x46}
C {devices/lab_pin.sym} 2140 980 0 0 {name=l367 sig_type=std_logic lab=eu3}
C {devices/lab_pin.sym} 2140 1000 0 0 {name=l368 sig_type=std_logic lab=g2b}
C {devices/lab_pin.sym} 2140 1020 0 0 {name=l369 sig_type=std_logic lab=g2i}
C {devices/lab_pin.sym} 2260 980 0 0 {name=l370 sig_type=std_logic lab=eq3}
C {devices/lab_pin.sym} 2200 950 0 0 {name=l371 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2200 1050 0 0 {name=l372 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2400 1000 0 0 {name=C1 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 2400 970 0 0 {name=l373 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 2400 1030 0 0 {name=l374 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2600 1000 0 0 {name=C2 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 2600 970 0 0 {name=l375 sig_type=std_logic lab=ci}
C {devices/lab_pin.sym} 2600 1030 0 0 {name=l376 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 1200 0 0 {name=C3 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l377 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l378 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 1200 0 0 {name=C4 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 600 1170 0 0 {name=l379 sig_type=std_logic lab=dam}
C {devices/lab_pin.sym} 600 1230 0 0 {name=l380 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 1200 0 0 {name=C5 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l381 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l382 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1000 1200 0 0 {name=C6 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 1000 1170 0 0 {name=l383 sig_type=std_logic lab=db0}
C {devices/lab_pin.sym} 1000 1230 0 0 {name=l384 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 1200 0 0 {name=C7 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l385 sig_type=std_logic lab=dbm}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l386 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1400 1200 0 0 {name=C8 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 1400 1170 0 0 {name=l387 sig_type=std_logic lab=di}
C {devices/lab_pin.sym} 1400 1230 0 0 {name=l388 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 1200 0 0 {name=C9 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 1600 1170 0 0 {name=l389 sig_type=std_logic lab=dib}
C {devices/lab_pin.sym} 1600 1230 0 0 {name=l390 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1800 1200 0 0 {name=C10 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 1800 1170 0 0 {name=l391 sig_type=std_logic lab=dp0}
C {devices/lab_pin.sym} 1800 1230 0 0 {name=l392 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2000 1200 0 0 {name=C11 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 2000 1170 0 0 {name=l393 sig_type=std_logic lab=dp0m}
C {devices/lab_pin.sym} 2000 1230 0 0 {name=l394 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2200 1200 0 0 {name=C12 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 2200 1170 0 0 {name=l395 sig_type=std_logic lab=dp1}
C {devices/lab_pin.sym} 2200 1230 0 0 {name=l396 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2400 1200 0 0 {name=C13 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 2400 1170 0 0 {name=l397 sig_type=std_logic lab=dp1m}
C {devices/lab_pin.sym} 2400 1230 0 0 {name=l398 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2600 1200 0 0 {name=C14 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 2600 1170 0 0 {name=l399 sig_type=std_logic lab=dp2m}
C {devices/lab_pin.sym} 2600 1230 0 0 {name=l400 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 1400 0 0 {name=C15 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 400 1370 0 0 {name=l401 sig_type=std_logic lab=dp3m}
C {devices/lab_pin.sym} 400 1430 0 0 {name=l402 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 1400 0 0 {name=C16 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 600 1370 0 0 {name=l403 sig_type=std_logic lab=du0}
C {devices/lab_pin.sym} 600 1430 0 0 {name=l404 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 1400 0 0 {name=C17 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 800 1370 0 0 {name=l405 sig_type=std_logic lab=du1}
C {devices/lab_pin.sym} 800 1430 0 0 {name=l406 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1000 1400 0 0 {name=C18 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 1000 1370 0 0 {name=l407 sig_type=std_logic lab=du2}
C {devices/lab_pin.sym} 1000 1430 0 0 {name=l408 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 1400 0 0 {name=C19 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 1200 1370 0 0 {name=l409 sig_type=std_logic lab=du3}
C {devices/lab_pin.sym} 1200 1430 0 0 {name=l410 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1400 1400 0 0 {name=C20 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 1400 1370 0 0 {name=l411 sig_type=std_logic lab=dx}
C {devices/lab_pin.sym} 1400 1430 0 0 {name=l412 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 1400 0 0 {name=C21 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 1600 1370 0 0 {name=l413 sig_type=std_logic lab=dxm}
C {devices/lab_pin.sym} 1600 1430 0 0 {name=l414 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1800 1400 0 0 {name=C22 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 1800 1370 0 0 {name=l415 sig_type=std_logic lab=ea}
C {devices/lab_pin.sym} 1800 1430 0 0 {name=l416 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2000 1400 0 0 {name=C23 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 2000 1370 0 0 {name=l417 sig_type=std_logic lab=eam}
C {devices/lab_pin.sym} 2000 1430 0 0 {name=l418 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2200 1400 0 0 {name=C24 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 2200 1370 0 0 {name=l419 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 2200 1430 0 0 {name=l420 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2400 1400 0 0 {name=C25 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 2400 1370 0 0 {name=l421 sig_type=std_logic lab=eb0}
C {devices/lab_pin.sym} 2400 1430 0 0 {name=l422 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2600 1400 0 0 {name=C26 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 2600 1370 0 0 {name=l423 sig_type=std_logic lab=ebm}
C {devices/lab_pin.sym} 2600 1430 0 0 {name=l424 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 1600 0 0 {name=C27 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 400 1570 0 0 {name=l425 sig_type=std_logic lab=ei}
C {devices/lab_pin.sym} 400 1630 0 0 {name=l426 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 1600 0 0 {name=C28 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 600 1570 0 0 {name=l427 sig_type=std_logic lab=eib}
C {devices/lab_pin.sym} 600 1630 0 0 {name=l428 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 1600 0 0 {name=C29 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 800 1570 0 0 {name=l429 sig_type=std_logic lab=ep0}
C {devices/lab_pin.sym} 800 1630 0 0 {name=l430 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1000 1600 0 0 {name=C30 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 1000 1570 0 0 {name=l431 sig_type=std_logic lab=ep0m}
C {devices/lab_pin.sym} 1000 1630 0 0 {name=l432 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 1600 0 0 {name=C31 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 1200 1570 0 0 {name=l433 sig_type=std_logic lab=ep1}
C {devices/lab_pin.sym} 1200 1630 0 0 {name=l434 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1400 1600 0 0 {name=C32 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 1400 1570 0 0 {name=l435 sig_type=std_logic lab=ep1m}
C {devices/lab_pin.sym} 1400 1630 0 0 {name=l436 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 1600 0 0 {name=C33 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 1600 1570 0 0 {name=l437 sig_type=std_logic lab=ep2m}
C {devices/lab_pin.sym} 1600 1630 0 0 {name=l438 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1800 1600 0 0 {name=C34 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 1800 1570 0 0 {name=l439 sig_type=std_logic lab=ep3m}
C {devices/lab_pin.sym} 1800 1630 0 0 {name=l440 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2000 1600 0 0 {name=C35 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 2000 1570 0 0 {name=l441 sig_type=std_logic lab=eu0}
C {devices/lab_pin.sym} 2000 1630 0 0 {name=l442 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2200 1600 0 0 {name=C36 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 2200 1570 0 0 {name=l443 sig_type=std_logic lab=eu1}
C {devices/lab_pin.sym} 2200 1630 0 0 {name=l444 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2400 1600 0 0 {name=C37 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 2400 1570 0 0 {name=l445 sig_type=std_logic lab=eu2}
C {devices/lab_pin.sym} 2400 1630 0 0 {name=l446 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2600 1600 0 0 {name=C38 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 2600 1570 0 0 {name=l447 sig_type=std_logic lab=eu3}
C {devices/lab_pin.sym} 2600 1630 0 0 {name=l448 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 1800 0 0 {name=C39 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 400 1770 0 0 {name=l449 sig_type=std_logic lab=ex}
C {devices/lab_pin.sym} 400 1830 0 0 {name=l450 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 1800 0 0 {name=C40 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 600 1770 0 0 {name=l451 sig_type=std_logic lab=exm}
C {devices/lab_pin.sym} 600 1830 0 0 {name=l452 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 1800 0 0 {name=C41 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 800 1770 0 0 {name=l453 sig_type=std_logic lab=g2b}
C {devices/lab_pin.sym} 800 1830 0 0 {name=l454 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1000 1800 0 0 {name=C42 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 1000 1770 0 0 {name=l455 sig_type=std_logic lab=g2i}
C {devices/lab_pin.sym} 1000 1830 0 0 {name=l456 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 1800 0 0 {name=C43 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 1200 1770 0 0 {name=l457 sig_type=std_logic lab=k2}
C {devices/lab_pin.sym} 1200 1830 0 0 {name=l458 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1400 1800 0 0 {name=C44 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 1400 1770 0 0 {name=l459 sig_type=std_logic lab=k2b}
C {devices/lab_pin.sym} 1400 1830 0 0 {name=l460 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 1800 0 0 {name=C45 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 1600 1770 0 0 {name=l461 sig_type=std_logic lab=k2i}
C {devices/lab_pin.sym} 1600 1830 0 0 {name=l462 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1800 1800 0 0 {name=C46 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 1800 1770 0 0 {name=l463 sig_type=std_logic lab=k4}
C {devices/lab_pin.sym} 1800 1830 0 0 {name=l464 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2000 1800 0 0 {name=C47 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 2000 1770 0 0 {name=l465 sig_type=std_logic lab=k4b}
C {devices/lab_pin.sym} 2000 1830 0 0 {name=l466 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2200 1800 0 0 {name=C48 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 2200 1770 0 0 {name=l467 sig_type=std_logic lab=k4i}
C {devices/lab_pin.sym} 2200 1830 0 0 {name=l468 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2400 1800 0 0 {name=C49 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 2400 1770 0 0 {name=l469 sig_type=std_logic lab=r2m}
C {devices/lab_pin.sym} 2400 1830 0 0 {name=l470 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2600 1800 0 0 {name=C50 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 2600 1770 0 0 {name=l471 sig_type=std_logic lab=r4m}
C {devices/lab_pin.sym} 2600 1830 0 0 {name=l472 sig_type=std_logic lab=vss}
