v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=ckp}
C {devices/ipin.sym} -200 20 0 0 {name=p2 lab=ckn}
C {devices/opin.sym} -200 40 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -200 60 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -200 80 0 0 {name=p5 lab=ibias}
C {devices/iopin.sym} -200 100 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 120 0 0 {name=p7 lab=vss}
C {asap7/nmos_lvt.sym} 0 0 0 0 {name=Mbias l=20n nfin=2}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {nfin 2: 20 uA, as in dcell} 30 40 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 200 0 0 0 {name=Mmir l=20n nfin=2}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=vbp}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {nfin 2: 20 uA to PMOS side} 230 40 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 400 0 0 0 {name=Mdiop l=20n nfin=4}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=vbp}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=vbp}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
T {nfin 4: PMOS reference} 430 40 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 600 0 0 0 {name=Mbap l=20n nfin=4}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=a}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=ckp}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
T {nfin 4: same buffer as the PD clock} 630 40 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 800 0 0 0 {name=Mban l=20n nfin=2}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 lab=a}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=ckp}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
T {nfin 2} 830 40 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1000 0 0 0 {name=Mbbp l=20n nfin=4}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l21 lab=b}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=ckn}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=vdd}
T {nfin 4: same buffer as the PD clock} 1030 40 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1200 0 0 0 {name=Mbbn l=20n nfin=2}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l25 lab=b}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=ckn}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 lab=vss}
T {nfin 2} 1230 40 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1400 0 0 0 {name=Mrefp l=20n nfin=4}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l29 lab=ref}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 lab=ref}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l32 lab=vdd}
T {nfin 4: common-mode point} 1430 40 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 160 0 0 {name=Mrefn l=20n nfin=4}
C {devices/lab_pin.sym} 20 130 0 0 {name=l33 lab=ref}
C {devices/lab_pin.sym} -20 160 0 0 {name=l34 lab=ref}
C {devices/lab_pin.sym} 20 190 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 160 0 0 {name=l36 lab=vss}
T {nfin 4: carries no signal current} 30 200 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 200 160 0 0 {name=Mcspp l=20n nfin=4}
C {devices/lab_pin.sym} 220 130 0 0 {name=l37 lab=hpp}
C {devices/lab_pin.sym} 180 160 0 0 {name=l38 lab=vbp}
C {devices/lab_pin.sym} 220 190 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 220 160 0 0 {name=l40 lab=vdd}
T {nfin 4: 20 uA/rscale source} 230 200 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 400 160 0 0 {name=Mswpp l=20n nfin=8}
C {devices/lab_pin.sym} 420 130 0 0 {name=l41 lab=outp}
C {devices/lab_pin.sym} 380 160 0 0 {name=l42 lab=a}
C {devices/lab_pin.sym} 420 190 0 0 {name=l43 lab=hpp}
C {devices/lab_pin.sym} 420 160 0 0 {name=l44 lab=vdd}
T {nfin 8: switch} 430 200 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 600 160 0 0 {name=Mswnp l=20n nfin=4}
C {devices/lab_pin.sym} 620 130 0 0 {name=l45 lab=outp}
C {devices/lab_pin.sym} 580 160 0 0 {name=l46 lab=a}
C {devices/lab_pin.sym} 620 190 0 0 {name=l47 lab=lnp}
C {devices/lab_pin.sym} 620 160 0 0 {name=l48 lab=vss}
T {nfin 4: switch} 630 200 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 800 160 0 0 {name=Mcsnp l=20n nfin=2}
C {devices/lab_pin.sym} 820 130 0 0 {name=l49 lab=lnp}
C {devices/lab_pin.sym} 780 160 0 0 {name=l50 lab=ibias}
C {devices/lab_pin.sym} 820 190 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 820 160 0 0 {name=l52 lab=vss}
T {nfin 2: 20 uA/rscale sink} 830 200 0 0 0.15 0.15 {}
C {devices/res.sym} 1000 160 0 0 {name=Rloadp value="\{3.5k*rscale\}"}
C {devices/lab_pin.sym} 1000 130 0 0 {name=l53 lab=outp}
C {devices/lab_pin.sym} 1000 190 0 0 {name=l54 lab=ref}
T {3.5k: 0.27 Vppd, the line data swing, at every corner} 1030 200 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1200 160 0 0 {name=Mcspn l=20n nfin=4}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l55 lab=hpn}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l56 lab=vbp}
C {devices/lab_pin.sym} 1220 190 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1220 160 0 0 {name=l58 lab=vdd}
T {nfin 4: 20 uA/rscale source} 1230 200 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1400 160 0 0 {name=Mswpn l=20n nfin=8}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l59 lab=outn}
C {devices/lab_pin.sym} 1380 160 0 0 {name=l60 lab=b}
C {devices/lab_pin.sym} 1420 190 0 0 {name=l61 lab=hpn}
C {devices/lab_pin.sym} 1420 160 0 0 {name=l62 lab=vdd}
T {nfin 8: switch} 1430 200 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 320 0 0 {name=Mswnn l=20n nfin=4}
C {devices/lab_pin.sym} 20 290 0 0 {name=l63 lab=outn}
C {devices/lab_pin.sym} -20 320 0 0 {name=l64 lab=b}
C {devices/lab_pin.sym} 20 350 0 0 {name=l65 lab=lnn}
C {devices/lab_pin.sym} 20 320 0 0 {name=l66 lab=vss}
T {nfin 4: switch} 30 360 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 200 320 0 0 {name=Mcsnn l=20n nfin=2}
C {devices/lab_pin.sym} 220 290 0 0 {name=l67 lab=lnn}
C {devices/lab_pin.sym} 180 320 0 0 {name=l68 lab=ibias}
C {devices/lab_pin.sym} 220 350 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 220 320 0 0 {name=l70 lab=vss}
T {nfin 2: 20 uA/rscale sink} 230 360 0 0 0.15 0.15 {}
C {devices/res.sym} 400 320 0 0 {name=Rloadn value="\{3.5k*rscale\}"}
C {devices/lab_pin.sym} 400 290 0 0 {name=l71 lab=outn}
C {devices/lab_pin.sym} 400 350 0 0 {name=l72 lab=ref}
T {3.5k: 0.27 Vppd, the line data swing, at every corner} 430 360 0 0 0.15 0.15 {}
C {devices/capa.sym} 600 320 0 0 {name=Cw0 value="\{0.15f*cscale*dlwire\}"}
C {devices/lab_pin.sym} 600 290 0 0 {name=l73 lab=a}
C {devices/lab_pin.sym} 600 350 0 0 {name=l74 lab=vss}
C {devices/capa.sym} 800 320 0 0 {name=Cw1 value="\{0.15f*cscale*dlwire\}"}
C {devices/lab_pin.sym} 800 290 0 0 {name=l75 lab=b}
C {devices/lab_pin.sym} 800 350 0 0 {name=l76 lab=vss}
C {devices/capa.sym} 1000 320 0 0 {name=Cw2 value="\{0.15f*cscale*dlwire\}"}
C {devices/lab_pin.sym} 1000 290 0 0 {name=l77 lab=ckn}
C {devices/lab_pin.sym} 1000 350 0 0 {name=l78 lab=vss}
C {devices/capa.sym} 1200 320 0 0 {name=Cw3 value="\{0.15f*cscale*dlwire\}"}
C {devices/lab_pin.sym} 1200 290 0 0 {name=l79 lab=ckp}
C {devices/lab_pin.sym} 1200 350 0 0 {name=l80 lab=vss}
C {devices/capa.sym} 1400 320 0 0 {name=Cw4 value="\{0.15f*cscale*dlwire\}"}
C {devices/lab_pin.sym} 1400 290 0 0 {name=l81 lab=hpn}
C {devices/lab_pin.sym} 1400 350 0 0 {name=l82 lab=vss}
C {devices/capa.sym} 0 480 0 0 {name=Cw5 value="\{0.15f*cscale*dlwire\}"}
C {devices/lab_pin.sym} 0 450 0 0 {name=l83 lab=hpp}
C {devices/lab_pin.sym} 0 510 0 0 {name=l84 lab=vss}
C {devices/capa.sym} 200 480 0 0 {name=Cw6 value="\{0.15f*cscale*dlwire\}"}
C {devices/lab_pin.sym} 200 450 0 0 {name=l85 lab=ibias}
C {devices/lab_pin.sym} 200 510 0 0 {name=l86 lab=vss}
C {devices/capa.sym} 400 480 0 0 {name=Cw7 value="\{0.15f*cscale*dlwire\}"}
C {devices/lab_pin.sym} 400 450 0 0 {name=l87 lab=lnn}
C {devices/lab_pin.sym} 400 510 0 0 {name=l88 lab=vss}
C {devices/capa.sym} 600 480 0 0 {name=Cw8 value="\{0.15f*cscale*dlwire\}"}
C {devices/lab_pin.sym} 600 450 0 0 {name=l89 lab=lnp}
C {devices/lab_pin.sym} 600 510 0 0 {name=l90 lab=vss}
C {devices/capa.sym} 800 480 0 0 {name=Cw9 value="\{0.15f*cscale*dlwire\}"}
C {devices/lab_pin.sym} 800 450 0 0 {name=l91 lab=outn}
C {devices/lab_pin.sym} 800 510 0 0 {name=l92 lab=vss}
C {devices/capa.sym} 1000 480 0 0 {name=Cw10 value="\{0.15f*cscale*dlwire\}"}
C {devices/lab_pin.sym} 1000 450 0 0 {name=l93 lab=outp}
C {devices/lab_pin.sym} 1000 510 0 0 {name=l94 lab=vss}
C {devices/capa.sym} 1200 480 0 0 {name=Cw11 value="\{0.15f*cscale*dlwire\}"}
C {devices/lab_pin.sym} 1200 450 0 0 {name=l95 lab=ref}
C {devices/lab_pin.sym} 1200 510 0 0 {name=l96 lab=vss}
C {devices/capa.sym} 1400 480 0 0 {name=Cw12 value="\{0.15f*cscale*dlwire\}"}
C {devices/lab_pin.sym} 1400 450 0 0 {name=l97 lab=vbp}
C {devices/lab_pin.sym} 1400 510 0 0 {name=l98 lab=vss}
