v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -40 -160 -40 -130 {}
L 4 40 -160 40 -130 {}
L 4 0 130 0 160 {}
L 4 130 -20 160 -20 {}
L 4 130 20 160 20 {}
L 4 -160 -100 -130 -100 {}
L 4 -160 -80 -130 -80 {}
L 4 -160 -40 -130 -40 {}
L 4 -160 -20 -130 -20 {}
L 4 -160 0 -130 0 {}
L 4 -160 20 -130 20 {}
L 4 -160 40 -130 40 {}
L 4 -160 80 -130 80 {}
L 4 -160 100 -130 100 {}
L 4 -160 120 -130 120 {}
L 4 -130 -130 130 -130 {}
L 4 130 -130 130 130 {}
L 4 130 130 -130 130 {}
L 4 -130 130 -130 -130 {}
B 5 -42.5 -162.5 -37.5 -157.5 {name=vin dir=inout sim_pinnumber=1}
B 5 37.5 -162.5 42.5 -157.5 {name=vaux dir=inout sim_pinnumber=2}
B 5 -2.5 157.5 2.5 162.5 {name=gnd dir=inout sim_pinnumber=3}
B 5 157.5 -22.5 162.5 -17.5 {name=vout dir=inout sim_pinnumber=4}
B 5 157.5 17.5 162.5 22.5 {name=vsense dir=inout sim_pinnumber=5}
B 5 -162.5 -102.5 -157.5 -97.5 {name=vref dir=inout sim_pinnumber=6}
B 5 -162.5 -82.5 -157.5 -77.5 {name=ibias dir=inout sim_pinnumber=7}
B 5 -162.5 -42.5 -157.5 -37.5 {name=trim_code4 dir=in sim_pinnumber=8}
B 5 -162.5 -22.5 -157.5 -17.5 {name=trim_code3 dir=in sim_pinnumber=9}
B 5 -162.5 -2.5 -157.5 2.5 {name=trim_code2 dir=in sim_pinnumber=10}
B 5 -162.5 17.5 -157.5 22.5 {name=trim_code1 dir=in sim_pinnumber=11}
B 5 -162.5 37.5 -157.5 42.5 {name=trim_code0 dir=in sim_pinnumber=12}
B 5 -162.5 77.5 -157.5 82.5 {name=trim_load dir=in sim_pinnumber=13}
B 5 -162.5 97.5 -157.5 102.5 {name=trim_rst_n dir=in sim_pinnumber=14}
B 5 -162.5 117.5 -157.5 122.5 {name=en dir=in sim_pinnumber=15}
T {vin} -40 -126 0 0 0.2 0.2 {hcenter=true}
T {vaux} 40 -126 0 0 0.2 0.2 {hcenter=true}
T {gnd} 0 114 0 0 0.2 0.2 {hcenter=true}
T {vout} 125 -26 0 1 0.2 0.2 {}
T {vsense} 125 14 0 1 0.2 0.2 {}
T {vref} -125 -106 0 0 0.2 0.2 {}
T {ibias} -125 -86 0 0 0.2 0.2 {}
T {trim_code4} -125 -46 0 0 0.2 0.2 {}
T {trim_code3} -125 -26 0 0 0.2 0.2 {}
T {trim_code2} -125 -6 0 0 0.2 0.2 {}
T {trim_code1} -125 14 0 0 0.2 0.2 {}
T {trim_code0} -125 34 0 0 0.2 0.2 {}
T {trim_load} -125 74 0 0 0.2 0.2 {}
T {trim_rst_n} -125 94 0 0 0.2 0.2 {}
T {en} -125 114 0 0 0.2 0.2 {}
T {@symname} 20 -76 0 0 0.3 0.3 {hcenter=true}
T {@name} 135 -150 0 0 0.2 0.2 {}
