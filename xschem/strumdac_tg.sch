v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 200 -260 200 -200 {lab=b}
N 120 -230 200 -230 {lab=b}
N 200 -320 280 -320 {lab=a}
N 200 -140 280 -140 {lab=a}
N 280 -320 280 -140 {lab=a}
N 280 -230 340 -230 {lab=a}
N 100 -290 160 -290 {lab=en_b}
N 100 -170 160 -170 {lab=en}
N 200 -290 240 -290 {lab=vsp}
N 200 -170 240 -170 {lab=vsn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 -290 0 0 {name=M2
W=24
L=0.35
nf=1
mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 -170 0 0 {name=M1
W=24
L=0.5
nf=1
mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/iopin.sym} 340 -230 0 0 {name=p1 lab=a}
C {devices/iopin.sym} 120 -230 0 1 {name=p2 lab=b}
C {devices/ipin.sym} 100 -170 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 100 -290 0 0 {name=p4 lab=en_b}
C {devices/iopin.sym} 240 -170 0 0 {name=p5 lab=vsn}
C {devices/iopin.sym} 240 -290 0 0 {name=p6 lab=vsp}
T {lvt pair, nmos l 0.5 and pmos at minimum l for low on resistance} 40 -440 0 0 0.3 0.3 {}
T {w 24 on both gives about 2 kOhm peak at a 0.65 V tap at the slow corner,
so the six-level path stays under 8 kOhm with the upper levels doubled} 40 -410 0 0 0.3 0.3 {}
T {the pmos is drawn in fingers of 6 um or more, since an off lvt pmos of 1.5 um
leaks three times more per um at fs and 70 C, which this 24 um device does not show} 40 -530 0 0 0.3 0.3 {}
