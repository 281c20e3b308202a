v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 20 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 40 0 0 {name=p3 lab=ck}
C {devices/opin.sym} -400 60 0 0 {name=p4 lab=q}
C {devices/opin.sym} -400 80 0 0 {name=p5 lab=qb}
C {devices/ipin.sym} -400 100 0 0 {name=p6 lab=thp}
C {devices/ipin.sym} -400 120 0 0 {name=p7 lab=thn}
C {devices/iopin.sym} -400 140 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 160 0 0 {name=p9 lab=vss}
C {asap7/nmos_lvt.sym} 0 0 0 0 {name=M1 l=20n nfin=22}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {nfin 22: 5 mV resolved in 33 ps at ss} 40 40 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 400 0 0 0 {name=M2 l=20n nfin=80}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {nfin 80: noise near 1 mV, pair offset 1.9 mV} 440 40 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 800 0 0 0 {name=M3 l=20n nfin=80}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {nfin 80: matches M2} 840 40 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1200 0 0 0 {name=M4 l=20n nfin=40}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=thn}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {nfin 40: threshold pair, half of M2 to halve its kickback} 1240 40 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1600 0 0 0 {name=M5 l=20n nfin=40}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=thp}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l19 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {nfin 40: matches M4, off with thp = thn = vss} 1640 40 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 2000 0 0 0 {name=M6 l=20n nfin=6}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l21 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l23 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {nfin 6: regeneration, offset divided by pair gain} 2040 40 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 200 0 0 {name=M7 l=20n nfin=6}
C {devices/lab_pin.sym} 20 170 0 0 {name=l25 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 20 230 0 0 {name=l27 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=vss}
T {nfin 6: matches M6} 40 240 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 400 200 0 0 {name=M8 l=20n nfin=4}
C {devices/lab_pin.sym} 420 170 0 0 {name=l29 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 380 200 0 0 {name=l30 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 420 230 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 200 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {nfin 4: holds the losing output high} 440 240 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 800 200 0 0 {name=M9 l=20n nfin=4}
C {devices/lab_pin.sym} 820 170 0 0 {name=l33 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 780 200 0 0 {name=l34 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 820 230 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 200 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {nfin 4: matches M8} 840 240 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1200 200 0 0 {name=M10 l=20n nfin=2}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l37 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l38 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {nfin 2: precharge within 62 ps at ss} 1240 240 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1600 200 0 0 {name=M11 l=20n nfin=2}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l41 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l42 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {nfin 2: matches M10} 1640 240 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 2000 200 0 0 {name=M12 l=20n nfin=2}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l45 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l46 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {nfin 2: precharge clears the last bit} 2040 240 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 0 400 0 0 {name=M13 l=20n nfin=2}
C {devices/lab_pin.sym} 20 370 0 0 {name=l49 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 20 430 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 400 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {nfin 2: matches M12} 40 440 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 400 400 0 0 {name=M14 l=20n nfin=3}
C {devices/lab_pin.sym} 420 370 0 0 {name=l53 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} 380 400 0 0 {name=l54 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 420 430 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 400 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {nfin 3: same load on outa for either output state} 440 440 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 800 400 0 0 {name=M15 l=20n nfin=2}
C {devices/lab_pin.sym} 820 370 0 0 {name=l57 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} 780 400 0 0 {name=l58 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 820 430 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 400 0 0 {name=l60 sig_type=std_logic lab=vss}
T {nfin 2: resets ya during precharge} 840 440 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1200 400 0 0 {name=M16 l=20n nfin=3}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l61 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l62 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {nfin 3: matches M14} 1240 440 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1600 400 0 0 {name=M17 l=20n nfin=2}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l65 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l66 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l68 sig_type=std_logic lab=vss}
T {nfin 2: matches M15} 1640 440 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 2000 400 0 0 {name=M18 l=20n nfin=3}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l69 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l70 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {nfin 3: sets q, 1 fF and demux load} 2040 440 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 600 0 0 {name=M19 l=20n nfin=3}
C {devices/lab_pin.sym} 20 570 0 0 {name=l73 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} -20 600 0 0 {name=l74 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 20 630 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l76 sig_type=std_logic lab=vss}
T {nfin 3: clears q against the keeper} 40 640 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 400 600 0 0 {name=M20 l=20n nfin=3}
C {devices/lab_pin.sym} 420 570 0 0 {name=l77 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 380 600 0 0 {name=l78 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 420 630 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 600 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {nfin 3: matches M18} 440 640 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 800 600 0 0 {name=M21 l=20n nfin=3}
C {devices/lab_pin.sym} 820 570 0 0 {name=l81 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 780 600 0 0 {name=l82 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} 820 630 0 0 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 600 0 0 {name=l84 sig_type=std_logic lab=vss}
T {nfin 3: matches M19} 840 640 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1200 600 0 0 {name=M22 l=20n nfin=1}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l85 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l86 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {nfin 1: keeper holds q through precharge} 1240 640 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1600 600 0 0 {name=M23 l=20n nfin=1}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l89 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l90 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l92 sig_type=std_logic lab=vss}
T {nfin 1: keeper, a third of a driver} 1640 640 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 2000 600 0 0 {name=M24 l=20n nfin=1}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l93 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l94 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {nfin 1: matches M22} 2040 640 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 800 0 0 {name=M25 l=20n nfin=1}
C {devices/lab_pin.sym} 20 770 0 0 {name=l97 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} -20 800 0 0 {name=l98 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 20 830 0 0 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 800 0 0 {name=l100 sig_type=std_logic lab=vss}
T {nfin 1: matches M23} 40 840 0 0 0.15 0.15 {}
C {devices/capa.sym} 400 800 0 0 {name=C1 value="\{800a*cscale\}" m=1}
C {devices/lab_pin.sym} 400 770 0 0 {name=l101 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 400 830 0 0 {name=l102 sig_type=std_logic lab=vss}
T {800 aF: longer integration, noise below 1 mV} 440 840 0 0 0.15 0.15 {}
C {devices/capa.sym} 800 800 0 0 {name=C2 value="\{800a*cscale\}" m=1}
C {devices/lab_pin.sym} 800 770 0 0 {name=l103 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 800 830 0 0 {name=l104 sig_type=std_logic lab=vss}
T {800 aF: matches C1} 840 840 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 800 0 0 {name=Cw1 value="\{0.15f*cscale\}" m=1}
C {devices/lab_pin.sym} 1200 770 0 0 {name=l105 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1200 830 0 0 {name=l106 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 800 0 0 {name=Cw2 value="\{0.15f*cscale\}" m=1}
C {devices/lab_pin.sym} 1600 770 0 0 {name=l107 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1600 830 0 0 {name=l108 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2000 800 0 0 {name=Cw3 value="\{0.15f*cscale\}" m=1}
C {devices/lab_pin.sym} 2000 770 0 0 {name=l109 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 2000 830 0 0 {name=l110 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 1000 0 0 {name=Cw4 value="\{0.15f*cscale\}" m=1}
C {devices/lab_pin.sym} 0 970 0 0 {name=l111 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l112 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 1000 0 0 {name=Cw5 value="\{0.15f*cscale\}" m=1}
C {devices/lab_pin.sym} 400 970 0 0 {name=l113 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 400 1030 0 0 {name=l114 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 1000 0 0 {name=Cw6 value="\{0.15f*cscale\}" m=1}
C {devices/lab_pin.sym} 800 970 0 0 {name=l115 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} 800 1030 0 0 {name=l116 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 1000 0 0 {name=Cw7 value="\{0.15f*cscale\}" m=1}
C {devices/lab_pin.sym} 1200 970 0 0 {name=l117 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 1200 1030 0 0 {name=l118 sig_type=std_logic lab=vss}
