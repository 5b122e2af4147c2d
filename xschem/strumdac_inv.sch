v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 200 -260 200 -200 {lab=out}
N 200 -230 300 -230 {lab=out}
N 120 -290 160 -290 {lab=in}
N 120 -170 160 -170 {lab=in}
N 120 -290 120 -170 {lab=in}
N 60 -230 120 -230 {lab=in}
N 200 -290 240 -290 {lab=vbp}
N 200 -170 240 -170 {lab=vbn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 -290 0 0 {name=M2
W=2.5
L=2.5
nf=1
mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 180 -170 0 0 {name=M1
W=1.5
L=3
nf=1
mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/ipin.sym} 60 -230 0 0 {name=p1 lab=in}
C {devices/opin.sym} 300 -230 0 0 {name=p2 lab=out}
C {devices/iopin.sym} 200 -320 3 0 {name=p3 lab=vddi}
C {devices/iopin.sym} 200 -140 1 0 {name=p4 lab=vss}
C {devices/iopin.sym} 240 -290 0 0 {name=p5 lab=vbp}
C {devices/iopin.sym} 240 -170 0 0 {name=p6 lab=vbn}
T {unit cell: standard nmos, whose trip point tracks the lvt pmos over temperature} 40 -400 0 0 0.3 0.3 {}
T {gate area about twice the first cut's for the offset; trips at vcm with 0.25 V on each well at tt} 40 -370 0 0 0.3 0.3 {}
