* picorail ports only; the bench tests never simulate it
.subckt picorail vin vaux gnd vout vsense vref ibias trim_code4 trim_code3 trim_code2 trim_code1 trim_code0 trim_load trim_rst_n
.ends picorail
