* picorail enable: en input on VAUX, and the switches that turn the regulator off
.subckt enable vaux gnd en ibias ibi gate vout on off

* INPUT PULL-DOWN
* 4.4 Mohm, so a floating en reads low; a driver at 1.2 V gives it 0.27 uA
XRPD en gnd gnd rhigh w=0.5u l=1350u b=0

* RECEIVER
* A ratioed NMOS stage, so the threshold sits near the NMOS's own VGS at 1 uA, well
* below VAUX/2. It draws nothing with en low and only its load when enabled.
XMN1 x en gnd gnd sg13_hv_nmos w=10u l=1u  ; trips at 0.68 V rising and 0.59 V falling
XMP1 x gnd vaux vaux sg13_hv_pmos w=0.45u l=40u  ; 1.05 uA load
* This leg adds to the load only while off, which gives 96 mV of hysteresis
XMP2 x on vaux vaux sg13_hv_pmos w=0.45u l=12u

* OUTPUTS
* long devices limit the crossbar current while x slews on 1 uA
XMP3 on x vaux vaux sg13_hv_pmos w=1u l=2u
XMN3 on x gnd gnd sg13_hv_nmos w=1u l=2u
XMP4 off on vaux vaux sg13_hv_pmos w=2u l=1u
XMN4 off on gnd gnd sg13_hv_nmos w=1u l=1u

* BIAS SWITCH
* An NMOS with its gate at VAUX passes the bias diode's 0.88 V, where a PMOS with its gate
* at gnd would not. Off, the pin rises to VAUX, since the integrator's mirror has nowhere to go.
XMS ibias on ibi gnd sg13_hv_nmos w=2u l=1u  ; 5 mV drop at 2 uA
XMB ibi off gnd gnd sg13_hv_nmos w=1u l=1u

* GATE AND OUTPUT DISCHARGE
XMG gate off gnd gnd sg13_hv_nmos w=2u l=0.5u  ; 1 mA from 2.4 V, far above the EA's 30 uA
XRD vout discharge gnd rppd w=1u l=7.7u b=0  ; 2.9 kohm with its switch
XMD discharge off gnd gnd sg13_hv_nmos w=2u l=0.5u
.ends enable
