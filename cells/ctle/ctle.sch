v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ctle.sch : source-degenerated CTLE with a 3-bit C_S bank} -600 -620 0 0 0.3 0.3 {}
C {devices/ipin.sym} -600 -500 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -600 -460 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -600 -420 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -600 -380 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -600 -340 0 0 {name=p5 lab=c0}
C {devices/ipin.sym} -600 -300 0 0 {name=p6 lab=c1}
C {devices/ipin.sym} -600 -260 0 0 {name=p7 lab=c2}
C {devices/ipin.sym} -600 -220 0 0 {name=p8 lab=ibias}
C {devices/iopin.sym} -600 -180 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -600 -140 0 0 {name=p10 lab=vss}
T {loads and input pair} -300 -560 0 0 0.25 0.25 {}
C {devices/res.sym} -200 -400 0 0 {name=R1 value=\{92*rscale\} m=1}
C {devices/lab_pin.sym} -200 -430 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -200 -370 0 0 {name=l2 sig_type=std_logic lab=outn}
T {92 ohm: DC gain -7 dB against the 150 ohm tail and 1/gm} -170 -410 0 0 0.15 0.15 {}
C {devices/res.sym} 200 -400 0 0 {name=R2 value=\{92*rscale\} m=1}
C {devices/lab_pin.sym} 200 -430 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 -370 0 0 {name=l4 sig_type=std_logic lab=outp}
T {as R1} 230 -410 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} -200 -220 0 0 {name=M1 l=20n nfin=800}
C {devices/lab_pin.sym} -180 -250 0 0 {name=l5 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -220 -220 0 0 {name=l6 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -180 -190 0 0 {name=l7 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} -180 -220 0 0 {name=l8 sig_type=std_logic lab=vss}
T {nfin 800: about 0.9 uA a fin, gm/I high enough for 8 dB at ss} -160 -230 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 200 -220 0 0 {name=M2 l=20n nfin=800}
C {devices/lab_pin.sym} 220 -250 0 0 {name=l9 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 180 -220 0 0 {name=l10 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 220 -190 0 0 {name=l11 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 220 -220 0 0 {name=l12 sig_type=std_logic lab=vss}
T {as M1} 240 -230 0 0 0.15 0.15 {}
T {resistor tails} -300 -60 0 0 0.25 0.25 {}
C {devices/res.sym} -200 20 0 0 {name=R3 value=\{150*rscale\} m=1}
C {devices/lab_pin.sym} -200 -10 0 0 {name=l13 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} -200 50 0 0 {name=l14 sig_type=std_logic lab=vss}
T {150 ohm tail in place of a current sink: no V_dsat below the pair, and it degenerates both modes} -170 10 0 0 0.15 0.15 {}
C {devices/res.sym} 200 20 0 0 {name=R4 value=\{150*rscale\} m=1}
C {devices/lab_pin.sym} 200 -10 0 0 {name=l15 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 200 50 0 0 {name=l16 sig_type=std_logic lab=vss}
T {as R3} 230 10 0 0 0.15 0.15 {}
T {reference termination} -300 120 0 0 0.25 0.25 {}
C {asap7/nmos_lvt.sym} -200 200 0 0 {name=M3 l=20n nfin=40}
C {devices/lab_pin.sym} -180 170 0 0 {name=l17 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -220 200 0 0 {name=l18 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -180 230 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 200 0 0 {name=l20 sig_type=std_logic lab=vss}
T {nfin 40: terminates the reference, which no longer sets the pair current} -160 190 0 0 0.15 0.15 {}
T {C_S bank, binary weighted, floating between the sources} -300 300 0 0 0.25 0.25 {}
C {devices/capa.sym} -280 400 0 0 {name=C1 value=\{160f*cscale\} m=1}
C {devices/lab_pin.sym} -280 370 0 0 {name=l21 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} -280 430 0 0 {name=l22 sig_type=std_logic lab=xa0}
T {160 fF a side: 8 dB at 8 GHz at code 7 with slow transistors and fast passives} -250 390 0 0 0.15 0.15 {}
C {devices/capa.sym} -280 600 0 0 {name=C2 value=\{160f*cscale\} m=1}
C {devices/lab_pin.sym} -280 570 0 0 {name=l23 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} -280 630 0 0 {name=l24 sig_type=std_logic lab=xb0}
T {as the side a capacitor} -250 590 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} -200 500 0 0 {name=M4 l=20n nfin=72}
C {devices/lab_pin.sym} -180 470 0 0 {name=l25 sig_type=std_logic lab=xa0}
C {devices/lab_pin.sym} -220 500 0 0 {name=l26 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} -180 530 0 0 {name=l27 sig_type=std_logic lab=xb0}
C {devices/lab_pin.sym} -180 500 0 0 {name=l28 sig_type=std_logic lab=vss}
T {nfin 72 a unit between the two capacitors: the bank only degenerates the difference, so the common-mode surge at each edge sees the tails} -160 490 0 0 0.15 0.15 {}
C {devices/res.sym} -40 460 0 0 {name=R5 value=\{200k*rscale\} m=1}
C {devices/lab_pin.sym} -40 430 0 0 {name=l29 sig_type=std_logic lab=xa0}
C {devices/lab_pin.sym} -40 490 0 0 {name=l30 sig_type=std_logic lab=vss}
T {200k: holds the switch nodes at vss while the switch is off} -10 450 0 0 0.15 0.15 {}
C {devices/res.sym} -40 640 0 0 {name=R6 value=\{200k*rscale\} m=1}
C {devices/lab_pin.sym} -40 610 0 0 {name=l31 sig_type=std_logic lab=xb0}
C {devices/lab_pin.sym} -40 670 0 0 {name=l32 sig_type=std_logic lab=vss}
T {as R5} -10 630 0 0 0.15 0.15 {}
C {devices/capa.sym} 220 400 0 0 {name=C3 value=\{320f*cscale\} m=1}
C {devices/lab_pin.sym} 220 370 0 0 {name=l33 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 220 430 0 0 {name=l34 sig_type=std_logic lab=xa1}
T {bit 1: 2 units} 250 390 0 0 0.15 0.15 {}
C {devices/capa.sym} 220 600 0 0 {name=C4 value=\{320f*cscale\} m=1}
C {devices/lab_pin.sym} 220 570 0 0 {name=l35 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 220 630 0 0 {name=l36 sig_type=std_logic lab=xb1}
T {as the side a capacitor} 250 590 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 300 500 0 0 {name=M5 l=20n nfin=144}
C {devices/lab_pin.sym} 320 470 0 0 {name=l37 sig_type=std_logic lab=xa1}
C {devices/lab_pin.sym} 280 500 0 0 {name=l38 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 320 530 0 0 {name=l39 sig_type=std_logic lab=xb1}
C {devices/lab_pin.sym} 320 500 0 0 {name=l40 sig_type=std_logic lab=vss}
T {bit 1: 2 units} 340 490 0 0 0.15 0.15 {}
C {devices/res.sym} 460 460 0 0 {name=R7 value=\{200k*rscale\} m=1}
C {devices/lab_pin.sym} 460 430 0 0 {name=l41 sig_type=std_logic lab=xa1}
C {devices/lab_pin.sym} 460 490 0 0 {name=l42 sig_type=std_logic lab=vss}
T {as R5} 490 450 0 0 0.15 0.15 {}
C {devices/res.sym} 460 640 0 0 {name=R8 value=\{200k*rscale\} m=1}
C {devices/lab_pin.sym} 460 610 0 0 {name=l43 sig_type=std_logic lab=xb1}
C {devices/lab_pin.sym} 460 670 0 0 {name=l44 sig_type=std_logic lab=vss}
T {as R5} 490 630 0 0 0.15 0.15 {}
C {devices/capa.sym} 720 400 0 0 {name=C5 value=\{640f*cscale\} m=1}
C {devices/lab_pin.sym} 720 370 0 0 {name=l45 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 720 430 0 0 {name=l46 sig_type=std_logic lab=xa2}
T {bit 2: 4 units} 750 390 0 0 0.15 0.15 {}
C {devices/capa.sym} 720 600 0 0 {name=C6 value=\{640f*cscale\} m=1}
C {devices/lab_pin.sym} 720 570 0 0 {name=l47 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 720 630 0 0 {name=l48 sig_type=std_logic lab=xb2}
T {as the side a capacitor} 750 590 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 800 500 0 0 {name=M6 l=20n nfin=288}
C {devices/lab_pin.sym} 820 470 0 0 {name=l49 sig_type=std_logic lab=xa2}
C {devices/lab_pin.sym} 780 500 0 0 {name=l50 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 820 530 0 0 {name=l51 sig_type=std_logic lab=xb2}
C {devices/lab_pin.sym} 820 500 0 0 {name=l52 sig_type=std_logic lab=vss}
T {bit 2: 4 units} 840 490 0 0 0.15 0.15 {}
C {devices/res.sym} 960 460 0 0 {name=R9 value=\{200k*rscale\} m=1}
C {devices/lab_pin.sym} 960 430 0 0 {name=l53 sig_type=std_logic lab=xa2}
C {devices/lab_pin.sym} 960 490 0 0 {name=l54 sig_type=std_logic lab=vss}
T {as R5} 990 450 0 0 0.15 0.15 {}
C {devices/res.sym} 960 640 0 0 {name=R10 value=\{200k*rscale\} m=1}
C {devices/lab_pin.sym} 960 610 0 0 {name=l55 sig_type=std_logic lab=xb2}
C {devices/lab_pin.sym} 960 670 0 0 {name=l56 sig_type=std_logic lab=vss}
T {as R5} 990 630 0 0 0.15 0.15 {}
T {wire loads} 1400 -560 0 0 0.25 0.25 {}
C {devices/capa.sym} 1400 -460 0 0 {name=C10 value=\{0.15f*cscale\} m=1}
C {devices/lab_pin.sym} 1400 -490 0 0 {name=l57 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1400 -430 0 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1520 -460 0 0 {name=C11 value=\{0.15f*cscale\} m=1}
C {devices/lab_pin.sym} 1520 -490 0 0 {name=l59 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1520 -430 0 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1640 -460 0 0 {name=C12 value=\{0.15f*cscale\} m=1}
C {devices/lab_pin.sym} 1640 -490 0 0 {name=l61 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1640 -430 0 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1760 -460 0 0 {name=C13 value=\{0.15f*cscale\} m=1}
C {devices/lab_pin.sym} 1760 -490 0 0 {name=l63 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1760 -430 0 0 {name=l64 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1400 -340 0 0 {name=C14 value=\{0.15f*cscale\} m=1}
C {devices/lab_pin.sym} 1400 -370 0 0 {name=l65 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 1400 -310 0 0 {name=l66 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1520 -340 0 0 {name=C15 value=\{0.15f*cscale\} m=1}
C {devices/lab_pin.sym} 1520 -370 0 0 {name=l67 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1520 -310 0 0 {name=l68 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1640 -340 0 0 {name=C16 value=\{0.15f*cscale\} m=1}
C {devices/lab_pin.sym} 1640 -370 0 0 {name=l69 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1640 -310 0 0 {name=l70 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1760 -340 0 0 {name=C17 value=\{0.15f*cscale\} m=1}
C {devices/lab_pin.sym} 1760 -370 0 0 {name=l71 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} 1760 -310 0 0 {name=l72 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1400 -220 0 0 {name=C18 value=\{0.15f*cscale\} m=1}
C {devices/lab_pin.sym} 1400 -250 0 0 {name=l73 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1400 -190 0 0 {name=l74 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1520 -220 0 0 {name=C19 value=\{0.15f*cscale\} m=1}
C {devices/lab_pin.sym} 1520 -250 0 0 {name=l75 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1520 -190 0 0 {name=l76 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1640 -220 0 0 {name=C20 value=\{0.15f*cscale\} m=1}
C {devices/lab_pin.sym} 1640 -250 0 0 {name=l77 sig_type=std_logic lab=xa0}
C {devices/lab_pin.sym} 1640 -190 0 0 {name=l78 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1760 -220 0 0 {name=C21 value=\{0.15f*cscale\} m=1}
C {devices/lab_pin.sym} 1760 -250 0 0 {name=l79 sig_type=std_logic lab=xb0}
C {devices/lab_pin.sym} 1760 -190 0 0 {name=l80 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1400 -100 0 0 {name=C22 value=\{0.15f*cscale\} m=1}
C {devices/lab_pin.sym} 1400 -130 0 0 {name=l81 sig_type=std_logic lab=xa1}
C {devices/lab_pin.sym} 1400 -70 0 0 {name=l82 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1520 -100 0 0 {name=C23 value=\{0.15f*cscale\} m=1}
C {devices/lab_pin.sym} 1520 -130 0 0 {name=l83 sig_type=std_logic lab=xb1}
C {devices/lab_pin.sym} 1520 -70 0 0 {name=l84 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1640 -100 0 0 {name=C24 value=\{0.15f*cscale\} m=1}
C {devices/lab_pin.sym} 1640 -130 0 0 {name=l85 sig_type=std_logic lab=xa2}
C {devices/lab_pin.sym} 1640 -70 0 0 {name=l86 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1760 -100 0 0 {name=C25 value=\{0.15f*cscale\} m=1}
C {devices/lab_pin.sym} 1760 -130 0 0 {name=l87 sig_type=std_logic lab=xb2}
C {devices/lab_pin.sym} 1760 -70 0 0 {name=l88 sig_type=std_logic lab=vss}
