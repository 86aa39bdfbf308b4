* picorail: capacitor-less NMOS LDO with spike voltage sampling
.include ../build/trim_reg/trim_reg.spice

.subckt picorail vin vaux gnd vout vsense vref ibias trim_code4 trim_code3 trim_code2 trim_code1 trim_code0 trim_load trim_rst_n en

* MODES
* en low cuts the ibias pin off ibi and pulls ibi, the gate and vout down
Xen vaux gnd en ibias ibi gate vout on off enable
Xdet vaux gnd vout vref ibi on rst por_n detector

* BIAS AND MAIN LOOP
Xbias vaux gnd ibi pb ncas pcas ibn_sv ibn_pp ibn_sf ibn_pk bias
Xea vaux gnd vref fb gate ibi pb ncas pcas ea
Xcomp gate gnd comp
Xpass vin gate vout gnd pass
Xclamp gate vout vin vaux gnd pb ibi clamp

* SPIKE PATH
Xsvsa vaux gnd vsense sv svf ibn_sv ibn_sf svsa
Xpp vaux gnd vaux gnd sv svf gate ibn_pp ibn_pk pushpull

* FEEDBACK AND TRIM
Xdiv vsense gnd fb q4 q3 q2 q1 q0 qb4 qb3 qb2 qb1 qb0 divider
Xreg trim_code4 trim_code3 trim_code2 trim_code1 trim_code0 trim_load trim_rst_n por_n
+ q4 q3 q2 q1 q0 qb4 qb3 qb2 qb1 qb0 vout gnd trim_reg

.ends picorail

* WIRE ESTIMATES
* The top cell's LVS compares the subcircuit above, which can hold no ideal element, so the
* wires between blocks load the nets of XDUT, the regulator that every whole-regulator bench
* places, from outside it. Each value down to Cwibpk is the wiring that the top cell
* layout/picorail.tcl adds to the net: the flat extraction of the whole macro less the blocks'
* own extractions, as printed by `make top-wires` (layout/top_wires.py) on the macro drawn at the
* commit that set them, rounded to the femtofarad. The whole macro's own configuration simulates
* that extraction itself.
Cwgate xdut.gate 0 31f
Cwfb xdut.fb 0 16f
Cwsv xdut.sv 0 23f
Cwsvf xdut.svf 0 15f
Cwibsv xdut.ibn_sv 0 23f
Cwibpp xdut.ibn_pp 0 23f
Cwibsf xdut.ibn_sf 0 25f
Cwibpk xdut.ibn_pk 0 25f
* The mode blocks are not drawn yet. Their nets are estimated at the largest of the drawn
* macro's nets between blocks, since ibi runs to the bias, the EA and the clamp, and on, rst and
* por_n cross the core to the register.
Cwibi xdut.ibi 0 30f
Cwon xdut.on 0 30f
Cwoff xdut.off 0 30f
Cwrst xdut.rst 0 30f
Cwporn xdut.por_n 0 30f
