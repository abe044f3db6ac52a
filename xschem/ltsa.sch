v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed by xschem/ltsa_sch.py from sizing/ltsa.toml; edit those, not this file} -480 -440 0 0 0.4 0.4 {}
T {latch-type sense amplifier ltsa} -480 -400 0 0 0.3 0.3 {}
N 20 -210 20 -150 {lab=outp}
N 20 -150 20 -90 {lab=outp}
N -140 -150 20 -150 {lab=outp}
N 20 -150 100 -150 {lab=outp}
N 20 -320 20 -270 {lab=vdd}
N 20 -320 200 -320 {lab=vdd}
N 20 -240 80 -240 {lab=vdd}
N -60 -240 -20 -240 {lab=outn}
N -60 -60 -20 -60 {lab=outn}
N 20 -60 80 -60 {lab=vss}
N 20 -30 20 0 {lab=tail}
N 20 0 200 0 {lab=tail}
N -140 -260 -140 -210 {lab=bl}
N -220 -180 -180 -180 {lab=clk}
N -140 -180 -80 -180 {lab=vdd}
N 380 -210 380 -150 {lab=outn}
N 380 -150 380 -90 {lab=outn}
N 380 -150 540 -150 {lab=outn}
N 300 -150 380 -150 {lab=outn}
N 380 -320 380 -270 {lab=vdd}
N 200 -320 380 -320 {lab=vdd}
N 320 -240 380 -240 {lab=vdd}
N 420 -240 460 -240 {lab=outp}
N 420 -60 460 -60 {lab=outp}
N 320 -60 380 -60 {lab=vss}
N 380 -30 380 0 {lab=tail}
N 200 0 380 0 {lab=tail}
N 540 -260 540 -210 {lab=blb}
N 580 -180 620 -180 {lab=clk}
N 480 -180 540 -180 {lab=vdd}
N 200 0 200 30 {lab=tail}
N 200 90 200 120 {lab=foot}
N 200 120 200 150 {lab=foot}
N 200 210 200 250 {lab=vss}
N 120 60 160 60 {lab=clk}
N 200 60 260 60 {lab=vss}
N 120 180 160 180 {lab=en}
N 200 180 260 180 {lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -160 -180 0 0 {name=P3
W=0.96
L=0.36
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -240 0 0 {name=P1
W=3.8
L=0.35
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -60 0 0 {name=N1
W=6.36
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -180 0 1 {name=P4
W=0.96
L=0.36
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -240 0 1 {name=P2
W=3.8
L=0.35
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -60 0 1 {name=N2
W=6.36
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 60 0 0 {name=N3
W=10
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 180 0 0 {name=N4
W=20
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 100 -150 0 1 {name=l1 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 80 -240 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -60 -240 0 0 {name=l3 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -60 -60 0 0 {name=l4 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 80 -60 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -140 -260 0 0 {name=l6 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} -220 -180 0 0 {name=l7 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -80 -180 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 -150 0 0 {name=l9 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 320 -240 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 -240 0 1 {name=l11 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 460 -60 0 1 {name=l12 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 320 -60 0 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 -260 0 1 {name=l14 sig_type=std_logic lab=blb}
C {devices/lab_pin.sym} 620 -180 0 1 {name=l15 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 480 -180 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 -320 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 0 0 0 {name=l18 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 200 120 0 1 {name=l19 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 200 250 0 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 60 0 0 {name=l21 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 260 60 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 180 0 0 {name=l23 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 260 180 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/ipin.sym} -440 -300 0 0 {name=p1 lab=bl}
C {devices/ipin.sym} -440 -270 0 0 {name=p2 lab=blb}
C {devices/opin.sym} -520 -240 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -520 -210 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -440 -180 0 0 {name=p5 lab=clk}
C {devices/ipin.sym} -440 -150 0 0 {name=p6 lab=en}
C {devices/iopin.sym} -520 -120 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -520 -90 0 0 {name=p8 lab=vss}
