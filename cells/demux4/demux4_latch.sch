v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} -400 -200 0 0 0.25 0.25 {}
T {demux4_latch.sch : static latch, transparent while en is high} -400 -170 0 0 0.25 0.25 {}
T {------------------------------------------------------------} -400 -140 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -400 60 0 0 {name=p2 lab=en}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=enb}
C {devices/opin.sym} -400 180 0 0 {name=p4 lab=q}
C {devices/iopin.sym} -400 240 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 300 0 0 {name=p6 lab=vss}
C {asap7/nmos_lvt.sym} 400 0 0 0 {name=MN1 l=20n nfin=2}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l1 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 380 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 420 30 0 0 {name=l3 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 420 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {nfin 2: pass gate, writes a in one FO2 delay} 440 40 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 600 0 0 0 {name=MP1 l=20n nfin=2}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l5 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 620 30 0 0 {name=l7 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 620 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {nfin 2: pass gate, full swing} 640 40 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 800 0 0 0 {name=MP2 l=20n nfin=2}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {nfin 2: storage inverter, drives keeper and output} 840 40 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1000 0 0 0 {name=MN2 l=20n nfin=2}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l13 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 980 0 0 0 {name=l14 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {asap7/pmos_lvt.sym} 1200 0 0 0 {name=MP3 l=20n nfin=1}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=k1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {nfin 1: keeper, weak so d overwrites a} 1240 40 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 400 200 0 0 {name=MP4 l=20n nfin=1}
C {devices/lab_pin.sym} 420 170 0 0 {name=l21 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 380 200 0 0 {name=l22 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 420 230 0 0 {name=l23 sig_type=std_logic lab=k1}
C {devices/lab_pin.sym} 420 200 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {asap7/nmos_lvt.sym} 600 200 0 0 {name=MN3 l=20n nfin=1}
C {devices/lab_pin.sym} 620 170 0 0 {name=l25 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 580 200 0 0 {name=l26 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 620 230 0 0 {name=l27 sig_type=std_logic lab=k2}
C {devices/lab_pin.sym} 620 200 0 0 {name=l28 sig_type=std_logic lab=vss}
T {nfin 1: keeper, off while transparent} 640 240 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 800 200 0 0 {name=MN4 l=20n nfin=1}
C {devices/lab_pin.sym} 820 170 0 0 {name=l29 sig_type=std_logic lab=k2}
C {devices/lab_pin.sym} 780 200 0 0 {name=l30 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 820 230 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 200 0 0 {name=l32 sig_type=std_logic lab=vss}
C {asap7/pmos_lvt.sym} 1000 200 0 0 {name=MP5 l=20n nfin=2}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l33 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 980 200 0 0 {name=l34 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {nfin 2: output, fanout of two pass gates} 1040 240 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1200 200 0 0 {name=MN5 l=20n nfin=2}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l37 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l38 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l40 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 400 0 0 {name=C1 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 400 370 0 0 {name=l41 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 400 430 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 400 0 0 {name=C2 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 600 370 0 0 {name=l43 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 600 430 0 0 {name=l44 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 400 0 0 {name=C3 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 800 370 0 0 {name=l45 sig_type=std_logic lab=k1}
C {devices/lab_pin.sym} 800 430 0 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1000 400 0 0 {name=C4 value="\{0.15f*cscale\}"}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l47 sig_type=std_logic lab=k2}
C {devices/lab_pin.sym} 1000 430 0 0 {name=l48 sig_type=std_logic lab=vss}
