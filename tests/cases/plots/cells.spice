* The cells of bench startup
* ea, extracted by the project
.subckt ea vaux gnd inp inn out nb pb ncas pcas
.ends ea
* svsa, extracted by the project
.subckt svsa vaux gnd vsense out fast ibn ibf
.ends svsa
* pushpull, extracted by the project
.subckt pushpull vaux gnd vdrv gdrv in fast gate ibn ibk
.ends pushpull
