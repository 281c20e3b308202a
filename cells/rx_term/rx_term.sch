v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_term.sch : 100 ohm termination, AC coupling and input bias} -600 -620 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -500 0 0 {name=p1 lab=padp}
C {devices/iopin.sym} -600 -460 0 0 {name=p2 lab=padn}
C {devices/opin.sym} -600 -420 0 0 {name=p3 lab=inp}
C {devices/opin.sym} -600 -380 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} -600 -340 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -600 -300 0 0 {name=p6 lab=vss}
T {termination} -300 -560 0 0 0.25 0.25 {}
C {devices/res.sym} -200 -420 0 0 {name=R1 value=\{50*rscale\} m=1}
C {devices/lab_pin.sym} -200 -450 0 0 {name=l7 sig_type=std_logic lab=padp}
C {devices/lab_pin.sym} -200 -390 0 0 {name=l8 sig_type=std_logic lab=ctap}
T {50 ohm: half of 100 ohm differential} -170 -430 0 0 0.15 0.15 {}
C {devices/res.sym} 0 -420 0 0 {name=R2 value=\{50*rscale\} m=1}
C {devices/lab_pin.sym} 0 -450 0 0 {name=l9 sig_type=std_logic lab=padn}
C {devices/lab_pin.sym} 0 -390 0 0 {name=l10 sig_type=std_logic lab=ctap}
T {as R1} 30 -430 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 -420 0 0 {name=C1 value=\{1p*cscale\} m=1}
C {devices/lab_pin.sym} 200 -450 0 0 {name=l11 sig_type=std_logic lab=ctap}
C {devices/lab_pin.sym} 200 -390 0 0 {name=l12 sig_type=std_logic lab=vss}
T {1 pF: common-mode return of the termination} 230 -430 0 0 0.15 0.15 {}
T {coupling and replica bias} -300 -300 0 0 0.25 0.25 {}
C {devices/capa.sym} -200 -180 0 0 {name=C2 value=\{2p*cscale\} m=1}
C {devices/lab_pin.sym} -200 -210 0 0 {name=l13 sig_type=std_logic lab=padp}
C {devices/lab_pin.sym} -200 -150 0 0 {name=l14 sig_type=std_logic lab=inp}
T {2 pF with 500k: 1 us} -170 -190 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 -180 0 0 {name=C3 value=\{2p*cscale\} m=1}
C {devices/lab_pin.sym} 0 -210 0 0 {name=l15 sig_type=std_logic lab=padn}
C {devices/lab_pin.sym} 0 -150 0 0 {name=l16 sig_type=std_logic lab=inn}
T {as C2} 30 -190 0 0 0.15 0.15 {}
C {devices/res.sym} -200 -20 0 0 {name=R3 value=\{500k*rscale\} m=1}
C {devices/lab_pin.sym} -200 -50 0 0 {name=l17 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -200 10 0 0 {name=l18 sig_type=std_logic lab=vcm}
T {500k: 1 us with C2} -170 -30 0 0 0.15 0.15 {}
C {devices/res.sym} 0 -20 0 0 {name=R4 value=\{500k*rscale\} m=1}
C {devices/lab_pin.sym} 0 -50 0 0 {name=l19 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 0 10 0 0 {name=l20 sig_type=std_logic lab=vcm}
T {as R3} 30 -30 0 0 0.15 0.15 {}
C {devices/res.sym} 250 -180 0 0 {name=R5 value=\{44k*rscale\} m=1}
C {devices/lab_pin.sym} 250 -210 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 250 -150 0 0 {name=l22 sig_type=std_logic lab=vcm}
T {44k: about 7 uA into the replica, 1/100 of a CTLE side} 280 -190 0 0 0.15 0.15 {}
C {asap7/nmos_lvt.sym} 250 -60 0 0 {name=M1 l=20n nfin=8}
C {devices/lab_pin.sym} 270 -90 0 0 {name=l23 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 230 -60 0 0 {name=l39 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 270 -30 0 0 {name=l40 sig_type=std_logic lab=vrep}
C {devices/lab_pin.sym} 270 -60 0 0 {name=l41 sig_type=std_logic lab=vss}
T {nfin 8: replica of one CTLE input device at 1/100 of its fins, so vcm follows its V_GS over temperature} 290 -70 0 0 0.15 0.15 {}
C {devices/res.sym} 250 40 0 0 {name=R6 value=\{15k*rscale\} m=1}
C {devices/lab_pin.sym} 250 10 0 0 {name=l24 sig_type=std_logic lab=vrep}
C {devices/lab_pin.sym} 250 70 0 0 {name=l42 sig_type=std_logic lab=vss}
T {15k: 100 times the CTLE tail, for the same source voltage} 280 30 0 0 0.15 0.15 {}
C {devices/capa.sym} 450 -20 0 0 {name=C4 value=\{4p*cscale\} m=1}
C {devices/lab_pin.sym} 450 -50 0 0 {name=l25 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 450 10 0 0 {name=l26 sig_type=std_logic lab=vss}
T {4 pF: decouples the replica node} 480 -30 0 0 0.15 0.15 {}
T {wire loads} 700 -560 0 0 0.25 0.25 {}
C {devices/capa.sym} 700 -440 0 0 {name=C5 value=\{0.15f*cscale\} m=1}
C {devices/lab_pin.sym} 700 -470 0 0 {name=l27 sig_type=std_logic lab=padp}
C {devices/lab_pin.sym} 700 -410 0 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/capa.sym} 820 -440 0 0 {name=C6 value=\{0.15f*cscale\} m=1}
C {devices/lab_pin.sym} 820 -470 0 0 {name=l29 sig_type=std_logic lab=padn}
C {devices/lab_pin.sym} 820 -410 0 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/capa.sym} 940 -440 0 0 {name=C7 value=\{0.15f*cscale\} m=1}
C {devices/lab_pin.sym} 940 -470 0 0 {name=l31 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 940 -410 0 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/capa.sym} 700 -320 0 0 {name=C8 value=\{0.15f*cscale\} m=1}
C {devices/lab_pin.sym} 700 -350 0 0 {name=l33 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 700 -290 0 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/capa.sym} 820 -320 0 0 {name=C9 value=\{0.15f*cscale\} m=1}
C {devices/lab_pin.sym} 820 -350 0 0 {name=l35 sig_type=std_logic lab=ctap}
C {devices/lab_pin.sym} 820 -290 0 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/capa.sym} 940 -320 0 0 {name=C10 value=\{0.15f*cscale\} m=1}
C {devices/lab_pin.sym} 940 -350 0 0 {name=l37 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 940 -290 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1060 -320 0 0 {name=C11 value=\{0.15f*cscale\} m=1}
C {devices/lab_pin.sym} 1060 -350 0 0 {name=l43 sig_type=std_logic lab=vrep}
C {devices/lab_pin.sym} 1060 -290 0 0 {name=l44 sig_type=std_logic lab=vss}
