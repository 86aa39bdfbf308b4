v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {picorail.sym} 0 0 0 0 {name=x1}
C {iopin.sym} -40 -160 1 0 {name=p1 lab=vin}
C {iopin.sym} 40 -160 1 0 {name=p2 lab=vaux}
C {iopin.sym} 0 160 3 0 {name=p3 lab=gnd}
C {iopin.sym} 160 -20 0 1 {name=p4 lab=vout}
C {iopin.sym} 160 20 0 1 {name=p5 lab=vsense}
C {iopin.sym} -160 -100 0 0 {name=p6 lab=vref}
C {iopin.sym} -160 -80 0 0 {name=p7 lab=ibias}
C {ipin.sym} -160 -40 0 0 {name=p8 lab=trim_code4}
C {ipin.sym} -160 -20 0 0 {name=p9 lab=trim_code3}
C {ipin.sym} -160 0 0 0 {name=p10 lab=trim_code2}
C {ipin.sym} -160 20 0 0 {name=p11 lab=trim_code1}
C {ipin.sym} -160 40 0 0 {name=p12 lab=trim_code0}
C {ipin.sym} -160 80 0 0 {name=p13 lab=trim_load}
C {ipin.sym} -160 100 0 0 {name=p14 lab=trim_rst_n}
C {ipin.sym} -160 120 0 0 {name=p15 lab=en}
