v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} 0 -260 0 0 0.3 0.3 {}
T {tap_load.sch  dummy tap at code 0, made by tap_load.py} 0 -230 0 0 0.3 0.3 {}
T {------------------------------------------------------------} 0 -200 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vss}
T {DUMP LOAD} 0 -140 0 0 0.3 0.3 {}
C {asap7/pmos_lvt.sym} 0 600 0 0 {name=M4 l=20n nfin=4}
C {devices/lab_pin.sym} 20 570 0 0 {name=l13 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} -20 600 0 0 {name=l14 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 20 630 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 600 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {nfin 4: holds idle unit outputs near the trip point} 40 580 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 800 0 0 {name=M5 l=20n nfin=4}
C {devices/lab_pin.sym} 20 770 0 0 {name=l17 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} -20 800 0 0 {name=l18 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 20 830 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 800 0 0 {name=l20 sig_type=std_logic lab=vss}
T {nfin 4: holds idle unit outputs near the trip point} 40 780 0 0 0.15 0.15 {}
C {devices/capa.sym} 100 1000 0 0 {name=C2 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 100 970 0 0 {name=l23 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 100 1030 0 0 {name=l24 sig_type=std_logic lab=vss}
T {INPUT COUPLING} -1000 -140 0 0 0.3 0.3 {}
C {asap7/pmos_lvt.sym} -1000 0 0 0 {name=M6 l=20n nfin=1}
C {devices/lab_pin.sym} -980 -30 0 0 {name=l25 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} -1020 0 0 0 {name=l26 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} -980 30 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -980 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {nfin 1: trip-point reference for the unit gates} -960 -20 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} -1000 200 0 0 {name=M7 l=20n nfin=1}
C {devices/lab_pin.sym} -980 170 0 0 {name=l29 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} -1020 200 0 0 {name=l30 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} -980 230 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -980 200 0 0 {name=l32 sig_type=std_logic lab=vss}
T {nfin 1: trip-point reference for the unit gates} -960 180 0 0 0.15 0.15 {}
C {devices/capa.sym} -1000 400 0 0 {name=C3 value="\{400f*cscale\}"}
C {devices/lab_pin.sym} -1000 370 0 0 {name=l33 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -1000 430 0 0 {name=l34 sig_type=std_logic lab=gatep}
T {400 fF: under 1 % loss against the unit gates} -980 390 0 0 0.15 0.15 {}
C {devices/capa.sym} -800 400 0 0 {name=C4 value="\{400f*cscale\}"}
C {devices/lab_pin.sym} -800 370 0 0 {name=l35 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -800 430 0 0 {name=l36 sig_type=std_logic lab=gaten}
T {400 fF: as gatep} -780 390 0 0 0.15 0.15 {}
C {devices/res.sym} -1000 600 0 0 {name=R1 value="\{5meg*rscale\}"}
C {devices/lab_pin.sym} -1000 570 0 0 {name=l37 sig_type=std_logic lab=gatep}
C {devices/lab_pin.sym} -1000 630 0 0 {name=l38 sig_type=std_logic lab=trip}
T {5 Mohm: tau above 1 us at ff, gate leakage offset below 3 mV} -980 590 0 0 0.15 0.15 {}
C {devices/res.sym} -800 600 0 0 {name=R2 value="\{5meg*rscale\}"}
C {devices/lab_pin.sym} -800 570 0 0 {name=l39 sig_type=std_logic lab=gaten}
C {devices/lab_pin.sym} -800 630 0 0 {name=l40 sig_type=std_logic lab=trip}
T {5 Mohm: as gatep} -780 590 0 0 0.15 0.15 {}
C {devices/capa.sym} -1000 1000 0 0 {name=C5 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} -1000 970 0 0 {name=l41 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} -1000 1030 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/capa.sym} -900 1000 0 0 {name=C6 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} -900 970 0 0 {name=l43 sig_type=std_logic lab=gatep}
C {devices/lab_pin.sym} -900 1030 0 0 {name=l44 sig_type=std_logic lab=vss}
C {devices/capa.sym} -800 1000 0 0 {name=C7 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} -800 970 0 0 {name=l45 sig_type=std_logic lab=gaten}
C {devices/lab_pin.sym} -800 1030 0 0 {name=l46 sig_type=std_logic lab=vss}
T {GROUP 0: 1 UNIT} 1000 -140 0 0 0.3 0.3 {}
C {asap7/pmos_lvt.sym} 1000 0 0 0 {name=M8 l=20n nfin=1}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l47 sig_type=std_logic lab=unitp0}
C {devices/lab_pin.sym} 980 0 0 0 {name=l48 sig_type=std_logic lab=gatep}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l50 sig_type=std_logic lab=vdd}
T {nfin 1: 1 unit of 1 fin, 0.13 mS a unit at tt} 1040 -20 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1000 200 0 0 {name=M9 l=20n nfin=1}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l51 sig_type=std_logic lab=unitp0}
C {devices/lab_pin.sym} 980 200 0 0 {name=l52 sig_type=std_logic lab=gatep}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l54 sig_type=std_logic lab=vss}
T {nfin 1: 1 unit of 1 fin, 0.13 mS a unit at tt} 1040 180 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1000 400 0 0 {name=M10 l=20n nfin=1}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l55 sig_type=std_logic lab=unitn0}
C {devices/lab_pin.sym} 980 400 0 0 {name=l56 sig_type=std_logic lab=gaten}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l58 sig_type=std_logic lab=vdd}
T {nfin 1: 1 unit of 1 fin, 0.13 mS a unit at tt} 1040 380 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1000 600 0 0 {name=M11 l=20n nfin=1}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l59 sig_type=std_logic lab=unitn0}
C {devices/lab_pin.sym} 980 600 0 0 {name=l60 sig_type=std_logic lab=gaten}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l62 sig_type=std_logic lab=vss}
T {nfin 1: 1 unit of 1 fin, 0.13 mS a unit at tt} 1040 580 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1600 0 0 0 {name=M12 l=20n nfin=1}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l63 sig_type=std_logic lab=unitp0}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l66 sig_type=std_logic lab=vss}
T {nfin 1: held off, steering switch of the tap} 1640 -20 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1600 200 0 0 {name=M13 l=20n nfin=1}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l67 sig_type=std_logic lab=unitp0}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l70 sig_type=std_logic lab=vdd}
T {nfin 1: held off, steering switch of the tap} 1640 180 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1600 400 0 0 {name=M14 l=20n nfin=1}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l71 sig_type=std_logic lab=unitn0}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l74 sig_type=std_logic lab=vss}
T {nfin 1: held off, steering switch of the tap} 1640 380 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1600 600 0 0 {name=M15 l=20n nfin=1}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l75 sig_type=std_logic lab=unitn0}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l78 sig_type=std_logic lab=vdd}
T {nfin 1: held off, steering switch of the tap} 1640 580 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1600 800 0 0 {name=M16 l=20n nfin=1}
C {devices/lab_pin.sym} 1620 770 0 0 {name=l79 sig_type=std_logic lab=unitp0}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 830 0 0 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 800 0 0 {name=l82 sig_type=std_logic lab=vss}
T {nfin 1: held off, steering switch of the tap} 1640 780 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1600 1000 0 0 {name=M17 l=20n nfin=1}
C {devices/lab_pin.sym} 1620 970 0 0 {name=l83 sig_type=std_logic lab=unitp0}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 1030 0 0 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 1000 0 0 {name=l86 sig_type=std_logic lab=vdd}
T {nfin 1: held off, steering switch of the tap} 1640 980 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1600 1200 0 0 {name=M18 l=20n nfin=1}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l87 sig_type=std_logic lab=unitn0}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l88 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l90 sig_type=std_logic lab=vss}
T {nfin 1: held off, steering switch of the tap} 1640 1180 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1600 1400 0 0 {name=M19 l=20n nfin=1}
C {devices/lab_pin.sym} 1620 1370 0 0 {name=l91 sig_type=std_logic lab=unitn0}
C {devices/lab_pin.sym} 1580 1400 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 1430 0 0 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 1400 0 0 {name=l94 sig_type=std_logic lab=vdd}
T {nfin 1: held off, steering switch of the tap} 1640 1380 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1600 1600 0 0 {name=M20 l=20n nfin=1}
C {devices/lab_pin.sym} 1620 1570 0 0 {name=l95 sig_type=std_logic lab=unitp0}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 1630 0 0 {name=l97 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 1620 1600 0 0 {name=l98 sig_type=std_logic lab=vss}
T {nfin 1: held on, dump switch of the tap} 1640 1580 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1600 1800 0 0 {name=M21 l=20n nfin=1}
C {devices/lab_pin.sym} 1620 1770 0 0 {name=l99 sig_type=std_logic lab=unitp0}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l100 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 1830 0 0 {name=l101 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 1620 1800 0 0 {name=l102 sig_type=std_logic lab=vdd}
T {nfin 1: held on, dump switch of the tap} 1640 1780 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1600 2000 0 0 {name=M22 l=20n nfin=1}
C {devices/lab_pin.sym} 1620 1970 0 0 {name=l103 sig_type=std_logic lab=unitn0}
C {devices/lab_pin.sym} 1580 2000 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 2030 0 0 {name=l105 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 1620 2000 0 0 {name=l106 sig_type=std_logic lab=vss}
T {nfin 1: held on, dump switch of the tap} 1640 1980 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1600 2200 0 0 {name=M23 l=20n nfin=1}
C {devices/lab_pin.sym} 1620 2170 0 0 {name=l107 sig_type=std_logic lab=unitn0}
C {devices/lab_pin.sym} 1580 2200 0 0 {name=l108 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 2230 0 0 {name=l109 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 1620 2200 0 0 {name=l110 sig_type=std_logic lab=vdd}
T {nfin 1: held on, dump switch of the tap} 1640 2180 0 0 0.15 0.15 {}
C {devices/capa.sym} 1000 2900 0 0 {name=C8 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 1000 2870 0 0 {name=l167 sig_type=std_logic lab=unitp0}
C {devices/lab_pin.sym} 1000 2930 0 0 {name=l168 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1100 2900 0 0 {name=C9 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 1100 2870 0 0 {name=l169 sig_type=std_logic lab=unitn0}
C {devices/lab_pin.sym} 1100 2930 0 0 {name=l170 sig_type=std_logic lab=vss}
T {GROUP 1: 2 UNITS} 2800 -140 0 0 0.3 0.3 {}
C {asap7/pmos_lvt.sym} 2800 0 0 0 {name=M38 l=20n nfin=2}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l185 sig_type=std_logic lab=unitp1}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l186 sig_type=std_logic lab=gatep}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l187 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l188 sig_type=std_logic lab=vdd}
T {nfin 2: 2 units of 1 fin, 0.13 mS a unit at tt} 2840 -20 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 2800 200 0 0 {name=M39 l=20n nfin=2}
C {devices/lab_pin.sym} 2820 170 0 0 {name=l189 sig_type=std_logic lab=unitp1}
C {devices/lab_pin.sym} 2780 200 0 0 {name=l190 sig_type=std_logic lab=gatep}
C {devices/lab_pin.sym} 2820 230 0 0 {name=l191 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 200 0 0 {name=l192 sig_type=std_logic lab=vss}
T {nfin 2: 2 units of 1 fin, 0.13 mS a unit at tt} 2840 180 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 2800 400 0 0 {name=M40 l=20n nfin=2}
C {devices/lab_pin.sym} 2820 370 0 0 {name=l193 sig_type=std_logic lab=unitn1}
C {devices/lab_pin.sym} 2780 400 0 0 {name=l194 sig_type=std_logic lab=gaten}
C {devices/lab_pin.sym} 2820 430 0 0 {name=l195 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2820 400 0 0 {name=l196 sig_type=std_logic lab=vdd}
T {nfin 2: 2 units of 1 fin, 0.13 mS a unit at tt} 2840 380 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 2800 600 0 0 {name=M41 l=20n nfin=2}
C {devices/lab_pin.sym} 2820 570 0 0 {name=l197 sig_type=std_logic lab=unitn1}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l198 sig_type=std_logic lab=gaten}
C {devices/lab_pin.sym} 2820 630 0 0 {name=l199 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 600 0 0 {name=l200 sig_type=std_logic lab=vss}
T {nfin 2: 2 units of 1 fin, 0.13 mS a unit at tt} 2840 580 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 3400 0 0 0 {name=M42 l=20n nfin=2}
C {devices/lab_pin.sym} 3420 -30 0 0 {name=l201 sig_type=std_logic lab=unitp1}
C {devices/lab_pin.sym} 3380 0 0 0 {name=l202 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3420 30 0 0 {name=l203 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3420 0 0 0 {name=l204 sig_type=std_logic lab=vss}
T {nfin 2: held off, steering switch of the tap} 3440 -20 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 3400 200 0 0 {name=M43 l=20n nfin=2}
C {devices/lab_pin.sym} 3420 170 0 0 {name=l205 sig_type=std_logic lab=unitp1}
C {devices/lab_pin.sym} 3380 200 0 0 {name=l206 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3420 230 0 0 {name=l207 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3420 200 0 0 {name=l208 sig_type=std_logic lab=vdd}
T {nfin 2: held off, steering switch of the tap} 3440 180 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 3400 400 0 0 {name=M44 l=20n nfin=2}
C {devices/lab_pin.sym} 3420 370 0 0 {name=l209 sig_type=std_logic lab=unitn1}
C {devices/lab_pin.sym} 3380 400 0 0 {name=l210 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3420 430 0 0 {name=l211 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3420 400 0 0 {name=l212 sig_type=std_logic lab=vss}
T {nfin 2: held off, steering switch of the tap} 3440 380 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 3400 600 0 0 {name=M45 l=20n nfin=2}
C {devices/lab_pin.sym} 3420 570 0 0 {name=l213 sig_type=std_logic lab=unitn1}
C {devices/lab_pin.sym} 3380 600 0 0 {name=l214 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3420 630 0 0 {name=l215 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3420 600 0 0 {name=l216 sig_type=std_logic lab=vdd}
T {nfin 2: held off, steering switch of the tap} 3440 580 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 3400 800 0 0 {name=M46 l=20n nfin=2}
C {devices/lab_pin.sym} 3420 770 0 0 {name=l217 sig_type=std_logic lab=unitp1}
C {devices/lab_pin.sym} 3380 800 0 0 {name=l218 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3420 830 0 0 {name=l219 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3420 800 0 0 {name=l220 sig_type=std_logic lab=vss}
T {nfin 2: held off, steering switch of the tap} 3440 780 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 3400 1000 0 0 {name=M47 l=20n nfin=2}
C {devices/lab_pin.sym} 3420 970 0 0 {name=l221 sig_type=std_logic lab=unitp1}
C {devices/lab_pin.sym} 3380 1000 0 0 {name=l222 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3420 1030 0 0 {name=l223 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3420 1000 0 0 {name=l224 sig_type=std_logic lab=vdd}
T {nfin 2: held off, steering switch of the tap} 3440 980 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 3400 1200 0 0 {name=M48 l=20n nfin=2}
C {devices/lab_pin.sym} 3420 1170 0 0 {name=l225 sig_type=std_logic lab=unitn1}
C {devices/lab_pin.sym} 3380 1200 0 0 {name=l226 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3420 1230 0 0 {name=l227 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3420 1200 0 0 {name=l228 sig_type=std_logic lab=vss}
T {nfin 2: held off, steering switch of the tap} 3440 1180 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 3400 1400 0 0 {name=M49 l=20n nfin=2}
C {devices/lab_pin.sym} 3420 1370 0 0 {name=l229 sig_type=std_logic lab=unitn1}
C {devices/lab_pin.sym} 3380 1400 0 0 {name=l230 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3420 1430 0 0 {name=l231 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3420 1400 0 0 {name=l232 sig_type=std_logic lab=vdd}
T {nfin 2: held off, steering switch of the tap} 3440 1380 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 3400 1600 0 0 {name=M50 l=20n nfin=2}
C {devices/lab_pin.sym} 3420 1570 0 0 {name=l233 sig_type=std_logic lab=unitp1}
C {devices/lab_pin.sym} 3380 1600 0 0 {name=l234 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3420 1630 0 0 {name=l235 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 3420 1600 0 0 {name=l236 sig_type=std_logic lab=vss}
T {nfin 2: held on, dump switch of the tap} 3440 1580 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 3400 1800 0 0 {name=M51 l=20n nfin=2}
C {devices/lab_pin.sym} 3420 1770 0 0 {name=l237 sig_type=std_logic lab=unitp1}
C {devices/lab_pin.sym} 3380 1800 0 0 {name=l238 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3420 1830 0 0 {name=l239 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 3420 1800 0 0 {name=l240 sig_type=std_logic lab=vdd}
T {nfin 2: held on, dump switch of the tap} 3440 1780 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 3400 2000 0 0 {name=M52 l=20n nfin=2}
C {devices/lab_pin.sym} 3420 1970 0 0 {name=l241 sig_type=std_logic lab=unitn1}
C {devices/lab_pin.sym} 3380 2000 0 0 {name=l242 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3420 2030 0 0 {name=l243 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 3420 2000 0 0 {name=l244 sig_type=std_logic lab=vss}
T {nfin 2: held on, dump switch of the tap} 3440 1980 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 3400 2200 0 0 {name=M53 l=20n nfin=2}
C {devices/lab_pin.sym} 3420 2170 0 0 {name=l245 sig_type=std_logic lab=unitn1}
C {devices/lab_pin.sym} 3380 2200 0 0 {name=l246 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3420 2230 0 0 {name=l247 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 3420 2200 0 0 {name=l248 sig_type=std_logic lab=vdd}
T {nfin 2: held on, dump switch of the tap} 3440 2180 0 0 0.15 0.15 {}
C {devices/capa.sym} 2800 2900 0 0 {name=C17 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 2800 2870 0 0 {name=l305 sig_type=std_logic lab=unitp1}
C {devices/lab_pin.sym} 2800 2930 0 0 {name=l306 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2900 2900 0 0 {name=C18 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 2900 2870 0 0 {name=l307 sig_type=std_logic lab=unitn1}
C {devices/lab_pin.sym} 2900 2930 0 0 {name=l308 sig_type=std_logic lab=vss}
T {GROUP 2: 4 UNITS} 4600 -140 0 0 0.3 0.3 {}
C {asap7/pmos_lvt.sym} 4600 0 0 0 {name=M68 l=20n nfin=4}
C {devices/lab_pin.sym} 4620 -30 0 0 {name=l323 sig_type=std_logic lab=unitp2}
C {devices/lab_pin.sym} 4580 0 0 0 {name=l324 sig_type=std_logic lab=gatep}
C {devices/lab_pin.sym} 4620 30 0 0 {name=l325 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4620 0 0 0 {name=l326 sig_type=std_logic lab=vdd}
T {nfin 4: 4 units of 1 fin, 0.13 mS a unit at tt} 4640 -20 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 4600 200 0 0 {name=M69 l=20n nfin=4}
C {devices/lab_pin.sym} 4620 170 0 0 {name=l327 sig_type=std_logic lab=unitp2}
C {devices/lab_pin.sym} 4580 200 0 0 {name=l328 sig_type=std_logic lab=gatep}
C {devices/lab_pin.sym} 4620 230 0 0 {name=l329 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4620 200 0 0 {name=l330 sig_type=std_logic lab=vss}
T {nfin 4: 4 units of 1 fin, 0.13 mS a unit at tt} 4640 180 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 4600 400 0 0 {name=M70 l=20n nfin=4}
C {devices/lab_pin.sym} 4620 370 0 0 {name=l331 sig_type=std_logic lab=unitn2}
C {devices/lab_pin.sym} 4580 400 0 0 {name=l332 sig_type=std_logic lab=gaten}
C {devices/lab_pin.sym} 4620 430 0 0 {name=l333 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4620 400 0 0 {name=l334 sig_type=std_logic lab=vdd}
T {nfin 4: 4 units of 1 fin, 0.13 mS a unit at tt} 4640 380 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 4600 600 0 0 {name=M71 l=20n nfin=4}
C {devices/lab_pin.sym} 4620 570 0 0 {name=l335 sig_type=std_logic lab=unitn2}
C {devices/lab_pin.sym} 4580 600 0 0 {name=l336 sig_type=std_logic lab=gaten}
C {devices/lab_pin.sym} 4620 630 0 0 {name=l337 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4620 600 0 0 {name=l338 sig_type=std_logic lab=vss}
T {nfin 4: 4 units of 1 fin, 0.13 mS a unit at tt} 4640 580 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 5200 0 0 0 {name=M72 l=20n nfin=4}
C {devices/lab_pin.sym} 5220 -30 0 0 {name=l339 sig_type=std_logic lab=unitp2}
C {devices/lab_pin.sym} 5180 0 0 0 {name=l340 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5220 30 0 0 {name=l341 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5220 0 0 0 {name=l342 sig_type=std_logic lab=vss}
T {nfin 4: held off, steering switch of the tap} 5240 -20 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 5200 200 0 0 {name=M73 l=20n nfin=4}
C {devices/lab_pin.sym} 5220 170 0 0 {name=l343 sig_type=std_logic lab=unitp2}
C {devices/lab_pin.sym} 5180 200 0 0 {name=l344 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5220 230 0 0 {name=l345 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5220 200 0 0 {name=l346 sig_type=std_logic lab=vdd}
T {nfin 4: held off, steering switch of the tap} 5240 180 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 5200 400 0 0 {name=M74 l=20n nfin=4}
C {devices/lab_pin.sym} 5220 370 0 0 {name=l347 sig_type=std_logic lab=unitn2}
C {devices/lab_pin.sym} 5180 400 0 0 {name=l348 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5220 430 0 0 {name=l349 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5220 400 0 0 {name=l350 sig_type=std_logic lab=vss}
T {nfin 4: held off, steering switch of the tap} 5240 380 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 5200 600 0 0 {name=M75 l=20n nfin=4}
C {devices/lab_pin.sym} 5220 570 0 0 {name=l351 sig_type=std_logic lab=unitn2}
C {devices/lab_pin.sym} 5180 600 0 0 {name=l352 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5220 630 0 0 {name=l353 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5220 600 0 0 {name=l354 sig_type=std_logic lab=vdd}
T {nfin 4: held off, steering switch of the tap} 5240 580 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 5200 800 0 0 {name=M76 l=20n nfin=4}
C {devices/lab_pin.sym} 5220 770 0 0 {name=l355 sig_type=std_logic lab=unitp2}
C {devices/lab_pin.sym} 5180 800 0 0 {name=l356 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5220 830 0 0 {name=l357 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5220 800 0 0 {name=l358 sig_type=std_logic lab=vss}
T {nfin 4: held off, steering switch of the tap} 5240 780 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 5200 1000 0 0 {name=M77 l=20n nfin=4}
C {devices/lab_pin.sym} 5220 970 0 0 {name=l359 sig_type=std_logic lab=unitp2}
C {devices/lab_pin.sym} 5180 1000 0 0 {name=l360 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5220 1030 0 0 {name=l361 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5220 1000 0 0 {name=l362 sig_type=std_logic lab=vdd}
T {nfin 4: held off, steering switch of the tap} 5240 980 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 5200 1200 0 0 {name=M78 l=20n nfin=4}
C {devices/lab_pin.sym} 5220 1170 0 0 {name=l363 sig_type=std_logic lab=unitn2}
C {devices/lab_pin.sym} 5180 1200 0 0 {name=l364 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5220 1230 0 0 {name=l365 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5220 1200 0 0 {name=l366 sig_type=std_logic lab=vss}
T {nfin 4: held off, steering switch of the tap} 5240 1180 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 5200 1400 0 0 {name=M79 l=20n nfin=4}
C {devices/lab_pin.sym} 5220 1370 0 0 {name=l367 sig_type=std_logic lab=unitn2}
C {devices/lab_pin.sym} 5180 1400 0 0 {name=l368 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5220 1430 0 0 {name=l369 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5220 1400 0 0 {name=l370 sig_type=std_logic lab=vdd}
T {nfin 4: held off, steering switch of the tap} 5240 1380 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 5200 1600 0 0 {name=M80 l=20n nfin=4}
C {devices/lab_pin.sym} 5220 1570 0 0 {name=l371 sig_type=std_logic lab=unitp2}
C {devices/lab_pin.sym} 5180 1600 0 0 {name=l372 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5220 1630 0 0 {name=l373 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 5220 1600 0 0 {name=l374 sig_type=std_logic lab=vss}
T {nfin 4: held on, dump switch of the tap} 5240 1580 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 5200 1800 0 0 {name=M81 l=20n nfin=4}
C {devices/lab_pin.sym} 5220 1770 0 0 {name=l375 sig_type=std_logic lab=unitp2}
C {devices/lab_pin.sym} 5180 1800 0 0 {name=l376 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5220 1830 0 0 {name=l377 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 5220 1800 0 0 {name=l378 sig_type=std_logic lab=vdd}
T {nfin 4: held on, dump switch of the tap} 5240 1780 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 5200 2000 0 0 {name=M82 l=20n nfin=4}
C {devices/lab_pin.sym} 5220 1970 0 0 {name=l379 sig_type=std_logic lab=unitn2}
C {devices/lab_pin.sym} 5180 2000 0 0 {name=l380 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5220 2030 0 0 {name=l381 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 5220 2000 0 0 {name=l382 sig_type=std_logic lab=vss}
T {nfin 4: held on, dump switch of the tap} 5240 1980 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 5200 2200 0 0 {name=M83 l=20n nfin=4}
C {devices/lab_pin.sym} 5220 2170 0 0 {name=l383 sig_type=std_logic lab=unitn2}
C {devices/lab_pin.sym} 5180 2200 0 0 {name=l384 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5220 2230 0 0 {name=l385 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 5220 2200 0 0 {name=l386 sig_type=std_logic lab=vdd}
T {nfin 4: held on, dump switch of the tap} 5240 2180 0 0 0.15 0.15 {}
C {devices/capa.sym} 4600 2900 0 0 {name=C26 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 4600 2870 0 0 {name=l443 sig_type=std_logic lab=unitp2}
C {devices/lab_pin.sym} 4600 2930 0 0 {name=l444 sig_type=std_logic lab=vss}
C {devices/capa.sym} 4700 2900 0 0 {name=C27 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 4700 2870 0 0 {name=l445 sig_type=std_logic lab=unitn2}
C {devices/lab_pin.sym} 4700 2930 0 0 {name=l446 sig_type=std_logic lab=vss}
T {GROUP 3: 8 UNITS} 6400 -140 0 0 0.3 0.3 {}
C {asap7/pmos_lvt.sym} 6400 0 0 0 {name=M98 l=20n nfin=8}
C {devices/lab_pin.sym} 6420 -30 0 0 {name=l461 sig_type=std_logic lab=unitp3}
C {devices/lab_pin.sym} 6380 0 0 0 {name=l462 sig_type=std_logic lab=gatep}
C {devices/lab_pin.sym} 6420 30 0 0 {name=l463 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 6420 0 0 0 {name=l464 sig_type=std_logic lab=vdd}
T {nfin 8: 8 units of 1 fin, 0.13 mS a unit at tt} 6440 -20 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 6400 200 0 0 {name=M99 l=20n nfin=8}
C {devices/lab_pin.sym} 6420 170 0 0 {name=l465 sig_type=std_logic lab=unitp3}
C {devices/lab_pin.sym} 6380 200 0 0 {name=l466 sig_type=std_logic lab=gatep}
C {devices/lab_pin.sym} 6420 230 0 0 {name=l467 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6420 200 0 0 {name=l468 sig_type=std_logic lab=vss}
T {nfin 8: 8 units of 1 fin, 0.13 mS a unit at tt} 6440 180 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 6400 400 0 0 {name=M100 l=20n nfin=8}
C {devices/lab_pin.sym} 6420 370 0 0 {name=l469 sig_type=std_logic lab=unitn3}
C {devices/lab_pin.sym} 6380 400 0 0 {name=l470 sig_type=std_logic lab=gaten}
C {devices/lab_pin.sym} 6420 430 0 0 {name=l471 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 6420 400 0 0 {name=l472 sig_type=std_logic lab=vdd}
T {nfin 8: 8 units of 1 fin, 0.13 mS a unit at tt} 6440 380 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 6400 600 0 0 {name=M101 l=20n nfin=8}
C {devices/lab_pin.sym} 6420 570 0 0 {name=l473 sig_type=std_logic lab=unitn3}
C {devices/lab_pin.sym} 6380 600 0 0 {name=l474 sig_type=std_logic lab=gaten}
C {devices/lab_pin.sym} 6420 630 0 0 {name=l475 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6420 600 0 0 {name=l476 sig_type=std_logic lab=vss}
T {nfin 8: 8 units of 1 fin, 0.13 mS a unit at tt} 6440 580 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 7000 0 0 0 {name=M102 l=20n nfin=8}
C {devices/lab_pin.sym} 7020 -30 0 0 {name=l477 sig_type=std_logic lab=unitp3}
C {devices/lab_pin.sym} 6980 0 0 0 {name=l478 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7020 30 0 0 {name=l479 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7020 0 0 0 {name=l480 sig_type=std_logic lab=vss}
T {nfin 8: held off, steering switch of the tap} 7040 -20 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 7000 200 0 0 {name=M103 l=20n nfin=8}
C {devices/lab_pin.sym} 7020 170 0 0 {name=l481 sig_type=std_logic lab=unitp3}
C {devices/lab_pin.sym} 6980 200 0 0 {name=l482 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 7020 230 0 0 {name=l483 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7020 200 0 0 {name=l484 sig_type=std_logic lab=vdd}
T {nfin 8: held off, steering switch of the tap} 7040 180 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 7000 400 0 0 {name=M104 l=20n nfin=8}
C {devices/lab_pin.sym} 7020 370 0 0 {name=l485 sig_type=std_logic lab=unitn3}
C {devices/lab_pin.sym} 6980 400 0 0 {name=l486 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7020 430 0 0 {name=l487 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7020 400 0 0 {name=l488 sig_type=std_logic lab=vss}
T {nfin 8: held off, steering switch of the tap} 7040 380 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 7000 600 0 0 {name=M105 l=20n nfin=8}
C {devices/lab_pin.sym} 7020 570 0 0 {name=l489 sig_type=std_logic lab=unitn3}
C {devices/lab_pin.sym} 6980 600 0 0 {name=l490 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 7020 630 0 0 {name=l491 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7020 600 0 0 {name=l492 sig_type=std_logic lab=vdd}
T {nfin 8: held off, steering switch of the tap} 7040 580 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 7000 800 0 0 {name=M106 l=20n nfin=8}
C {devices/lab_pin.sym} 7020 770 0 0 {name=l493 sig_type=std_logic lab=unitp3}
C {devices/lab_pin.sym} 6980 800 0 0 {name=l494 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7020 830 0 0 {name=l495 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7020 800 0 0 {name=l496 sig_type=std_logic lab=vss}
T {nfin 8: held off, steering switch of the tap} 7040 780 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 7000 1000 0 0 {name=M107 l=20n nfin=8}
C {devices/lab_pin.sym} 7020 970 0 0 {name=l497 sig_type=std_logic lab=unitp3}
C {devices/lab_pin.sym} 6980 1000 0 0 {name=l498 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 7020 1030 0 0 {name=l499 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7020 1000 0 0 {name=l500 sig_type=std_logic lab=vdd}
T {nfin 8: held off, steering switch of the tap} 7040 980 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 7000 1200 0 0 {name=M108 l=20n nfin=8}
C {devices/lab_pin.sym} 7020 1170 0 0 {name=l501 sig_type=std_logic lab=unitn3}
C {devices/lab_pin.sym} 6980 1200 0 0 {name=l502 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7020 1230 0 0 {name=l503 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7020 1200 0 0 {name=l504 sig_type=std_logic lab=vss}
T {nfin 8: held off, steering switch of the tap} 7040 1180 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 7000 1400 0 0 {name=M109 l=20n nfin=8}
C {devices/lab_pin.sym} 7020 1370 0 0 {name=l505 sig_type=std_logic lab=unitn3}
C {devices/lab_pin.sym} 6980 1400 0 0 {name=l506 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 7020 1430 0 0 {name=l507 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7020 1400 0 0 {name=l508 sig_type=std_logic lab=vdd}
T {nfin 8: held off, steering switch of the tap} 7040 1380 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 7000 1600 0 0 {name=M110 l=20n nfin=8}
C {devices/lab_pin.sym} 7020 1570 0 0 {name=l509 sig_type=std_logic lab=unitp3}
C {devices/lab_pin.sym} 6980 1600 0 0 {name=l510 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 7020 1630 0 0 {name=l511 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 7020 1600 0 0 {name=l512 sig_type=std_logic lab=vss}
T {nfin 8: held on, dump switch of the tap} 7040 1580 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 7000 1800 0 0 {name=M111 l=20n nfin=8}
C {devices/lab_pin.sym} 7020 1770 0 0 {name=l513 sig_type=std_logic lab=unitp3}
C {devices/lab_pin.sym} 6980 1800 0 0 {name=l514 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7020 1830 0 0 {name=l515 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 7020 1800 0 0 {name=l516 sig_type=std_logic lab=vdd}
T {nfin 8: held on, dump switch of the tap} 7040 1780 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 7000 2000 0 0 {name=M112 l=20n nfin=8}
C {devices/lab_pin.sym} 7020 1970 0 0 {name=l517 sig_type=std_logic lab=unitn3}
C {devices/lab_pin.sym} 6980 2000 0 0 {name=l518 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 7020 2030 0 0 {name=l519 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 7020 2000 0 0 {name=l520 sig_type=std_logic lab=vss}
T {nfin 8: held on, dump switch of the tap} 7040 1980 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 7000 2200 0 0 {name=M113 l=20n nfin=8}
C {devices/lab_pin.sym} 7020 2170 0 0 {name=l521 sig_type=std_logic lab=unitn3}
C {devices/lab_pin.sym} 6980 2200 0 0 {name=l522 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7020 2230 0 0 {name=l523 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 7020 2200 0 0 {name=l524 sig_type=std_logic lab=vdd}
T {nfin 8: held on, dump switch of the tap} 7040 2180 0 0 0.15 0.15 {}
C {devices/capa.sym} 6400 2900 0 0 {name=C35 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 6400 2870 0 0 {name=l581 sig_type=std_logic lab=unitp3}
C {devices/lab_pin.sym} 6400 2930 0 0 {name=l582 sig_type=std_logic lab=vss}
C {devices/capa.sym} 6500 2900 0 0 {name=C36 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 6500 2870 0 0 {name=l583 sig_type=std_logic lab=unitn3}
C {devices/lab_pin.sym} 6500 2930 0 0 {name=l584 sig_type=std_logic lab=vss}
