v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} 0 -260 0 0 0.3 0.3 {}
T {tia.sch  inverter TIA with common-mode control} 0 -230 0 0 0.3 0.3 {}
T {------------------------------------------------------------} 0 -200 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vss}
T {OUTP HALF} 0 -140 0 0 0.3 0.3 {}
C {asap7/pmos_lvt.sym} 0 0 0 0 {name=M1 l=20n nfin=96}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {nfin 96: loop gm for 20 GHz with five taps and four slicers} 40 -20 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 0 200 0 0 {name=M2 l=20n nfin=96}
C {devices/lab_pin.sym} 20 170 0 0 {name=l5 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 230 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=vss}
T {nfin 96: loop gm for 20 GHz with five taps and four slicers} 40 180 0 0 0.15 0.15 {}
C {devices/res.sym} 0 400 0 0 {name=R1 value="\{1k*rscale\}"}
C {devices/lab_pin.sym} 0 370 0 0 {name=l9 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 0 430 0 0 {name=l10 sig_type=std_logic lab=inp}
T {1k: full-scale tap gain about 1.5 at tt} 20 390 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 400 0 0 0 {name=M3 l=20n nfin=24}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l11 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 380 0 0 0 {name=l12 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 420 30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l14 sig_type=std_logic lab=vdd}
T {nfin 24: holds the output common mode at the trip point} 440 -20 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 400 200 0 0 {name=M4 l=20n nfin=24}
C {devices/lab_pin.sym} 420 170 0 0 {name=l15 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 380 200 0 0 {name=l16 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 420 230 0 0 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 200 0 0 {name=l18 sig_type=std_logic lab=vss}
T {nfin 24: holds the output common mode at the trip point} 440 180 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 400 400 0 0 {name=M5 l=20n nfin=18}
C {devices/lab_pin.sym} 420 370 0 0 {name=l19 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 380 400 0 0 {name=l20 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 420 430 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 400 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {nfin 18: cancels most of the 24-fin load for difference signals, never latches} 440 380 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 400 600 0 0 {name=M6 l=20n nfin=18}
C {devices/lab_pin.sym} 420 570 0 0 {name=l23 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 380 600 0 0 {name=l24 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 420 630 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 600 0 0 {name=l26 sig_type=std_logic lab=vss}
T {nfin 18: cancels most of the 24-fin load for difference signals, never latches} 440 580 0 0 0.15 0.15 {}
T {OUTN HALF} 1200 -140 0 0 0.3 0.3 {}
C {asap7/pmos_lvt.sym} 1200 0 0 0 {name=M7 l=20n nfin=96}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l27 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l28 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {nfin 96: loop gm for 20 GHz with five taps and four slicers} 1240 -20 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1200 200 0 0 {name=M8 l=20n nfin=96}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l31 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l32 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l34 sig_type=std_logic lab=vss}
T {nfin 96: loop gm for 20 GHz with five taps and four slicers} 1240 180 0 0 0.15 0.15 {}
C {devices/res.sym} 1200 400 0 0 {name=R2 value="\{1k*rscale\}"}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l35 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l36 sig_type=std_logic lab=inn}
T {1k: full-scale tap gain about 1.5 at tt} 1220 390 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1600 0 0 0 {name=M9 l=20n nfin=24}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l37 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l38 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {nfin 24: holds the output common mode at the trip point} 1640 -20 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1600 200 0 0 {name=M10 l=20n nfin=24}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l41 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l42 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l44 sig_type=std_logic lab=vss}
T {nfin 24: holds the output common mode at the trip point} 1640 180 0 0 0.15 0.15 {}
C {asap7/pmos_lvt.sym} 1600 400 0 0 {name=M11 l=20n nfin=18}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l45 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l46 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {nfin 18: cancels most of the 24-fin load for difference signals, never latches} 1640 380 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 1600 600 0 0 {name=M12 l=20n nfin=18}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l49 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l50 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l52 sig_type=std_logic lab=vss}
T {nfin 18: cancels most of the 24-fin load for difference signals, never latches} 1640 580 0 0 0.15 0.15 {}
