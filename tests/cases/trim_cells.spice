* The cells of bench trim
* pass
.subckt pass vin gate vout gnd
XN vin gate vout gnd sg13_hv_nmos w=4500u l=0.45u ng=450
.ends pass
