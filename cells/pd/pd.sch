v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=ckp}
C {devices/ipin.sym} -200 20 0 0 {name=p2 lab=ckn}
C {devices/ipin.sym} -200 40 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -200 60 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -200 80 0 0 {name=p5 lab=vote}
C {devices/opin.sym} -200 100 0 0 {name=p6 lab=voteb}
C {devices/iopin.sym} -200 120 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -200 140 0 0 {name=p8 lab=vss}
C {asap7/pmos_lvt.sym} 0 0 0 0 {name=Mbap l=20n nfin=4}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ckp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {nfin 4: copy of rep_in buffer} 30 40 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 200 0 0 0 {name=Mban l=20n nfin=2}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=a}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=ckp}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {nfin 2} 230 40 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 400 0 0 0 {name=Mbbp l=20n nfin=4}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=b1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=ckn}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
T {nfin 4: copy of rep_in buffer} 430 40 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 600 0 0 0 {name=Mbbn l=20n nfin=2}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=b1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=ckn}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
T {nfin 2} 630 40 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 800 0 0 0 {name=Mdpa l=20n nfin=8}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 lab=da}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=a}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=vdd}
T {nfin 8: rep_in switch gate copy} 830 40 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1000 0 0 0 {name=Mdna l=20n nfin=4}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l21 lab=da}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=a}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
T {nfin 4} 1030 40 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1200 0 0 0 {name=Mdpb l=20n nfin=7}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l25 lab=db}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=b1}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 lab=vdd}
T {nfin 7: with Mdlp, rep_in switch gate copy} 1230 40 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1400 0 0 0 {name=Mdnb l=20n nfin=3}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l29 lab=db}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 lab=b1}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l32 lab=vss}
T {nfin 3} 1430 40 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 0 160 0 0 {name=Mdlp l=20n nfin=1}
C {devices/lab_pin.sym} 20 130 0 0 {name=l33 lab=b2}
C {devices/lab_pin.sym} -20 160 0 0 {name=l34 lab=b1}
C {devices/lab_pin.sym} 20 190 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 20 160 0 0 {name=l36 lab=vdd}
T {nfin 1: weak, delay of the stimulus output} 30 200 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 200 160 0 0 {name=Mdln l=20n nfin=1}
C {devices/lab_pin.sym} 220 130 0 0 {name=l37 lab=b2}
C {devices/lab_pin.sym} 180 160 0 0 {name=l38 lab=b1}
C {devices/lab_pin.sym} 220 190 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 220 160 0 0 {name=l40 lab=vss}
T {nfin 1} 230 200 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 400 160 0 0 {name=Mckp l=20n nfin=8}
C {devices/lab_pin.sym} 420 130 0 0 {name=l41 lab=cks}
C {devices/lab_pin.sym} 380 160 0 0 {name=l42 lab=b2}
C {devices/lab_pin.sym} 420 190 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 420 160 0 0 {name=l44 lab=vdd}
T {nfin 8: drives the strongarm clock} 430 200 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 600 160 0 0 {name=Mckn l=20n nfin=4}
C {devices/lab_pin.sym} 620 130 0 0 {name=l45 lab=cks}
C {devices/lab_pin.sym} 580 160 0 0 {name=l46 lab=b2}
C {devices/lab_pin.sym} 620 190 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 620 160 0 0 {name=l48 lab=vss}
T {nfin 4} 630 200 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 800 160 0 0 {name=Mtail l=20n nfin=32}
C {devices/lab_pin.sym} 820 130 0 0 {name=l49 lab=tail}
C {devices/lab_pin.sym} 780 160 0 0 {name=l50 lab=cks}
C {devices/lab_pin.sym} 820 190 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 820 160 0 0 {name=l52 lab=vss}
T {nfin 32: short decision after the clock} 830 200 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1000 160 0 0 {name=Min1 l=20n nfin=64}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l53 lab=x1}
C {devices/lab_pin.sym} 980 160 0 0 {name=l54 lab=inp}
C {devices/lab_pin.sym} 1020 190 0 0 {name=l55 lab=tail}
C {devices/lab_pin.sym} 1020 160 0 0 {name=l56 lab=vss}
T {nfin 64: 2 mV offset sigma} 1030 200 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1200 160 0 0 {name=Min2 l=20n nfin=64}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l57 lab=x2}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l58 lab=inn}
C {devices/lab_pin.sym} 1220 190 0 0 {name=l59 lab=tail}
C {devices/lab_pin.sym} 1220 160 0 0 {name=l60 lab=vss}
T {nfin 64: 2 mV offset sigma} 1230 200 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1400 160 0 0 {name=Mln1 l=20n nfin=16}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l61 lab=o1}
C {devices/lab_pin.sym} 1380 160 0 0 {name=l62 lab=o2}
C {devices/lab_pin.sym} 1420 190 0 0 {name=l63 lab=x1}
C {devices/lab_pin.sym} 1420 160 0 0 {name=l64 lab=vss}
T {nfin 16: latch offset, divided by pair gain} 1430 200 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 320 0 0 {name=Mln2 l=20n nfin=16}
C {devices/lab_pin.sym} 20 290 0 0 {name=l65 lab=o2}
C {devices/lab_pin.sym} -20 320 0 0 {name=l66 lab=o1}
C {devices/lab_pin.sym} 20 350 0 0 {name=l67 lab=x2}
C {devices/lab_pin.sym} 20 320 0 0 {name=l68 lab=vss}
T {nfin 16: as Mln1} 30 360 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 200 320 0 0 {name=Mlp1 l=20n nfin=8}
C {devices/lab_pin.sym} 220 290 0 0 {name=l69 lab=o1}
C {devices/lab_pin.sym} 180 320 0 0 {name=l70 lab=o2}
C {devices/lab_pin.sym} 220 350 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 220 320 0 0 {name=l72 lab=vdd}
T {nfin 8: regeneration, small load on o1} 230 360 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 400 320 0 0 {name=Mlp2 l=20n nfin=8}
C {devices/lab_pin.sym} 420 290 0 0 {name=l73 lab=o2}
C {devices/lab_pin.sym} 380 320 0 0 {name=l74 lab=o1}
C {devices/lab_pin.sym} 420 350 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 420 320 0 0 {name=l76 lab=vdd}
T {nfin 8: as Mlp1} 430 360 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 600 320 0 0 {name=Mrs1 l=20n nfin=2}
C {devices/lab_pin.sym} 620 290 0 0 {name=l77 lab=o1}
C {devices/lab_pin.sym} 580 320 0 0 {name=l78 lab=cks}
C {devices/lab_pin.sym} 620 350 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 620 320 0 0 {name=l80 lab=vdd}
T {nfin 2: reset} 630 360 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 800 320 0 0 {name=Mrs2 l=20n nfin=2}
C {devices/lab_pin.sym} 820 290 0 0 {name=l81 lab=o2}
C {devices/lab_pin.sym} 780 320 0 0 {name=l82 lab=cks}
C {devices/lab_pin.sym} 820 350 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 820 320 0 0 {name=l84 lab=vdd}
T {nfin 2: reset} 830 360 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1000 320 0 0 {name=Mrs3 l=20n nfin=2}
C {devices/lab_pin.sym} 1020 290 0 0 {name=l85 lab=x1}
C {devices/lab_pin.sym} 980 320 0 0 {name=l86 lab=cks}
C {devices/lab_pin.sym} 1020 350 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1020 320 0 0 {name=l88 lab=vdd}
T {nfin 2: reset} 1030 360 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1200 320 0 0 {name=Mrs4 l=20n nfin=2}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l89 lab=x2}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l90 lab=cks}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l92 lab=vdd}
T {nfin 2: reset} 1230 360 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1400 320 0 0 {name=Msa1 l=20n nfin=2}
C {devices/lab_pin.sym} 1420 290 0 0 {name=l93 lab=vote}
C {devices/lab_pin.sym} 1380 320 0 0 {name=l94 lab=o1}
C {devices/lab_pin.sym} 1420 350 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 1420 320 0 0 {name=l96 lab=vdd}
T {nfin 2: SR latch drives one logic input} 1430 360 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 0 480 0 0 {name=Msa2 l=20n nfin=2}
C {devices/lab_pin.sym} 20 450 0 0 {name=l97 lab=vote}
C {devices/lab_pin.sym} -20 480 0 0 {name=l98 lab=voteb}
C {devices/lab_pin.sym} 20 510 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 20 480 0 0 {name=l100 lab=vdd}
T {nfin 2} 30 520 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 200 480 0 0 {name=Msa3 l=20n nfin=2}
C {devices/lab_pin.sym} 220 450 0 0 {name=l101 lab=vote}
C {devices/lab_pin.sym} 180 480 0 0 {name=l102 lab=o1}
C {devices/lab_pin.sym} 220 510 0 0 {name=l103 lab=sa}
C {devices/lab_pin.sym} 220 480 0 0 {name=l104 lab=vss}
T {nfin 2} 230 520 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 400 480 0 0 {name=Msa4 l=20n nfin=2}
C {devices/lab_pin.sym} 420 450 0 0 {name=l105 lab=sa}
C {devices/lab_pin.sym} 380 480 0 0 {name=l106 lab=voteb}
C {devices/lab_pin.sym} 420 510 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 420 480 0 0 {name=l108 lab=vss}
T {nfin 2} 430 520 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 600 480 0 0 {name=Msb1 l=20n nfin=2}
C {devices/lab_pin.sym} 620 450 0 0 {name=l109 lab=voteb}
C {devices/lab_pin.sym} 580 480 0 0 {name=l110 lab=o2}
C {devices/lab_pin.sym} 620 510 0 0 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 620 480 0 0 {name=l112 lab=vdd}
T {nfin 2} 630 520 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 800 480 0 0 {name=Msb2 l=20n nfin=2}
C {devices/lab_pin.sym} 820 450 0 0 {name=l113 lab=voteb}
C {devices/lab_pin.sym} 780 480 0 0 {name=l114 lab=vote}
C {devices/lab_pin.sym} 820 510 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 820 480 0 0 {name=l116 lab=vdd}
T {nfin 2} 830 520 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1000 480 0 0 {name=Msb3 l=20n nfin=2}
C {devices/lab_pin.sym} 1020 450 0 0 {name=l117 lab=voteb}
C {devices/lab_pin.sym} 980 480 0 0 {name=l118 lab=o2}
C {devices/lab_pin.sym} 1020 510 0 0 {name=l119 lab=sb}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l120 lab=vss}
T {nfin 2} 1030 520 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1200 480 0 0 {name=Msb4 l=20n nfin=2}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l121 lab=sb}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l122 lab=vote}
C {devices/lab_pin.sym} 1220 510 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l124 lab=vss}
T {nfin 2} 1230 520 0 0 0.15 0.15 {}
C {devices/capa.sym} 1400 480 0 0 {name=Cw0 value="\{0.15f*cscale*dlwire\}"}
C {devices/lab_pin.sym} 1400 450 0 0 {name=l125 lab=a}
C {devices/lab_pin.sym} 1400 510 0 0 {name=l126 lab=vss}
C {devices/capa.sym} 0 640 0 0 {name=Cw1 value="\{0.15f*cscale*dlwire\}"}
C {devices/lab_pin.sym} 0 610 0 0 {name=l127 lab=b1}
C {devices/lab_pin.sym} 0 670 0 0 {name=l128 lab=vss}
C {devices/capa.sym} 200 640 0 0 {name=Cw2 value="\{0.15f*cscale*dlwire\}"}
C {devices/lab_pin.sym} 200 610 0 0 {name=l129 lab=b2}
C {devices/lab_pin.sym} 200 670 0 0 {name=l130 lab=vss}
C {devices/capa.sym} 400 640 0 0 {name=Cw3 value="\{0.15f*cscale*dlwire\}"}
C {devices/lab_pin.sym} 400 610 0 0 {name=l131 lab=ckn}
C {devices/lab_pin.sym} 400 670 0 0 {name=l132 lab=vss}
C {devices/capa.sym} 600 640 0 0 {name=Cw4 value="\{0.15f*cscale*dlwire\}"}
C {devices/lab_pin.sym} 600 610 0 0 {name=l133 lab=ckp}
C {devices/lab_pin.sym} 600 670 0 0 {name=l134 lab=vss}
C {devices/capa.sym} 800 640 0 0 {name=Cw5 value="\{0.15f*cscale*dlwire\}"}
C {devices/lab_pin.sym} 800 610 0 0 {name=l135 lab=cks}
C {devices/lab_pin.sym} 800 670 0 0 {name=l136 lab=vss}
C {devices/capa.sym} 1000 640 0 0 {name=Cw6 value="\{0.15f*cscale*dlwire\}"}
C {devices/lab_pin.sym} 1000 610 0 0 {name=l137 lab=da}
C {devices/lab_pin.sym} 1000 670 0 0 {name=l138 lab=vss}
C {devices/capa.sym} 1200 640 0 0 {name=Cw7 value="\{0.15f*cscale*dlwire\}"}
C {devices/lab_pin.sym} 1200 610 0 0 {name=l139 lab=db}
C {devices/lab_pin.sym} 1200 670 0 0 {name=l140 lab=vss}
C {devices/capa.sym} 1400 640 0 0 {name=Cw8 value="\{0.15f*cscale*dlwire\}"}
C {devices/lab_pin.sym} 1400 610 0 0 {name=l141 lab=inn}
C {devices/lab_pin.sym} 1400 670 0 0 {name=l142 lab=vss}
C {devices/capa.sym} 0 800 0 0 {name=Cw9 value="\{0.15f*cscale*dlwire\}"}
C {devices/lab_pin.sym} 0 770 0 0 {name=l143 lab=inp}
C {devices/lab_pin.sym} 0 830 0 0 {name=l144 lab=vss}
C {devices/capa.sym} 200 800 0 0 {name=Cw10 value="\{0.15f*cscale*dlwire\}"}
C {devices/lab_pin.sym} 200 770 0 0 {name=l145 lab=o1}
C {devices/lab_pin.sym} 200 830 0 0 {name=l146 lab=vss}
C {devices/capa.sym} 400 800 0 0 {name=Cw11 value="\{0.15f*cscale*dlwire\}"}
C {devices/lab_pin.sym} 400 770 0 0 {name=l147 lab=o2}
C {devices/lab_pin.sym} 400 830 0 0 {name=l148 lab=vss}
C {devices/capa.sym} 600 800 0 0 {name=Cw12 value="\{0.15f*cscale*dlwire\}"}
C {devices/lab_pin.sym} 600 770 0 0 {name=l149 lab=sa}
C {devices/lab_pin.sym} 600 830 0 0 {name=l150 lab=vss}
C {devices/capa.sym} 800 800 0 0 {name=Cw13 value="\{0.15f*cscale*dlwire\}"}
C {devices/lab_pin.sym} 800 770 0 0 {name=l151 lab=sb}
C {devices/lab_pin.sym} 800 830 0 0 {name=l152 lab=vss}
C {devices/capa.sym} 1000 800 0 0 {name=Cw14 value="\{0.15f*cscale*dlwire\}"}
C {devices/lab_pin.sym} 1000 770 0 0 {name=l153 lab=tail}
C {devices/lab_pin.sym} 1000 830 0 0 {name=l154 lab=vss}
C {devices/capa.sym} 1200 800 0 0 {name=Cw15 value="\{0.15f*cscale*dlwire\}"}
C {devices/lab_pin.sym} 1200 770 0 0 {name=l155 lab=vote}
C {devices/lab_pin.sym} 1200 830 0 0 {name=l156 lab=vss}
C {devices/capa.sym} 1400 800 0 0 {name=Cw16 value="\{0.15f*cscale*dlwire\}"}
C {devices/lab_pin.sym} 1400 770 0 0 {name=l157 lab=voteb}
C {devices/lab_pin.sym} 1400 830 0 0 {name=l158 lab=vss}
C {devices/capa.sym} 0 960 0 0 {name=Cw17 value="\{0.15f*cscale*dlwire\}"}
C {devices/lab_pin.sym} 0 930 0 0 {name=l159 lab=x1}
C {devices/lab_pin.sym} 0 990 0 0 {name=l160 lab=vss}
C {devices/capa.sym} 200 960 0 0 {name=Cw18 value="\{0.15f*cscale*dlwire\}"}
C {devices/lab_pin.sym} 200 930 0 0 {name=l161 lab=x2}
C {devices/lab_pin.sym} 200 990 0 0 {name=l162 lab=vss}
