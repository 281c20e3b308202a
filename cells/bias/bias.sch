v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=iref}
C {devices/ipin.sym} -200 20 0 0 {name=p2 lab=clk}
C {devices/opin.sym} -200 40 0 0 {name=p3 lab=i_ctle}
C {devices/opin.sym} -200 60 0 0 {name=p4 lab=i_tap0}
C {devices/opin.sym} -200 80 0 0 {name=p5 lab=i_tap1}
C {devices/opin.sym} -200 100 0 0 {name=p6 lab=i_tap2}
C {devices/opin.sym} -200 120 0 0 {name=p7 lab=i_tap3}
C {devices/opin.sym} -200 140 0 0 {name=p8 lab=i_tap4}
C {devices/opin.sym} -200 160 0 0 {name=p9 lab=i_edac}
C {devices/opin.sym} -200 180 0 0 {name=p10 lab=i_rep_in}
C {devices/opin.sym} -200 200 0 0 {name=p11 lab=vfoot}
C {devices/iopin.sym} -200 220 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -200 240 0 0 {name=p13 lab=vss}
C {asap7/nmos_lvt.sym} 0 0 0 0 {name=Mref l=20n nfin=4}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=iref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {nfin 4: reference diode, 20 uA} 30 40 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 200 0 0 0 {name=Mfix l=20n nfin=4}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=vbf}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=iref}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {nfin 4: 1:1 copy of Mref} 230 40 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 400 0 0 0 {name=Mfixd l=20n nfin=8}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=vbf}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=vbf}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
T {nfin 8: low Vgs, so Vds near that of outputs} 430 40 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 600 0 0 0 {name=Mctle l=20n nfin=8}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=i_ctle}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=vbf}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
T {nfin 8: 20 uA/rscale out} 630 40 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 800 0 0 0 {name=Mtap0 l=20n nfin=8}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 lab=i_tap0}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=vbf}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=vdd}
T {nfin 8: 20 uA/rscale out} 830 40 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1000 0 0 0 {name=Mtap1 l=20n nfin=8}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l21 lab=i_tap1}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=vbf}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=vdd}
T {nfin 8: 20 uA/rscale out} 1030 40 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1200 0 0 0 {name=Mtap2 l=20n nfin=8}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l25 lab=i_tap2}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=vbf}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 lab=vdd}
T {nfin 8: 20 uA/rscale out} 1230 40 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1400 0 0 0 {name=Mtap3 l=20n nfin=8}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l29 lab=i_tap3}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 lab=vbf}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l32 lab=vdd}
T {nfin 8: 20 uA/rscale out} 1430 40 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 0 160 0 0 {name=Mtap4 l=20n nfin=8}
C {devices/lab_pin.sym} 20 130 0 0 {name=l33 lab=i_tap4}
C {devices/lab_pin.sym} -20 160 0 0 {name=l34 lab=vbf}
C {devices/lab_pin.sym} 20 190 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 20 160 0 0 {name=l36 lab=vdd}
T {nfin 8: 20 uA/rscale out} 30 200 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 200 160 0 0 {name=Medac l=20n nfin=8}
C {devices/lab_pin.sym} 220 130 0 0 {name=l37 lab=i_edac}
C {devices/lab_pin.sym} 180 160 0 0 {name=l38 lab=vbf}
C {devices/lab_pin.sym} 220 190 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 220 160 0 0 {name=l40 lab=vdd}
T {nfin 8: 20 uA/rscale out} 230 200 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 400 160 0 0 {name=Mrep_in l=20n nfin=8}
C {devices/lab_pin.sym} 420 130 0 0 {name=l41 lab=i_rep_in}
C {devices/lab_pin.sym} 380 160 0 0 {name=l42 lab=vbf}
C {devices/lab_pin.sym} 420 190 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 420 160 0 0 {name=l44 lab=vdd}
T {nfin 8: 20 uA/rscale out} 430 200 0 0 0.15 0.15 {}
C {devices/capa.sym} 600 160 0 0 {name=Cf value="\{500f*cscale\}"}
C {devices/lab_pin.sym} 600 130 0 0 {name=l45 lab=vs}
C {devices/lab_pin.sym} 600 190 0 0 {name=l46 lab=vss}
T {500f: holds vs between transfers} 630 200 0 0 0.15 0.15 {}
C {devices/capa.sym} 800 160 0 0 {name=Cbp value="\{2p*cscale\}"}
C {devices/lab_pin.sym} 800 130 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 800 190 0 0 {name=l48 lab=vbp}
T {2p: dominant pole of the loop, at the OTA output} 830 200 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1000 160 0 0 {name=Msw1 l=20n nfin=16}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l49 lab=vs}
C {devices/lab_pin.sym} 980 160 0 0 {name=l50 lab=ph1}
C {devices/lab_pin.sym} 1020 190 0 0 {name=l51 lab=sc}
C {devices/lab_pin.sym} 1020 160 0 0 {name=l52 lab=vss}
T {nfin 16: settles Csc within a phase} 1030 200 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1200 160 0 0 {name=Msw2 l=20n nfin=16}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l53 lab=sc}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l54 lab=ph2}
C {devices/lab_pin.sym} 1220 190 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1220 160 0 0 {name=l56 lab=vss}
T {nfin 16: empties Csc within a phase} 1230 200 0 0 0.15 0.15 {}
C {devices/capa.sym} 1400 160 0 0 {name=Csc value="\{112f*cscale\}"}
C {devices/lab_pin.sym} 1400 130 0 0 {name=l57 lab=sc}
C {devices/lab_pin.sym} 1400 190 0 0 {name=l58 lab=vss}
T {112f: R = 1/(2 GHz Csc), 20 uA a branch at tt} 1430 200 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 0 320 0 0 {name=Mckp l=20n nfin=2}
C {devices/lab_pin.sym} 20 290 0 0 {name=l59 lab=clkb}
C {devices/lab_pin.sym} -20 320 0 0 {name=l60 lab=clk}
C {devices/lab_pin.sym} 20 350 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 20 320 0 0 {name=l62 lab=vdd}
C {asap7/nmos_lvt.sym} 200 320 0 0 {name=Mckn l=20n nfin=1}
C {devices/lab_pin.sym} 220 290 0 0 {name=l63 lab=clkb}
C {devices/lab_pin.sym} 180 320 0 0 {name=l64 lab=clk}
C {devices/lab_pin.sym} 220 350 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 220 320 0 0 {name=l66 lab=vss}
C {asap7/pmos_lvt.sym} 400 320 0 0 {name=Mo1a l=20n nfin=4}
C {devices/lab_pin.sym} 420 290 0 0 {name=l67 lab=o1}
C {devices/lab_pin.sym} 380 320 0 0 {name=l68 lab=clkb}
C {devices/lab_pin.sym} 420 350 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 420 320 0 0 {name=l70 lab=vdd}
C {asap7/pmos_lvt.sym} 600 320 0 0 {name=Mo1b l=20n nfin=4}
C {devices/lab_pin.sym} 620 290 0 0 {name=l71 lab=ph1}
C {devices/lab_pin.sym} 580 320 0 0 {name=l72 lab=ph2d}
C {devices/lab_pin.sym} 620 350 0 0 {name=l73 lab=o1}
C {devices/lab_pin.sym} 620 320 0 0 {name=l74 lab=vdd}
C {asap7/nmos_lvt.sym} 800 320 0 0 {name=Mo1c l=20n nfin=1}
C {devices/lab_pin.sym} 820 290 0 0 {name=l75 lab=ph1}
C {devices/lab_pin.sym} 780 320 0 0 {name=l76 lab=clkb}
C {devices/lab_pin.sym} 820 350 0 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 820 320 0 0 {name=l78 lab=vss}
C {asap7/nmos_lvt.sym} 1000 320 0 0 {name=Mo1d l=20n nfin=1}
C {devices/lab_pin.sym} 1020 290 0 0 {name=l79 lab=ph1}
C {devices/lab_pin.sym} 980 320 0 0 {name=l80 lab=ph2d}
C {devices/lab_pin.sym} 1020 350 0 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1020 320 0 0 {name=l82 lab=vss}
C {asap7/pmos_lvt.sym} 1200 320 0 0 {name=Mo2a l=20n nfin=4}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l83 lab=o2}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l84 lab=clk}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l86 lab=vdd}
C {asap7/pmos_lvt.sym} 1400 320 0 0 {name=Mo2b l=20n nfin=4}
C {devices/lab_pin.sym} 1420 290 0 0 {name=l87 lab=ph2}
C {devices/lab_pin.sym} 1380 320 0 0 {name=l88 lab=ph1d}
C {devices/lab_pin.sym} 1420 350 0 0 {name=l89 lab=o2}
C {devices/lab_pin.sym} 1420 320 0 0 {name=l90 lab=vdd}
C {asap7/nmos_lvt.sym} 0 480 0 0 {name=Mo2c l=20n nfin=1}
C {devices/lab_pin.sym} 20 450 0 0 {name=l91 lab=ph2}
C {devices/lab_pin.sym} -20 480 0 0 {name=l92 lab=clk}
C {devices/lab_pin.sym} 20 510 0 0 {name=l93 lab=vss}
C {devices/lab_pin.sym} 20 480 0 0 {name=l94 lab=vss}
C {asap7/nmos_lvt.sym} 200 480 0 0 {name=Mo2d l=20n nfin=1}
C {devices/lab_pin.sym} 220 450 0 0 {name=l95 lab=ph2}
C {devices/lab_pin.sym} 180 480 0 0 {name=l96 lab=ph1d}
C {devices/lab_pin.sym} 220 510 0 0 {name=l97 lab=vss}
C {devices/lab_pin.sym} 220 480 0 0 {name=l98 lab=vss}
C {asap7/pmos_lvt.sym} 400 480 0 0 {name=Md1p l=20n nfin=1}
C {devices/lab_pin.sym} 420 450 0 0 {name=l99 lab=ph1x}
C {devices/lab_pin.sym} 380 480 0 0 {name=l100 lab=ph1}
C {devices/lab_pin.sym} 420 510 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 420 480 0 0 {name=l102 lab=vdd}
C {asap7/nmos_lvt.sym} 600 480 0 0 {name=Md1n l=20n nfin=1}
C {devices/lab_pin.sym} 620 450 0 0 {name=l103 lab=ph1x}
C {devices/lab_pin.sym} 580 480 0 0 {name=l104 lab=ph1}
C {devices/lab_pin.sym} 620 510 0 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} 620 480 0 0 {name=l106 lab=vss}
C {asap7/pmos_lvt.sym} 800 480 0 0 {name=Md2p l=20n nfin=1}
C {devices/lab_pin.sym} 820 450 0 0 {name=l107 lab=ph1d}
C {devices/lab_pin.sym} 780 480 0 0 {name=l108 lab=ph1x}
C {devices/lab_pin.sym} 820 510 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 820 480 0 0 {name=l110 lab=vdd}
C {asap7/nmos_lvt.sym} 1000 480 0 0 {name=Md2n l=20n nfin=1}
C {devices/lab_pin.sym} 1020 450 0 0 {name=l111 lab=ph1d}
C {devices/lab_pin.sym} 980 480 0 0 {name=l112 lab=ph1x}
C {devices/lab_pin.sym} 1020 510 0 0 {name=l113 lab=vss}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l114 lab=vss}
C {asap7/pmos_lvt.sym} 1200 480 0 0 {name=Md3p l=20n nfin=1}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l115 lab=ph2x}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l116 lab=ph2}
C {devices/lab_pin.sym} 1220 510 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l118 lab=vdd}
C {asap7/nmos_lvt.sym} 1400 480 0 0 {name=Md3n l=20n nfin=1}
C {devices/lab_pin.sym} 1420 450 0 0 {name=l119 lab=ph2x}
C {devices/lab_pin.sym} 1380 480 0 0 {name=l120 lab=ph2}
C {devices/lab_pin.sym} 1420 510 0 0 {name=l121 lab=vss}
C {devices/lab_pin.sym} 1420 480 0 0 {name=l122 lab=vss}
C {asap7/pmos_lvt.sym} 0 640 0 0 {name=Md4p l=20n nfin=1}
C {devices/lab_pin.sym} 20 610 0 0 {name=l123 lab=ph2d}
C {devices/lab_pin.sym} -20 640 0 0 {name=l124 lab=ph2x}
C {devices/lab_pin.sym} 20 670 0 0 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 20 640 0 0 {name=l126 lab=vdd}
C {asap7/nmos_lvt.sym} 200 640 0 0 {name=Md4n l=20n nfin=1}
C {devices/lab_pin.sym} 220 610 0 0 {name=l127 lab=ph2d}
C {devices/lab_pin.sym} 180 640 0 0 {name=l128 lab=ph2x}
C {devices/lab_pin.sym} 220 670 0 0 {name=l129 lab=vss}
C {devices/lab_pin.sym} 220 640 0 0 {name=l130 lab=vss}
C {asap7/pmos_lvt.sym} 400 640 0 0 {name=Mp1 l=20n nfin=16}
C {devices/lab_pin.sym} 420 610 0 0 {name=l131 lab=a1}
C {devices/lab_pin.sym} 380 640 0 0 {name=l132 lab=vbp}
C {devices/lab_pin.sym} 420 670 0 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 420 640 0 0 {name=l134 lab=vdd}
T {nfin 16: wide, low Vdsat above a1 at ss} 430 680 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 600 640 0 0 {name=Mp2 l=20n nfin=16}
C {devices/lab_pin.sym} 620 610 0 0 {name=l135 lab=a2}
C {devices/lab_pin.sym} 580 640 0 0 {name=l136 lab=vbp}
C {devices/lab_pin.sym} 620 670 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 620 640 0 0 {name=l138 lab=vdd}
T {nfin 16: matches Mp1, the OTA equalises a1 and a2} 630 680 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 800 640 0 0 {name=Mr1ap l=20n nfin=13}
C {devices/lab_pin.sym} 820 610 0 0 {name=l139 lab=g1a}
C {devices/lab_pin.sym} 780 640 0 0 {name=l140 lab=g1a}
C {devices/lab_pin.sym} 820 670 0 0 {name=l141 lab=a1}
C {devices/lab_pin.sym} 820 640 0 0 {name=l142 lab=vdd}
T {nfin 13: with Mr1b 26 fins at 1/60 of a cell, same density} 830 680 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1000 640 0 0 {name=Mr1an l=20n nfin=13}
C {devices/lab_pin.sym} 1020 610 0 0 {name=l143 lab=g1a}
C {devices/lab_pin.sym} 980 640 0 0 {name=l144 lab=g1a}
C {devices/lab_pin.sym} 1020 670 0 0 {name=l145 lab=vss}
C {devices/lab_pin.sym} 1020 640 0 0 {name=l146 lab=vss}
T {nfin 13: NMOS of the replica inverter, cell density} 1030 680 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1200 640 0 0 {name=Mr1bp l=20n nfin=13}
C {devices/lab_pin.sym} 1220 610 0 0 {name=l147 lab=g1b}
C {devices/lab_pin.sym} 1180 640 0 0 {name=l148 lab=g1b}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l149 lab=a1}
C {devices/lab_pin.sym} 1220 640 0 0 {name=l150 lab=vdd}
T {nfin 13: second inverter of the replica pair} 1230 680 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1400 640 0 0 {name=Mr1bn l=20n nfin=13}
C {devices/lab_pin.sym} 1420 610 0 0 {name=l151 lab=g1b}
C {devices/lab_pin.sym} 1380 640 0 0 {name=l152 lab=g1b}
C {devices/lab_pin.sym} 1420 670 0 0 {name=l153 lab=vss}
C {devices/lab_pin.sym} 1420 640 0 0 {name=l154 lab=vss}
T {nfin 13: second inverter of the replica pair} 1430 680 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 0 800 0 0 {name=Mr2ap l=20n nfin=52}
C {devices/lab_pin.sym} 20 770 0 0 {name=l155 lab=g2a}
C {devices/lab_pin.sym} -20 800 0 0 {name=l156 lab=g2a}
C {devices/lab_pin.sym} 20 830 0 0 {name=l157 lab=a2}
C {devices/lab_pin.sym} 20 800 0 0 {name=l158 lab=vdd}
T {nfin 52: K = 4, its drop is IR smaller} 30 840 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 200 800 0 0 {name=Mr2an l=20n nfin=52}
C {devices/lab_pin.sym} 220 770 0 0 {name=l159 lab=g2a}
C {devices/lab_pin.sym} 180 800 0 0 {name=l160 lab=g2a}
C {devices/lab_pin.sym} 220 830 0 0 {name=l161 lab=vs}
C {devices/lab_pin.sym} 220 800 0 0 {name=l162 lab=vss}
T {nfin 52: K = 4 copy on the resistor} 230 840 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 400 800 0 0 {name=Mr2bp l=20n nfin=52}
C {devices/lab_pin.sym} 420 770 0 0 {name=l163 lab=g2b}
C {devices/lab_pin.sym} 380 800 0 0 {name=l164 lab=g2b}
C {devices/lab_pin.sym} 420 830 0 0 {name=l165 lab=a2}
C {devices/lab_pin.sym} 420 800 0 0 {name=l166 lab=vdd}
T {nfin 52: K = 4 copy of the second inverter} 430 840 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 600 800 0 0 {name=Mr2bn l=20n nfin=52}
C {devices/lab_pin.sym} 620 770 0 0 {name=l167 lab=g2b}
C {devices/lab_pin.sym} 580 800 0 0 {name=l168 lab=g2b}
C {devices/lab_pin.sym} 620 830 0 0 {name=l169 lab=vs}
C {devices/lab_pin.sym} 620 800 0 0 {name=l170 lab=vss}
T {nfin 52: K = 4 copy of the second inverter} 630 840 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 800 800 0 0 {name=Mo1 l=20n nfin=4}
C {devices/lab_pin.sym} 820 770 0 0 {name=l171 lab=od}
C {devices/lab_pin.sym} 780 800 0 0 {name=l172 lab=a2}
C {devices/lab_pin.sym} 820 830 0 0 {name=l173 lab=ot}
C {devices/lab_pin.sym} 820 800 0 0 {name=l174 lab=vss}
T {nfin 4: OTA input, a2 side} 830 840 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1000 800 0 0 {name=Mo2 l=20n nfin=4}
C {devices/lab_pin.sym} 1020 770 0 0 {name=l175 lab=vbp}
C {devices/lab_pin.sym} 980 800 0 0 {name=l176 lab=a1}
C {devices/lab_pin.sym} 1020 830 0 0 {name=l177 lab=ot}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l178 lab=vss}
T {nfin 4: OTA input, a1 side} 1030 840 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1200 800 0 0 {name=Mo3 l=20n nfin=4}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l179 lab=od}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l180 lab=od}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l182 lab=vdd}
T {nfin 4: OTA load diode} 1230 840 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1400 800 0 0 {name=Mo4 l=20n nfin=4}
C {devices/lab_pin.sym} 1420 770 0 0 {name=l183 lab=vbp}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l184 lab=od}
C {devices/lab_pin.sym} 1420 830 0 0 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l186 lab=vdd}
T {nfin 4: OTA load} 1430 840 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 960 0 0 {name=Mot l=20n nfin=2}
C {devices/lab_pin.sym} 20 930 0 0 {name=l187 lab=ot}
C {devices/lab_pin.sym} -20 960 0 0 {name=l188 lab=iref}
C {devices/lab_pin.sym} 20 990 0 0 {name=l189 lab=vss}
C {devices/lab_pin.sym} 20 960 0 0 {name=l190 lab=vss}
T {nfin 2: OTA tail, 10 uA from iref} 30 1000 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 200 960 0 0 {name=Mp3 l=20n nfin=96}
C {devices/lab_pin.sym} 220 930 0 0 {name=l191 lab=vfoot}
C {devices/lab_pin.sym} 180 960 0 0 {name=l192 lab=vbp}
C {devices/lab_pin.sym} 220 990 0 0 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 220 960 0 0 {name=l194 lab=vdd}
T {nfin 96: 6x the loop into the footer diode} 230 1000 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 400 960 0 0 {name=Mfd l=20n nfin=48}
C {devices/lab_pin.sym} 420 930 0 0 {name=l195 lab=vfoot}
C {devices/lab_pin.sym} 380 960 0 0 {name=l196 lab=vfoot}
C {devices/lab_pin.sym} 420 990 0 0 {name=l197 lab=vss}
C {devices/lab_pin.sym} 420 960 0 0 {name=l198 lab=vss}
T {nfin 48: one diode for all six footers, 1:10} 430 1000 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 600 960 0 0 {name=Msp l=20n nfin=1}
C {devices/lab_pin.sym} 620 930 0 0 {name=l199 lab=st}
C {devices/lab_pin.sym} 580 960 0 0 {name=l200 lab=a1}
C {devices/lab_pin.sym} 620 990 0 0 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 620 960 0 0 {name=l202 lab=vdd}
T {nfin 1: weak, low trip point} 630 1000 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 800 960 0 0 {name=Msn l=20n nfin=4}
C {devices/lab_pin.sym} 820 930 0 0 {name=l203 lab=st}
C {devices/lab_pin.sym} 780 960 0 0 {name=l204 lab=a1}
C {devices/lab_pin.sym} 820 990 0 0 {name=l205 lab=vss}
C {devices/lab_pin.sym} 820 960 0 0 {name=l206 lab=vss}
T {nfin 4: releases start-up once a1 rises} 830 1000 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1000 960 0 0 {name=Msu l=20n nfin=1}
C {devices/lab_pin.sym} 1020 930 0 0 {name=l207 lab=vbp}
C {devices/lab_pin.sym} 980 960 0 0 {name=l208 lab=st}
C {devices/lab_pin.sym} 1020 990 0 0 {name=l209 lab=vss}
C {devices/lab_pin.sym} 1020 960 0 0 {name=l210 lab=vss}
T {nfin 1: pulls vbp from zero current} 1030 1000 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 960 0 0 {name=Cw0 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l211 lab=a1}
C {devices/lab_pin.sym} 1200 990 0 0 {name=l212 lab=vss}
C {devices/capa.sym} 1400 960 0 0 {name=Cw1 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 1400 930 0 0 {name=l213 lab=a2}
C {devices/lab_pin.sym} 1400 990 0 0 {name=l214 lab=vss}
C {devices/capa.sym} 0 1120 0 0 {name=Cw2 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 0 1090 0 0 {name=l215 lab=clk}
C {devices/lab_pin.sym} 0 1150 0 0 {name=l216 lab=vss}
C {devices/capa.sym} 200 1120 0 0 {name=Cw3 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 200 1090 0 0 {name=l217 lab=clkb}
C {devices/lab_pin.sym} 200 1150 0 0 {name=l218 lab=vss}
C {devices/capa.sym} 400 1120 0 0 {name=Cw4 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 400 1090 0 0 {name=l219 lab=g1a}
C {devices/lab_pin.sym} 400 1150 0 0 {name=l220 lab=vss}
C {devices/capa.sym} 600 1120 0 0 {name=Cw5 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 600 1090 0 0 {name=l221 lab=g1b}
C {devices/lab_pin.sym} 600 1150 0 0 {name=l222 lab=vss}
C {devices/capa.sym} 800 1120 0 0 {name=Cw6 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 800 1090 0 0 {name=l223 lab=g2a}
C {devices/lab_pin.sym} 800 1150 0 0 {name=l224 lab=vss}
C {devices/capa.sym} 1000 1120 0 0 {name=Cw7 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 1000 1090 0 0 {name=l225 lab=g2b}
C {devices/lab_pin.sym} 1000 1150 0 0 {name=l226 lab=vss}
C {devices/capa.sym} 1200 1120 0 0 {name=Cw8 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 1200 1090 0 0 {name=l227 lab=i_ctle}
C {devices/lab_pin.sym} 1200 1150 0 0 {name=l228 lab=vss}
C {devices/capa.sym} 1400 1120 0 0 {name=Cw9 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 1400 1090 0 0 {name=l229 lab=i_edac}
C {devices/lab_pin.sym} 1400 1150 0 0 {name=l230 lab=vss}
C {devices/capa.sym} 0 1280 0 0 {name=Cw10 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 0 1250 0 0 {name=l231 lab=i_rep_in}
C {devices/lab_pin.sym} 0 1310 0 0 {name=l232 lab=vss}
C {devices/capa.sym} 200 1280 0 0 {name=Cw11 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 200 1250 0 0 {name=l233 lab=i_tap0}
C {devices/lab_pin.sym} 200 1310 0 0 {name=l234 lab=vss}
C {devices/capa.sym} 400 1280 0 0 {name=Cw12 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 400 1250 0 0 {name=l235 lab=i_tap1}
C {devices/lab_pin.sym} 400 1310 0 0 {name=l236 lab=vss}
C {devices/capa.sym} 600 1280 0 0 {name=Cw13 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 600 1250 0 0 {name=l237 lab=i_tap2}
C {devices/lab_pin.sym} 600 1310 0 0 {name=l238 lab=vss}
C {devices/capa.sym} 800 1280 0 0 {name=Cw14 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 800 1250 0 0 {name=l239 lab=i_tap3}
C {devices/lab_pin.sym} 800 1310 0 0 {name=l240 lab=vss}
C {devices/capa.sym} 1000 1280 0 0 {name=Cw15 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 1000 1250 0 0 {name=l241 lab=i_tap4}
C {devices/lab_pin.sym} 1000 1310 0 0 {name=l242 lab=vss}
C {devices/capa.sym} 1200 1280 0 0 {name=Cw16 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 1200 1250 0 0 {name=l243 lab=iref}
C {devices/lab_pin.sym} 1200 1310 0 0 {name=l244 lab=vss}
C {devices/capa.sym} 1400 1280 0 0 {name=Cw17 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 1400 1250 0 0 {name=l245 lab=o1}
C {devices/lab_pin.sym} 1400 1310 0 0 {name=l246 lab=vss}
C {devices/capa.sym} 0 1440 0 0 {name=Cw18 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 0 1410 0 0 {name=l247 lab=o2}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l248 lab=vss}
C {devices/capa.sym} 200 1440 0 0 {name=Cw19 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 200 1410 0 0 {name=l249 lab=od}
C {devices/lab_pin.sym} 200 1470 0 0 {name=l250 lab=vss}
C {devices/capa.sym} 400 1440 0 0 {name=Cw20 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 400 1410 0 0 {name=l251 lab=ot}
C {devices/lab_pin.sym} 400 1470 0 0 {name=l252 lab=vss}
C {devices/capa.sym} 600 1440 0 0 {name=Cw21 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 600 1410 0 0 {name=l253 lab=ph1}
C {devices/lab_pin.sym} 600 1470 0 0 {name=l254 lab=vss}
C {devices/capa.sym} 800 1440 0 0 {name=Cw22 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 800 1410 0 0 {name=l255 lab=ph1d}
C {devices/lab_pin.sym} 800 1470 0 0 {name=l256 lab=vss}
C {devices/capa.sym} 1000 1440 0 0 {name=Cw23 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 1000 1410 0 0 {name=l257 lab=ph1x}
C {devices/lab_pin.sym} 1000 1470 0 0 {name=l258 lab=vss}
C {devices/capa.sym} 1200 1440 0 0 {name=Cw24 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 1200 1410 0 0 {name=l259 lab=ph2}
C {devices/lab_pin.sym} 1200 1470 0 0 {name=l260 lab=vss}
C {devices/capa.sym} 1400 1440 0 0 {name=Cw25 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 1400 1410 0 0 {name=l261 lab=ph2d}
C {devices/lab_pin.sym} 1400 1470 0 0 {name=l262 lab=vss}
C {devices/capa.sym} 0 1600 0 0 {name=Cw26 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l263 lab=ph2x}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l264 lab=vss}
C {devices/capa.sym} 200 1600 0 0 {name=Cw27 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 200 1570 0 0 {name=l265 lab=sc}
C {devices/lab_pin.sym} 200 1630 0 0 {name=l266 lab=vss}
C {devices/capa.sym} 400 1600 0 0 {name=Cw28 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 400 1570 0 0 {name=l267 lab=st}
C {devices/lab_pin.sym} 400 1630 0 0 {name=l268 lab=vss}
C {devices/capa.sym} 600 1600 0 0 {name=Cw29 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 600 1570 0 0 {name=l269 lab=vbf}
C {devices/lab_pin.sym} 600 1630 0 0 {name=l270 lab=vss}
C {devices/capa.sym} 800 1600 0 0 {name=Cw30 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 800 1570 0 0 {name=l271 lab=vbp}
C {devices/lab_pin.sym} 800 1630 0 0 {name=l272 lab=vss}
C {devices/capa.sym} 1000 1600 0 0 {name=Cw31 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 1000 1570 0 0 {name=l273 lab=vfoot}
C {devices/lab_pin.sym} 1000 1630 0 0 {name=l274 lab=vss}
C {devices/capa.sym} 1200 1600 0 0 {name=Cw32 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 1200 1570 0 0 {name=l275 lab=vs}
C {devices/lab_pin.sym} 1200 1630 0 0 {name=l276 lab=vss}
