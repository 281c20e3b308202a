v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=b0}
C {devices/ipin.sym} -400 20 0 0 {name=p2 lab=b1}
C {devices/ipin.sym} -400 40 0 0 {name=p3 lab=b2}
C {devices/ipin.sym} -400 60 0 0 {name=p4 lab=b3}
C {devices/ipin.sym} -400 80 0 0 {name=p5 lab=b4}
C {devices/ipin.sym} -400 100 0 0 {name=p6 lab=iref}
C {devices/opin.sym} -400 120 0 0 {name=p7 lab=thp}
C {devices/opin.sym} -400 140 0 0 {name=p8 lab=thn}
C {devices/iopin.sym} -400 160 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 180 0 0 {name=p10 lab=vss}
C {asap7/nmos_lvt.sym} 0 0 0 0 {name=M1 l=20n nfin=5}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {nfin 5: 4 uA a fin, upper half of a stacked diode} 40 40 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 400 0 0 0 {name=M2 l=20n nfin=5}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {nfin 5: stacking doubles L for output resistance} 440 40 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 800 0 0 0 {name=M3 l=20n nfin=31}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=stackc}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {nfin 31: fixed 31 units on thn, so code 0 is zero} 840 40 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1200 0 0 0 {name=M4 l=20n nfin=31}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=sinkc}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=stackc}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {nfin 31: stacked half} 1240 40 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1600 0 0 0 {name=M5 l=20n nfin=15}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 sig_type=std_logic lab=thn}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l19 sig_type=std_logic lab=sinkc}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {nfin 15: steers to thn, 8 uA a fin or less} 1640 40 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 2000 0 0 0 {name=M6 l=20n nfin=1}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l21 sig_type=std_logic lab=stack0}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {nfin 1: weight of b0} 2040 40 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 200 0 0 {name=M7 l=20n nfin=1}
C {devices/lab_pin.sym} 20 170 0 0 {name=l25 sig_type=std_logic lab=sink0}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 230 0 0 {name=l27 sig_type=std_logic lab=stack0}
C {devices/lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=vss}
T {nfin 1: stacked half} 40 240 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 400 200 0 0 {name=M8 l=20n nfin=1}
C {devices/lab_pin.sym} 420 170 0 0 {name=l29 sig_type=std_logic lab=thn}
C {devices/lab_pin.sym} 380 200 0 0 {name=l30 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 420 230 0 0 {name=l31 sig_type=std_logic lab=sink0}
C {devices/lab_pin.sym} 420 200 0 0 {name=l32 sig_type=std_logic lab=vss}
T {nfin 1: steers to thn, 8 uA a fin or less} 440 240 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 800 200 0 0 {name=M9 l=20n nfin=1}
C {devices/lab_pin.sym} 820 170 0 0 {name=l33 sig_type=std_logic lab=thp}
C {devices/lab_pin.sym} 780 200 0 0 {name=l34 sig_type=std_logic lab=bb0}
C {devices/lab_pin.sym} 820 230 0 0 {name=l35 sig_type=std_logic lab=sink0}
C {devices/lab_pin.sym} 820 200 0 0 {name=l36 sig_type=std_logic lab=vss}
T {nfin 1: steers to thp, constant CM} 840 240 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1200 200 0 0 {name=M10 l=20n nfin=2}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l37 sig_type=std_logic lab=stack1}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l38 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l40 sig_type=std_logic lab=vss}
T {nfin 2: weight of b1} 1240 240 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1600 200 0 0 {name=M11 l=20n nfin=2}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l41 sig_type=std_logic lab=sink1}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l42 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l43 sig_type=std_logic lab=stack1}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l44 sig_type=std_logic lab=vss}
T {nfin 2: stacked half} 1640 240 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 2000 200 0 0 {name=M12 l=20n nfin=1}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l45 sig_type=std_logic lab=thn}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l46 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l47 sig_type=std_logic lab=sink1}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l48 sig_type=std_logic lab=vss}
T {nfin 1: steers to thn, 8 uA a fin or less} 2040 240 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 400 0 0 {name=M13 l=20n nfin=1}
C {devices/lab_pin.sym} 20 370 0 0 {name=l49 sig_type=std_logic lab=thp}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=bb1}
C {devices/lab_pin.sym} 20 430 0 0 {name=l51 sig_type=std_logic lab=sink1}
C {devices/lab_pin.sym} 20 400 0 0 {name=l52 sig_type=std_logic lab=vss}
T {nfin 1: steers to thp, constant CM} 40 440 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 400 400 0 0 {name=M14 l=20n nfin=4}
C {devices/lab_pin.sym} 420 370 0 0 {name=l53 sig_type=std_logic lab=stack2}
C {devices/lab_pin.sym} 380 400 0 0 {name=l54 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 420 430 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 400 0 0 {name=l56 sig_type=std_logic lab=vss}
T {nfin 4: weight of b2} 440 440 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 800 400 0 0 {name=M15 l=20n nfin=4}
C {devices/lab_pin.sym} 820 370 0 0 {name=l57 sig_type=std_logic lab=sink2}
C {devices/lab_pin.sym} 780 400 0 0 {name=l58 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 820 430 0 0 {name=l59 sig_type=std_logic lab=stack2}
C {devices/lab_pin.sym} 820 400 0 0 {name=l60 sig_type=std_logic lab=vss}
T {nfin 4: stacked half} 840 440 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1200 400 0 0 {name=M16 l=20n nfin=2}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l61 sig_type=std_logic lab=thn}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l62 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l63 sig_type=std_logic lab=sink2}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l64 sig_type=std_logic lab=vss}
T {nfin 2: steers to thn, 8 uA a fin or less} 1240 440 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1600 400 0 0 {name=M17 l=20n nfin=2}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l65 sig_type=std_logic lab=thp}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l66 sig_type=std_logic lab=bb2}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l67 sig_type=std_logic lab=sink2}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l68 sig_type=std_logic lab=vss}
T {nfin 2: steers to thp, constant CM} 1640 440 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 2000 400 0 0 {name=M18 l=20n nfin=8}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l69 sig_type=std_logic lab=stacks1}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l70 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l72 sig_type=std_logic lab=vss}
T {nfin 8: thermometer segment 1 of b3, b4} 2040 440 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 600 0 0 {name=M19 l=20n nfin=8}
C {devices/lab_pin.sym} 20 570 0 0 {name=l73 sig_type=std_logic lab=sinks1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l74 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 630 0 0 {name=l75 sig_type=std_logic lab=stacks1}
C {devices/lab_pin.sym} 20 600 0 0 {name=l76 sig_type=std_logic lab=vss}
T {nfin 8: stacked half} 40 640 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 400 600 0 0 {name=M20 l=20n nfin=4}
C {devices/lab_pin.sym} 420 570 0 0 {name=l77 sig_type=std_logic lab=thn}
C {devices/lab_pin.sym} 380 600 0 0 {name=l78 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 420 630 0 0 {name=l79 sig_type=std_logic lab=sinks1}
C {devices/lab_pin.sym} 420 600 0 0 {name=l80 sig_type=std_logic lab=vss}
T {nfin 4: steers to thn, 8 uA a fin or less} 440 640 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 800 600 0 0 {name=M21 l=20n nfin=4}
C {devices/lab_pin.sym} 820 570 0 0 {name=l81 sig_type=std_logic lab=thp}
C {devices/lab_pin.sym} 780 600 0 0 {name=l82 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 820 630 0 0 {name=l83 sig_type=std_logic lab=sinks1}
C {devices/lab_pin.sym} 820 600 0 0 {name=l84 sig_type=std_logic lab=vss}
T {nfin 4: steers to thp, constant CM} 840 640 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1200 600 0 0 {name=M22 l=20n nfin=8}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l85 sig_type=std_logic lab=stacks2}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l86 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l88 sig_type=std_logic lab=vss}
T {nfin 8: thermometer segment 2 of b3, b4} 1240 640 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1600 600 0 0 {name=M23 l=20n nfin=8}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l89 sig_type=std_logic lab=sinks2}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l90 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l91 sig_type=std_logic lab=stacks2}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l92 sig_type=std_logic lab=vss}
T {nfin 8: stacked half} 1640 640 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 2000 600 0 0 {name=M24 l=20n nfin=4}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l93 sig_type=std_logic lab=thn}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l94 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l95 sig_type=std_logic lab=sinks2}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l96 sig_type=std_logic lab=vss}
T {nfin 4: steers to thn, 8 uA a fin or less} 2040 640 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 800 0 0 {name=M25 l=20n nfin=4}
C {devices/lab_pin.sym} 20 770 0 0 {name=l97 sig_type=std_logic lab=thp}
C {devices/lab_pin.sym} -20 800 0 0 {name=l98 sig_type=std_logic lab=bb4}
C {devices/lab_pin.sym} 20 830 0 0 {name=l99 sig_type=std_logic lab=sinks2}
C {devices/lab_pin.sym} 20 800 0 0 {name=l100 sig_type=std_logic lab=vss}
T {nfin 4: steers to thp, constant CM} 40 840 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 400 800 0 0 {name=M26 l=20n nfin=8}
C {devices/lab_pin.sym} 420 770 0 0 {name=l101 sig_type=std_logic lab=stacks3}
C {devices/lab_pin.sym} 380 800 0 0 {name=l102 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 420 830 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 800 0 0 {name=l104 sig_type=std_logic lab=vss}
T {nfin 8: thermometer segment 3 of b3, b4} 440 840 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 800 800 0 0 {name=M27 l=20n nfin=8}
C {devices/lab_pin.sym} 820 770 0 0 {name=l105 sig_type=std_logic lab=sinks3}
C {devices/lab_pin.sym} 780 800 0 0 {name=l106 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 820 830 0 0 {name=l107 sig_type=std_logic lab=stacks3}
C {devices/lab_pin.sym} 820 800 0 0 {name=l108 sig_type=std_logic lab=vss}
T {nfin 8: stacked half} 840 840 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1200 800 0 0 {name=M28 l=20n nfin=4}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l109 sig_type=std_logic lab=thn}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l110 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l111 sig_type=std_logic lab=sinks3}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l112 sig_type=std_logic lab=vss}
T {nfin 4: steers to thn, 8 uA a fin or less} 1240 840 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1600 800 0 0 {name=M29 l=20n nfin=4}
C {devices/lab_pin.sym} 1620 770 0 0 {name=l113 sig_type=std_logic lab=thp}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l114 sig_type=std_logic lab=t3b}
C {devices/lab_pin.sym} 1620 830 0 0 {name=l115 sig_type=std_logic lab=sinks3}
C {devices/lab_pin.sym} 1620 800 0 0 {name=l116 sig_type=std_logic lab=vss}
T {nfin 4: steers to thp, constant CM} 1640 840 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 2000 800 0 0 {name=M30 l=20n nfin=1}
C {devices/lab_pin.sym} 2020 770 0 0 {name=l117 sig_type=std_logic lab=bb0}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l118 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 2020 830 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 800 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {nfin 1: inverts b0} 2040 840 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 1000 0 0 {name=M31 l=20n nfin=1}
C {devices/lab_pin.sym} 20 970 0 0 {name=l121 sig_type=std_logic lab=bb0}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l122 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l124 sig_type=std_logic lab=vss}
T {nfin 1: inverts b0} 40 1040 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 400 1000 0 0 {name=M32 l=20n nfin=1}
C {devices/lab_pin.sym} 420 970 0 0 {name=l125 sig_type=std_logic lab=bb1}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l126 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {nfin 1: inverts b1} 440 1040 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 800 1000 0 0 {name=M33 l=20n nfin=1}
C {devices/lab_pin.sym} 820 970 0 0 {name=l129 sig_type=std_logic lab=bb1}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l130 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l132 sig_type=std_logic lab=vss}
T {nfin 1: inverts b1} 840 1040 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1200 1000 0 0 {name=M34 l=20n nfin=1}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l133 sig_type=std_logic lab=bb2}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l134 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l136 sig_type=std_logic lab=vdd}
T {nfin 1: inverts b2} 1240 1040 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1600 1000 0 0 {name=M35 l=20n nfin=1}
C {devices/lab_pin.sym} 1620 970 0 0 {name=l137 sig_type=std_logic lab=bb2}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l138 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1620 1030 0 0 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 1000 0 0 {name=l140 sig_type=std_logic lab=vss}
T {nfin 1: inverts b2} 1640 1040 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 2000 1000 0 0 {name=M36 l=20n nfin=1}
C {devices/lab_pin.sym} 2020 970 0 0 {name=l141 sig_type=std_logic lab=bb4}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l142 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 2020 1030 0 0 {name=l143 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 1000 0 0 {name=l144 sig_type=std_logic lab=vdd}
T {nfin 1: inverts b4} 2040 1040 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 1200 0 0 {name=M37 l=20n nfin=1}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l145 sig_type=std_logic lab=bb4}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l146 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l148 sig_type=std_logic lab=vss}
T {nfin 1: inverts b4} 40 1240 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 400 1200 0 0 {name=M38 l=20n nfin=1}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l149 sig_type=std_logic lab=norstack}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l150 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l151 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l152 sig_type=std_logic lab=vdd}
T {nfin 1: NOR of b3, b4 gives t1b} 440 1240 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 800 1200 0 0 {name=M39 l=20n nfin=1}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l153 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l154 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l155 sig_type=std_logic lab=norstack}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l156 sig_type=std_logic lab=vdd}
T {nfin 1: NOR} 840 1240 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1200 1200 0 0 {name=M40 l=20n nfin=1}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l157 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l158 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l160 sig_type=std_logic lab=vss}
T {nfin 1: NOR} 1240 1240 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1600 1200 0 0 {name=M41 l=20n nfin=1}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l161 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l162 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l163 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l164 sig_type=std_logic lab=vss}
T {nfin 1: NOR} 1640 1240 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 2000 1200 0 0 {name=M42 l=20n nfin=1}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l165 sig_type=std_logic lab=t3b}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l166 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l167 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l168 sig_type=std_logic lab=vdd}
T {nfin 1: NAND of b3, b4 gives t3b} 2040 1240 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 0 1400 0 0 {name=M43 l=20n nfin=1}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l169 sig_type=std_logic lab=t3b}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l170 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l171 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l172 sig_type=std_logic lab=vdd}
T {nfin 1: NAND} 40 1440 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 400 1400 0 0 {name=M44 l=20n nfin=1}
C {devices/lab_pin.sym} 420 1370 0 0 {name=l173 sig_type=std_logic lab=t3b}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l174 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 420 1430 0 0 {name=l175 sig_type=std_logic lab=nandstack}
C {devices/lab_pin.sym} 420 1400 0 0 {name=l176 sig_type=std_logic lab=vss}
T {nfin 1: NAND} 440 1440 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 800 1400 0 0 {name=M45 l=20n nfin=1}
C {devices/lab_pin.sym} 820 1370 0 0 {name=l177 sig_type=std_logic lab=nandstack}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l178 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 820 1430 0 0 {name=l179 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l180 sig_type=std_logic lab=vss}
T {nfin 1: NAND} 840 1440 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1200 1400 0 0 {name=M46 l=20n nfin=1}
C {devices/lab_pin.sym} 1220 1370 0 0 {name=l181 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l182 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 1220 1430 0 0 {name=l183 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 1400 0 0 {name=l184 sig_type=std_logic lab=vdd}
T {nfin 1: t1 = b3 or b4} 1240 1440 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1600 1400 0 0 {name=M47 l=20n nfin=1}
C {devices/lab_pin.sym} 1620 1370 0 0 {name=l185 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1580 1400 0 0 {name=l186 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 1620 1430 0 0 {name=l187 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 1400 0 0 {name=l188 sig_type=std_logic lab=vss}
T {nfin 1: t1 = b3 or b4} 1640 1440 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 2000 1400 0 0 {name=M48 l=20n nfin=1}
C {devices/lab_pin.sym} 2020 1370 0 0 {name=l189 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 1980 1400 0 0 {name=l190 sig_type=std_logic lab=t3b}
C {devices/lab_pin.sym} 2020 1430 0 0 {name=l191 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 1400 0 0 {name=l192 sig_type=std_logic lab=vdd}
T {nfin 1: t3 = b3 and b4} 2040 1440 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 1600 0 0 {name=M49 l=20n nfin=1}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l193 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l194 sig_type=std_logic lab=t3b}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l195 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l196 sig_type=std_logic lab=vss}
T {nfin 1: t3 = b3 and b4} 40 1640 0 0 0.15 0.15 {}
C {devices/res.sym} 400 1600 0 0 {name=R1 value="\{0.375k*rscale\}"}
C {devices/lab_pin.sym} 400 1570 0 0 {name=l197 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 1630 0 0 {name=l198 sig_type=std_logic lab=top}
T {0.375k: sets thp at code 31 near vdd - 0.1 V} 440 1640 0 0 0.15 0.15 {}
C {devices/res.sym} 800 1600 0 0 {name=R2 value="\{2k*rscale\}"}
C {devices/lab_pin.sym} 800 1570 0 0 {name=l199 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 800 1630 0 0 {name=l200 sig_type=std_logic lab=thp}
T {2k: 2 x 31 x 4 uA x 2k across thp, thn, low for kickback} 840 1640 0 0 0.15 0.15 {}
C {devices/res.sym} 1200 1600 0 0 {name=R3 value="\{2k*rscale\}"}
C {devices/lab_pin.sym} 1200 1570 0 0 {name=l201 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1200 1630 0 0 {name=l202 sig_type=std_logic lab=thn}
T {2k: matches R2} 1240 1640 0 0 0.15 0.15 {}
C {devices/capa.sym} 1600 1600 0 0 {name=C1 value="\{50f*cscale\}" m=1}
C {devices/lab_pin.sym} 1600 1570 0 0 {name=l203 sig_type=std_logic lab=thp}
C {devices/lab_pin.sym} 1600 1630 0 0 {name=l204 sig_type=std_logic lab=vss}
T {50 fF: absorbs kickback of the threshold pair} 1640 1640 0 0 0.15 0.15 {}
C {devices/capa.sym} 2000 1600 0 0 {name=C2 value="\{50f*cscale\}" m=1}
C {devices/lab_pin.sym} 2000 1570 0 0 {name=l205 sig_type=std_logic lab=thn}
C {devices/lab_pin.sym} 2000 1630 0 0 {name=l206 sig_type=std_logic lab=vss}
T {50 fF: matches C1} 2040 1640 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 1800 0 0 {name=Cw1 value="\{0.15f*cscale\}" m=1}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l207 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l208 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 1800 0 0 {name=Cw2 value="\{0.15f*cscale\}" m=1}
C {devices/lab_pin.sym} 400 1770 0 0 {name=l209 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 400 1830 0 0 {name=l210 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 1800 0 0 {name=Cw3 value="\{0.15f*cscale\}" m=1}
C {devices/lab_pin.sym} 800 1770 0 0 {name=l211 sig_type=std_logic lab=norstack}
C {devices/lab_pin.sym} 800 1830 0 0 {name=l212 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 1800 0 0 {name=Cw4 value="\{0.15f*cscale\}" m=1}
C {devices/lab_pin.sym} 1200 1770 0 0 {name=l213 sig_type=std_logic lab=nandstack}
C {devices/lab_pin.sym} 1200 1830 0 0 {name=l214 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 1800 0 0 {name=Cw5 value="\{0.15f*cscale\}" m=1}
C {devices/lab_pin.sym} 1600 1770 0 0 {name=l215 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 1600 1830 0 0 {name=l216 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2000 1800 0 0 {name=Cw6 value="\{0.15f*cscale\}" m=1}
C {devices/lab_pin.sym} 2000 1770 0 0 {name=l217 sig_type=std_logic lab=t3b}
C {devices/lab_pin.sym} 2000 1830 0 0 {name=l218 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 2000 0 0 {name=Cw7 value="\{0.15f*cscale\}" m=1}
C {devices/lab_pin.sym} 0 1970 0 0 {name=l219 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 0 2030 0 0 {name=l220 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 2000 0 0 {name=Cw8 value="\{0.15f*cscale\}" m=1}
C {devices/lab_pin.sym} 400 1970 0 0 {name=l221 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 400 2030 0 0 {name=l222 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 2000 0 0 {name=Cw9 value="\{0.15f*cscale\}" m=1}
C {devices/lab_pin.sym} 800 1970 0 0 {name=l223 sig_type=std_logic lab=bb0}
C {devices/lab_pin.sym} 800 2030 0 0 {name=l224 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 2000 0 0 {name=Cw10 value="\{0.15f*cscale\}" m=1}
C {devices/lab_pin.sym} 1200 1970 0 0 {name=l225 sig_type=std_logic lab=bb1}
C {devices/lab_pin.sym} 1200 2030 0 0 {name=l226 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 2000 0 0 {name=Cw11 value="\{0.15f*cscale\}" m=1}
C {devices/lab_pin.sym} 1600 1970 0 0 {name=l227 sig_type=std_logic lab=bb2}
C {devices/lab_pin.sym} 1600 2030 0 0 {name=l228 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2000 2000 0 0 {name=Cw12 value="\{0.15f*cscale\}" m=1}
C {devices/lab_pin.sym} 2000 1970 0 0 {name=l229 sig_type=std_logic lab=bb4}
C {devices/lab_pin.sym} 2000 2030 0 0 {name=l230 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 2200 0 0 {name=Cw13 value="\{0.15f*cscale\}" m=1}
C {devices/lab_pin.sym} 0 2170 0 0 {name=l231 sig_type=std_logic lab=stackc}
C {devices/lab_pin.sym} 0 2230 0 0 {name=l232 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 2200 0 0 {name=Cw14 value="\{0.15f*cscale\}" m=1}
C {devices/lab_pin.sym} 400 2170 0 0 {name=l233 sig_type=std_logic lab=sinkc}
C {devices/lab_pin.sym} 400 2230 0 0 {name=l234 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 2200 0 0 {name=Cw15 value="\{0.15f*cscale\}" m=1}
C {devices/lab_pin.sym} 800 2170 0 0 {name=l235 sig_type=std_logic lab=stack0}
C {devices/lab_pin.sym} 800 2230 0 0 {name=l236 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 2200 0 0 {name=Cw16 value="\{0.15f*cscale\}" m=1}
C {devices/lab_pin.sym} 1200 2170 0 0 {name=l237 sig_type=std_logic lab=sink0}
C {devices/lab_pin.sym} 1200 2230 0 0 {name=l238 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 2200 0 0 {name=Cw17 value="\{0.15f*cscale\}" m=1}
C {devices/lab_pin.sym} 1600 2170 0 0 {name=l239 sig_type=std_logic lab=stack1}
C {devices/lab_pin.sym} 1600 2230 0 0 {name=l240 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2000 2200 0 0 {name=Cw18 value="\{0.15f*cscale\}" m=1}
C {devices/lab_pin.sym} 2000 2170 0 0 {name=l241 sig_type=std_logic lab=sink1}
C {devices/lab_pin.sym} 2000 2230 0 0 {name=l242 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 2400 0 0 {name=Cw19 value="\{0.15f*cscale\}" m=1}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l243 sig_type=std_logic lab=stack2}
C {devices/lab_pin.sym} 0 2430 0 0 {name=l244 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 2400 0 0 {name=Cw20 value="\{0.15f*cscale\}" m=1}
C {devices/lab_pin.sym} 400 2370 0 0 {name=l245 sig_type=std_logic lab=sink2}
C {devices/lab_pin.sym} 400 2430 0 0 {name=l246 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 2400 0 0 {name=Cw21 value="\{0.15f*cscale\}" m=1}
C {devices/lab_pin.sym} 800 2370 0 0 {name=l247 sig_type=std_logic lab=stacks1}
C {devices/lab_pin.sym} 800 2430 0 0 {name=l248 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 2400 0 0 {name=Cw22 value="\{0.15f*cscale\}" m=1}
C {devices/lab_pin.sym} 1200 2370 0 0 {name=l249 sig_type=std_logic lab=sinks1}
C {devices/lab_pin.sym} 1200 2430 0 0 {name=l250 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 2400 0 0 {name=Cw23 value="\{0.15f*cscale\}" m=1}
C {devices/lab_pin.sym} 1600 2370 0 0 {name=l251 sig_type=std_logic lab=stacks2}
C {devices/lab_pin.sym} 1600 2430 0 0 {name=l252 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2000 2400 0 0 {name=Cw24 value="\{0.15f*cscale\}" m=1}
C {devices/lab_pin.sym} 2000 2370 0 0 {name=l253 sig_type=std_logic lab=sinks2}
C {devices/lab_pin.sym} 2000 2430 0 0 {name=l254 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 2600 0 0 {name=Cw25 value="\{0.15f*cscale\}" m=1}
C {devices/lab_pin.sym} 0 2570 0 0 {name=l255 sig_type=std_logic lab=stacks3}
C {devices/lab_pin.sym} 0 2630 0 0 {name=l256 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 2600 0 0 {name=Cw26 value="\{0.15f*cscale\}" m=1}
C {devices/lab_pin.sym} 400 2570 0 0 {name=l257 sig_type=std_logic lab=sinks3}
C {devices/lab_pin.sym} 400 2630 0 0 {name=l258 sig_type=std_logic lab=vss}
