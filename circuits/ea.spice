* picorail error amplifier: folded cascode, PMOS input, single-ended output on the pass gate
* fb drives the inverting input, so out rises when fb falls
.subckt ea vaux gnd inp inn out nb pb ncas pcas

* TAIL
* 30 uA, 15 units of the bias PMOS
XMT tail pb vaux vaux sg13_hv_pmos w=30u l=4u ng=3

* INPUT PAIR
* W/L = 100 keeps the pair near weak inversion, gm 0.22 mS at 15 uA a side, and large for offset and 1/f
XM1 fold_l inp tail tail sg13_hv_pmos w=100u l=1u ng=10
XM2 fold_r inn tail tail sg13_hv_pmos w=100u l=1u ng=10

* FOLDING SINKS
* 32 uA each, 15 units, long L keeps their gm (0.20 mS) and noise below the pair's
XM3 fold_l nb gnd gnd sg13_hv_nmos w=30u l=4u ng=3
XM4 fold_r nb gnd gnd sg13_hv_nmos w=30u l=4u ng=3

* NMOS CASCODES
XM5 mir ncas fold_l gnd sg13_hv_nmos w=40u l=1u ng=4
XM6 out ncas fold_r gnd sg13_hv_nmos w=40u l=1u ng=4

* PMOS CASCODE MIRROR
* 17 uA a side. pcas holds the loads at VDS 0.27 V, 0.11 V above their 0.16 V of Vdsat, and the
* wide cascodes need only 0.12 V, so the EA's own gain holds within 6 dB up to vaux - 0.45 V.
* Both pairs are sized for slow process at 110 C and VAUX 3.0 V, where the 20 mA gate (2.29 V)
* meets the largest Vdsat.
XM7 src_l mir vaux vaux sg13_hv_pmos w=84u l=2u ng=8
XM8 src_r mir vaux vaux sg13_hv_pmos w=84u l=2u ng=8
XM9 mir pcas src_l vaux sg13_hv_pmos w=160u l=1u ng=16
XM10 out pcas src_r vaux sg13_hv_pmos w=160u l=1u ng=16
.ends ea
