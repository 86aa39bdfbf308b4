* picorail pass device: sg13_hv_nmos source follower, body at ground
.subckt pass vin gate vout gnd
* 4500 um in 450 fingers of 10 um: 20 mA at Vov about 0.18 V, so VDS 0.25 V keeps it saturated
XMP vin gate vout gnd sg13_hv_nmos w=4500u l=0.45u ng=450
.ends pass
