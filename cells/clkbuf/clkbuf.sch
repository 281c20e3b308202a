v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} -400 -200 0 0 0.25 0.25 {}
T {clkbuf.sch : 8 GHz clock buffers for ck0 and ck180} -400 -170 0 0 0.25 0.25 {}
T {------------------------------------------------------------} -400 -140 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=ckp}
C {devices/ipin.sym} -400 60 0 0 {name=p2 lab=ckn}
C {devices/opin.sym} -400 120 0 0 {name=p3 lab=ck0}
C {devices/opin.sym} -400 180 0 0 {name=p4 lab=ck180}
C {devices/iopin.sym} -400 240 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 300 0 0 {name=p6 lab=vss}
C {asap7/pmos_lvt.sym} 400 0 0 0 {name=MP1 l=20n nfin=2}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l1 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l2 sig_type=std_logic lab=ckp}
C {devices/lab_pin.sym} 420 30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {nfin 2: light load on the 50 ohm source} 440 40 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 600 0 0 0 {name=MN1 l=20n nfin=2}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l5 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 sig_type=std_logic lab=ckp}
C {devices/lab_pin.sym} 620 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {asap7/pmos_lvt.sym} 800 0 0 0 {name=MP2 l=20n nfin=4}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {nfin 4: taper of 2 to 3} 840 40 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1000 0 0 0 {name=MN2 l=20n nfin=4}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l13 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 980 0 0 0 {name=l14 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {asap7/pmos_lvt.sym} 1200 0 0 0 {name=MP3 l=20n nfin=8}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {nfin 8: taper of 2 to 3} 1240 40 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1400 0 0 0 {name=MN3 l=20n nfin=8}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l21 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l22 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {asap7/pmos_lvt.sym} 1600 0 0 0 {name=MP4 l=20n nfin=18}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l25 sig_type=std_logic lab=ck0}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l26 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {nfin 16 and 18: 12 fF of slicer tails, P widened for duty} 1640 40 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1800 0 0 0 {name=MN4 l=20n nfin=16}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l29 sig_type=std_logic lab=ck0}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l30 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l32 sig_type=std_logic lab=vss}
C {asap7/pmos_lvt.sym} 2000 0 0 0 {name=MP5 l=20n nfin=2}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l33 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l34 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {nfin 2: light load on the 50 ohm source} 2040 40 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 2200 0 0 0 {name=MN5 l=20n nfin=2}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l37 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l38 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l40 sig_type=std_logic lab=vss}
C {asap7/pmos_lvt.sym} 2400 0 0 0 {name=MP6 l=20n nfin=4}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l41 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l42 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {nfin 4: taper of 2 to 3} 2440 40 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 2600 0 0 0 {name=MN6 l=20n nfin=4}
C {devices/lab_pin.sym} 2620 -30 0 0 {name=l45 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l46 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l48 sig_type=std_logic lab=vss}
C {asap7/pmos_lvt.sym} 400 200 0 0 {name=MP7 l=20n nfin=8}
C {devices/lab_pin.sym} 420 170 0 0 {name=l49 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 380 200 0 0 {name=l50 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 420 230 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 200 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {nfin 8: taper of 2 to 3} 440 240 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 600 200 0 0 {name=MN7 l=20n nfin=8}
C {devices/lab_pin.sym} 620 170 0 0 {name=l53 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 580 200 0 0 {name=l54 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 620 230 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 200 0 0 {name=l56 sig_type=std_logic lab=vss}
C {asap7/pmos_lvt.sym} 800 200 0 0 {name=MP8 l=20n nfin=18}
C {devices/lab_pin.sym} 820 170 0 0 {name=l57 sig_type=std_logic lab=ck180}
C {devices/lab_pin.sym} 780 200 0 0 {name=l58 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 820 230 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 200 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {nfin 16 and 18: 12 fF of slicer tails, P widened for duty} 840 240 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1000 200 0 0 {name=MN8 l=20n nfin=16}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l61 sig_type=std_logic lab=ck180}
C {devices/lab_pin.sym} 980 200 0 0 {name=l62 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l64 sig_type=std_logic lab=vss}
C {asap7/pmos_lvt.sym} 1200 200 0 0 {name=MP9 l=20n nfin=2}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l65 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l66 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {nfin 2: cross-coupled pair, a quarter of stage 2 drive} 1240 240 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1400 200 0 0 {name=MN9 l=20n nfin=2}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l69 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l70 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l72 sig_type=std_logic lab=vss}
C {asap7/pmos_lvt.sym} 1600 200 0 0 {name=MP10 l=20n nfin=2}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l73 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l74 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {asap7/nmos_lvt.sym} 1800 200 0 0 {name=MN10 l=20n nfin=2}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l77 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l78 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l80 sig_type=std_logic lab=vss}
C {asap7/pmos_lvt.sym} 2000 200 0 0 {name=MP11 l=20n nfin=4}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l81 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l82 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {nfin 4: cross-coupled pair at stage 3} 2040 240 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 2200 200 0 0 {name=MN11 l=20n nfin=4}
C {devices/lab_pin.sym} 2220 170 0 0 {name=l85 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l86 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 2220 230 0 0 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 200 0 0 {name=l88 sig_type=std_logic lab=vss}
C {asap7/pmos_lvt.sym} 2400 200 0 0 {name=MP12 l=20n nfin=4}
C {devices/lab_pin.sym} 2420 170 0 0 {name=l89 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l90 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 2420 230 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {asap7/nmos_lvt.sym} 2600 200 0 0 {name=MN12 l=20n nfin=4}
C {devices/lab_pin.sym} 2620 170 0 0 {name=l93 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 2580 200 0 0 {name=l94 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 2620 230 0 0 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 200 0 0 {name=l96 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 400 0 0 {name=C1 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 400 370 0 0 {name=l97 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 400 430 0 0 {name=l98 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 400 0 0 {name=C2 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 600 370 0 0 {name=l99 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 600 430 0 0 {name=l100 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 400 0 0 {name=C3 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 800 370 0 0 {name=l101 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 800 430 0 0 {name=l102 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1000 400 0 0 {name=C4 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l103 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1000 430 0 0 {name=l104 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 400 0 0 {name=C5 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l105 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l106 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1400 400 0 0 {name=C6 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 1400 370 0 0 {name=l107 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 1400 430 0 0 {name=l108 sig_type=std_logic lab=vss}
