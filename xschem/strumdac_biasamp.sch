v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -460 0 0 {name=M5
W=4
L=4
nf=1
mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -340 0 1 {name=M1
W=4
L=1
nf=1
mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 -340 0 0 {name=M2
W=4
L=1
nf=1
mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 300 -220 0 1 {name=M3
W=4
L=2
nf=1
mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 540 -220 0 0 {name=M4
W=4
L=2
nf=1
mult=1
ad="'W * 0.29'" pd="'2*(W + 0.29)'"
as="'W * 0.29'" ps="'2*(W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/ipin.sym} 360 -340 0 1 {name=p1 lab=inp}
C {devices/ipin.sym} 500 -340 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 640 -280 0 0 {name=p3 lab=out}
C {devices/ipin.sym} 320 -460 0 0 {name=p4 lab=vb}
C {devices/iopin.sym} 460 -520 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 420 -150 1 0 {name=p6 lab=vss}
T {bias amplifier: pmos pair, nmos mirror load, tail gate from the shared bias diode} 200 -760 0 0 0.3 0.3 {}
T {M1 M2 lvt W = 4 L = 1, with 300 kohm in each source: the loop's crossover stays under the replica pole at 1.32 V and 0 C} 200 -730 0 0 0.3 0.3 {}
T {M3 M4 W = 4 L = 2: weak inversion, output keeps half its gain down to about 0.13 V for vbn} 200 -700 0 0 0.3 0.3 {}
T {M5 lvt W = 4 L = 4: same size as the bias diode, so each tail copies its 0.42 uA} 200 -670 0 0 0.3 0.3 {}
N 420 -520 420 -490 {lab=vdd}
N 420 -460 460 -460 {lab=vdd}
N 460 -520 460 -460 {lab=vdd}
N 420 -520 460 -520 {lab=vdd}
N 320 -460 380 -460 {lab=vb}
N 420 -430 420 -400 {lab=tail}
N 280 -400 560 -400 {lab=tail}
N 320 -340 360 -340 {lab=inp}
N 500 -340 520 -340 {lab=inn}
N 240 -340 280 -340 {lab=tail}
N 560 -340 600 -340 {lab=tail}
N 280 -310 280 -250 {lab=dmir}
N 560 -310 560 -250 {lab=out}
N 320 -220 520 -220 {lab=dmir}
N 280 -280 420 -280 {lab=dmir}
N 420 -280 420 -220 {lab=dmir}
N 560 -280 640 -280 {lab=out}
N 280 -190 280 -150 {lab=vss}
N 560 -190 560 -150 {lab=vss}
N 280 -150 560 -150 {lab=vss}
N 240 -220 280 -220 {lab=vss}
N 240 -220 240 -150 {lab=vss}
N 240 -150 280 -150 {lab=vss}
N 560 -220 600 -220 {lab=vss}
N 600 -220 600 -150 {lab=vss}
N 560 -150 600 -150 {lab=vss}
C {devices/lab_pin.sym} 420 -400 3 0 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 240 -340 0 0 {name=l2 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 600 -340 2 0 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 -280 1 0 {name=l4 sig_type=std_logic lab=dmir}
C {devices/lab_pin.sym} 280 -370 0 0 {name=l5 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 560 -370 2 0 {name=l6 sig_type=std_logic lab=s2}
C {sky130_fd_pr/res_high_po_0p35.sym} 160 -300 0 0 {name=R1
L=320
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 -300 0 0 {name=R2
L=320
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 160 -330 0 0 {name=l7 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 160 -270 0 0 {name=l8 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 140 -300 0 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -330 0 0 {name=l10 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 720 -270 0 0 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 700 -300 0 0 {name=l12 sig_type=std_logic lab=vss}
