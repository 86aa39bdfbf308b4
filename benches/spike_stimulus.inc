* written by benches/spike_stimulus.py from signoff sim signoff/picorail.toml loadstep --corner fast_hot, schematic
Vsense sense_src 0 dc 1.2 ac 1 pwl(
+ 0.0000e+00 1.200000 4.0000e-06 1.200000 4.0005e-06 1.199436 4.0010e-06 1.197852
+ 4.0015e-06 1.195301 4.0020e-06 1.191738 4.0025e-06 1.187261 4.0030e-06 1.181843
+ 4.0035e-06 1.175659 4.0040e-06 1.168880 4.0045e-06 1.161196 4.0050e-06 1.152886
+ 4.0055e-06 1.144061 4.0060e-06 1.134902 4.0065e-06 1.125571 4.0070e-06 1.116278
+ 4.0075e-06 1.107386 4.0080e-06 1.099198 4.0085e-06 1.092114 4.0090e-06 1.086555
+ 4.0095e-06 1.083077 4.0100e-06 1.081661 4.0105e-06 1.082523 4.0110e-06 1.085432
+ 4.0115e-06 1.090188 4.0120e-06 1.096062 4.0125e-06 1.102841 4.0130e-06 1.109927
+ 4.0135e-06 1.116712 4.0140e-06 1.122797 4.0145e-06 1.127879 4.0150e-06 1.131867
+ 4.0155e-06 1.134623 4.0160e-06 1.136198 4.0165e-06 1.136736 4.0170e-06 1.136376
+ 4.0175e-06 1.135418 4.0180e-06 1.134020 4.0185e-06 1.132111 4.0190e-06 1.129996
+ 4.0195e-06 1.127745 4.0200e-06 1.125454 4.0205e-06 1.123225 4.0210e-06 1.121132
+ 4.0215e-06 1.119271 4.0220e-06 1.117666 4.0225e-06 1.116340 4.0230e-06 1.115269
+ 4.0235e-06 1.114469 4.0240e-06 1.114054 4.0245e-06 1.113818 4.0250e-06 1.113809
+ 4.0255e-06 1.114013 4.0260e-06 1.114323 4.0265e-06 1.114764 4.0270e-06 1.115271
+ 4.0275e-06 1.115817 4.0280e-06 1.116383 4.0285e-06 1.116920 4.0290e-06 1.117444
+ 4.0295e-06 1.117892 4.0300e-06 1.118317 4.0305e-06 1.118632 4.0310e-06 1.118934
+ 4.0315e-06 1.119125 4.0320e-06 1.119308 4.0325e-06 1.119405 4.0330e-06 1.119495
+ 4.0335e-06 1.119531 4.0340e-06 1.119563 4.0345e-06 1.119571 4.0350e-06 1.119578
+ 4.0355e-06 1.119585 4.0360e-06 1.119592 4.0365e-06 1.119616 4.0370e-06 1.119640
+ 4.0375e-06 1.119689 4.0380e-06 1.119740 4.0385e-06 1.119815 4.0390e-06 1.119892
+ 4.0395e-06 1.119991 4.0400e-06 1.120090 4.0420e-06 1.120559 4.0440e-06 1.121006
+ 4.0460e-06 1.121312 4.0480e-06 1.121405 4.0500e-06 1.121273 4.0520e-06 1.120960
+ 4.0540e-06 1.120541 4.0560e-06 1.120086 4.0580e-06 1.119645 4.0600e-06 1.119244
+ 4.0620e-06 1.118893 4.0640e-06 1.118588 4.0660e-06 1.118324 4.0680e-06 1.118093
+ 4.0700e-06 1.117890 4.0720e-06 1.117710 4.0740e-06 1.117549 4.0760e-06 1.117406
+ 4.0780e-06 1.117280 4.0800e-06 1.117168 4.0820e-06 1.117072 4.0840e-06 1.116991
+ 4.0860e-06 1.116924 4.0880e-06 1.116871 4.0900e-06 1.116832 4.0920e-06 1.116807
+ 4.0940e-06 1.116795 4.0960e-06 1.116796 4.0980e-06 1.116809 4.1000e-06 1.116835
+ 4.1020e-06 1.120689 4.1040e-06 1.125117 4.1060e-06 1.128652 4.1080e-06 1.131746
+ 4.1100e-06 1.134525 4.1120e-06 1.137055 4.1140e-06 1.139387 4.1160e-06 1.141554
+ 4.1180e-06 1.143584 4.1200e-06 1.145497 4.1220e-06 1.147307 4.1240e-06 1.149027
+ 4.1260e-06 1.150669 4.1280e-06 1.152241 4.1300e-06 1.153748 4.1320e-06 1.155197
+ 4.1340e-06 1.156591 4.1360e-06 1.157935 4.1380e-06 1.159230 4.1400e-06 1.160481
+ 4.1420e-06 1.161687 4.1440e-06 1.162852 4.1460e-06 1.163975 4.1480e-06 1.165058
+ 4.1500e-06 1.166100 4.1520e-06 1.167102 4.1540e-06 1.168064 4.1560e-06 1.168983
+ 4.1580e-06 1.169859 4.1600e-06 1.170689 4.1620e-06 1.171473 4.1640e-06 1.172208
+ 4.1660e-06 1.172891 4.1680e-06 1.173522 4.1700e-06 1.174098 4.1720e-06 1.174621
+ 4.1740e-06 1.175089 4.1760e-06 1.175505 4.1780e-06 1.175871 4.1800e-06 1.176191
+ 4.1820e-06 1.176467 4.1840e-06 1.176706 4.1860e-06 1.176911 4.1880e-06 1.177088
+ 4.1900e-06 1.177242 4.1920e-06 1.177378 4.1940e-06 1.177499 4.1960e-06 1.177610
+ 4.1980e-06 1.177715 4.2000e-06 1.177815 4.2100e-06 1.178324 4.2200e-06 1.178921
+ 4.2300e-06 1.179613 4.2400e-06 1.180369 4.2500e-06 1.181158 4.2600e-06 1.181957
+ 4.2700e-06 1.182755 4.2800e-06 1.183545 4.2900e-06 1.184320 4.3000e-06 1.185077
+ 4.3100e-06 1.185815 4.3200e-06 1.186532 4.3300e-06 1.187226 4.3400e-06 1.187898
+ 4.3500e-06 1.188546 4.3600e-06 1.189170 4.3700e-06 1.189770 4.3800e-06 1.190346
+ 4.3900e-06 1.190898 4.4000e-06 1.191427 4.4100e-06 1.191931 4.4200e-06 1.192413
+ 4.4300e-06 1.192870 4.4400e-06 1.193305 4.4500e-06 1.193717 4.4600e-06 1.194107
+ 4.4700e-06 1.194475 4.4800e-06 1.194821 4.4900e-06 1.195147 4.5000e-06 1.195453
+ 4.5100e-06 1.195740 4.5200e-06 1.196009 4.5300e-06 1.196260 4.5400e-06 1.196493
+ 4.5500e-06 1.196711 4.5600e-06 1.196914 4.5700e-06 1.197103 4.5800e-06 1.197278
+ 4.5900e-06 1.197441 4.6000e-06 1.197591 5.6000e-06 1.200000 1.4000e-05 1.200000
+ 1.4000e-05 1.200495 1.4001e-05 1.201442 1.4001e-05 1.202608 1.4002e-05 1.203855
+ 1.4003e-05 1.205106 1.4003e-05 1.206292 1.4003e-05 1.207461 1.4004e-05 1.208556
+ 1.4004e-05 1.209635 1.4005e-05 1.210664 1.4005e-05 1.211682 1.4006e-05 1.212662
+ 1.4007e-05 1.213633 1.4007e-05 1.214572 1.4007e-05 1.215501 1.4008e-05 1.216400
+ 1.4008e-05 1.217288 1.4009e-05 1.218144 1.4010e-05 1.218989 1.4010e-05 1.219802
+ 1.4010e-05 1.220603 1.4011e-05 1.221372 1.4011e-05 1.222130 1.4012e-05 1.222854
+ 1.4013e-05 1.223567 1.4013e-05 1.224246 1.4014e-05 1.224913 1.4014e-05 1.225546
+ 1.4014e-05 1.226168 1.4015e-05 1.226754 1.4015e-05 1.227329 1.4016e-05 1.227868
+ 1.4017e-05 1.228395 1.4017e-05 1.228886 1.4017e-05 1.229366 1.4018e-05 1.229810
+ 1.4018e-05 1.230242 1.4019e-05 1.230638 1.4020e-05 1.231024 1.4020e-05 1.231374
+ 1.4020e-05 1.231714 1.4021e-05 1.232019 1.4021e-05 1.232315 1.4022e-05 1.232578
+ 1.4022e-05 1.232832 1.4023e-05 1.233056 1.4024e-05 1.233270 1.4024e-05 1.233457
+ 1.4024e-05 1.233636 1.4025e-05 1.233789 1.4025e-05 1.233935 1.4026e-05 1.234059
+ 1.4027e-05 1.234177 1.4027e-05 1.234275 1.4027e-05 1.234367 1.4028e-05 1.234444
+ 1.4028e-05 1.234515 1.4029e-05 1.234574 1.4030e-05 1.234629 1.4030e-05 1.234673
+ 1.4031e-05 1.234714 1.4031e-05 1.234747 1.4031e-05 1.234779 1.4032e-05 1.234805
+ 1.4032e-05 1.234830 1.4033e-05 1.234852 1.4034e-05 1.234873 1.4034e-05 1.234893
+ 1.4034e-05 1.234913 1.4035e-05 1.234933 1.4035e-05 1.234954 1.4036e-05 1.234976
+ 1.4037e-05 1.235000 1.4037e-05 1.235027 1.4037e-05 1.235055 1.4038e-05 1.235087
+ 1.4038e-05 1.235120 1.4039e-05 1.235158 1.4040e-05 1.235199 1.4040e-05 1.235244
+ 1.4042e-05 1.235462 1.4044e-05 1.235747 1.4046e-05 1.236102 1.4048e-05 1.236527
+ 1.4050e-05 1.237021 1.4052e-05 1.237582 1.4054e-05 1.238208 1.4056e-05 1.238897
+ 1.4058e-05 1.239647 1.4060e-05 1.240459 1.4062e-05 1.241331 1.4064e-05 1.242265
+ 1.4066e-05 1.243263 1.4068e-05 1.244330 1.4070e-05 1.245470 1.4072e-05 1.246693
+ 1.4074e-05 1.248009 1.4076e-05 1.249437 1.4078e-05 1.250996 1.4080e-05 1.252719
+ 1.4082e-05 1.254648 1.4084e-05 1.256841 1.4086e-05 1.259379 1.4088e-05 1.262371
+ 1.4090e-05 1.265969 1.4092e-05 1.270382 1.4094e-05 1.275915 1.4096e-05 1.283026
+ 1.4098e-05 1.292441 1.4100e-05 1.305178 1.4102e-05 1.315419 1.4104e-05 1.319424
+ 1.4106e-05 1.320280 1.4108e-05 1.319396 1.4110e-05 1.317600 1.4112e-05 1.315262
+ 1.4114e-05 1.312606 1.4116e-05 1.309766 1.4118e-05 1.306820 1.4120e-05 1.303814
+ 1.4122e-05 1.300776 1.4124e-05 1.297724 1.4126e-05 1.294671 1.4128e-05 1.291625
+ 1.4130e-05 1.288592 1.4132e-05 1.285578 1.4134e-05 1.282587 1.4136e-05 1.279623
+ 1.4138e-05 1.276690 1.4140e-05 1.273789 1.4142e-05 1.270925 1.4144e-05 1.268100
+ 1.4146e-05 1.265315 1.4148e-05 1.262574 1.4150e-05 1.259877 1.4152e-05 1.257227
+ 1.4154e-05 1.254626 1.4156e-05 1.252074 1.4158e-05 1.249573 1.4160e-05 1.247125
+ 1.4162e-05 1.244732 1.4164e-05 1.242394 1.4166e-05 1.240115 1.4168e-05 1.237895
+ 1.4170e-05 1.235736 1.4172e-05 1.233639 1.4174e-05 1.231608 1.4176e-05 1.229642
+ 1.4178e-05 1.227745 1.4180e-05 1.225918 1.4182e-05 1.224163 1.4184e-05 1.222480
+ 1.4186e-05 1.220873 1.4188e-05 1.219342 1.4190e-05 1.217890 1.4192e-05 1.216516
+ 1.4194e-05 1.215224 1.4196e-05 1.214012 1.4198e-05 1.212883 1.4200e-05 1.211837
+ 1.4210e-05 1.207830 1.4220e-05 1.205719 1.4230e-05 1.205100 1.4240e-05 1.205425
+ 1.4250e-05 1.206179 1.4260e-05 1.207000 1.4270e-05 1.207686 1.4280e-05 1.208160
+ 1.4290e-05 1.208413 1.4300e-05 1.208471 1.4310e-05 1.208371 1.4320e-05 1.208153
+ 1.4330e-05 1.207851 1.4340e-05 1.207493 1.4350e-05 1.207104 1.4360e-05 1.206700
+ 1.4370e-05 1.206295 1.4380e-05 1.205898 1.4390e-05 1.205515 1.4400e-05 1.205151
+ 1.4410e-05 1.204806 1.4420e-05 1.204483 1.4430e-05 1.204182 1.4440e-05 1.203901
+ 1.4450e-05 1.203641 1.4460e-05 1.203401 1.4470e-05 1.203179 1.4480e-05 1.202974
+ 1.4490e-05 1.202784 1.4500e-05 1.202610 1.4510e-05 1.202450 1.4520e-05 1.202302
+ 1.4530e-05 1.202165 1.4540e-05 1.202040 1.4550e-05 1.201924 1.4560e-05 1.201816
+ 1.4570e-05 1.201717 1.4580e-05 1.201626 1.4590e-05 1.201541 1.4600e-05 1.201462
+ 1.5600e-05 1.200000
+ )
