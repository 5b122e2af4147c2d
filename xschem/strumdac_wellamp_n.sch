v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -210 0 0 {name=M5
W=2
L=4
nf=1
mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -330 0 1 {name=M1
W=4
L=1
nf=1
mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 -330 0 0 {name=M2
W=4
L=1
nf=1
mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -450 0 1 {name=M3
W=8
L=2
nf=1
mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 -450 0 0 {name=M4
W=8
L=2
nf=1
mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/ipin.sym} 360 -330 0 1 {name=p1 lab=inp}
C {devices/ipin.sym} 500 -330 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 640 -390 0 0 {name=p3 lab=out}
C {devices/ipin.sym} 320 -210 0 0 {name=p4 lab=vb}
C {devices/iopin.sym} 420 -520 1 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 460 -150 0 0 {name=p6 lab=vss}
T {well amplifier for vbp: nmos pair, wide pmos mirror load, nmos tail} 200 -760 0 0 0.3 0.3 {}
T {M1 M2 lvt W = 4 L = 1: weak inversion, tail node near 0.25 V with inputs at vcm} 200 -730 0 0 0.3 0.3 {}
T {M3 M4 lvt W = 8 L = 2: deep weak inversion, so vbp keeps half the gain to about vdd - 0.08 V} 200 -700 0 0 0.3 0.3 {}
T {M5 W = 2 L = 4: same size as the bias diode of the nmos tails} 200 -670 0 0 0.3 0.3 {}
N 420 -180 420 -150 {lab=vss}
N 420 -210 460 -210 {lab=vss}
N 460 -210 460 -150 {lab=vss}
N 420 -150 460 -150 {lab=vss}
N 320 -210 380 -210 {lab=vb}
N 420 -270 420 -240 {lab=tail}
N 280 -270 560 -270 {lab=tail}
N 280 -300 280 -270 {lab=tail}
N 560 -300 560 -270 {lab=tail}
N 320 -330 360 -330 {lab=inp}
N 500 -330 520 -330 {lab=inn}
N 240 -330 280 -330 {lab=vss}
N 560 -330 600 -330 {lab=vss}
N 280 -420 280 -360 {lab=dmir}
N 560 -420 560 -360 {lab=out}
N 320 -450 520 -450 {lab=dmir}
N 280 -390 420 -390 {lab=dmir}
N 420 -450 420 -390 {lab=dmir}
N 560 -390 640 -390 {lab=out}
N 280 -520 280 -480 {lab=vdd}
N 560 -520 560 -480 {lab=vdd}
N 280 -520 560 -520 {lab=vdd}
N 240 -450 280 -450 {lab=vdd}
N 240 -520 240 -450 {lab=vdd}
N 240 -520 280 -520 {lab=vdd}
N 560 -450 600 -450 {lab=vdd}
N 600 -520 600 -450 {lab=vdd}
N 560 -520 600 -520 {lab=vdd}
C {devices/lab_pin.sym} 420 -270 3 0 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 240 -330 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 -330 2 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -390 1 0 {name=l4 sig_type=std_logic lab=dmir}
