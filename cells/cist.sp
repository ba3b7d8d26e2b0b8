.subckt cist VDD VSS VC VBOT PB PC HYS OUT OUTB

* reference side, a copy of the bottom diode at 5 na
* both halves are 1/8 in 1u segments, so the trip sits where vc meets vbot
xmr1 mr1 VBOT VDD VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmr2 mr2 VBOT mr1 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmr3 mr3 VBOT mr2 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmr4 mr4 VBOT mr3 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmr5 mr5 VBOT mr4 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmr6 mr6 VBOT mr5 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmr7 mr7 VBOT mr6 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmr8 nd VBOT mr7 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* reference diode, sixteen strings of four 0.3/8 units
xmnd1a nd nd nd1a VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u $ 33 na/sq at 5 na, so nd stays low at slow_cold; 154 um2 against the sink's mismatch
xmnd1b nd1a nd nd1b VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd1c nd1b nd nd1c VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd1d nd1c nd VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd2a nd nd nd2a VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd2b nd2a nd nd2b VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd2c nd2b nd nd2c VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd2d nd2c nd VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd3a nd nd nd3a VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd3b nd3a nd nd3b VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd3c nd3b nd nd3c VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd3d nd3c nd VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd4a nd nd nd4a VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd4b nd4a nd nd4b VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd4c nd4b nd nd4c VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd4d nd4c nd VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd5a nd nd nd5a VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd5b nd5a nd nd5b VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd5c nd5b nd nd5c VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd5d nd5c nd VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd6a nd nd nd6a VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd6b nd6a nd nd6b VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd6c nd6b nd nd6c VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd6d nd6c nd VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd7a nd nd nd7a VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd7b nd7a nd nd7b VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd7c nd7b nd nd7c VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd7d nd7c nd VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd8a nd nd nd8a VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd8b nd8a nd nd8b VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd8c nd8b nd nd8c VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd8d nd8c nd VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd9a nd nd nd9a VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd9b nd9a nd nd9b VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd9c nd9b nd nd9c VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd9d nd9c nd VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd10a nd nd nd10a VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd10b nd10a nd nd10b VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd10c nd10b nd nd10c VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd10d nd10c nd VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd11a nd nd nd11a VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd11b nd11a nd nd11b VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd11c nd11b nd nd11c VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd11d nd11c nd VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd12a nd nd nd12a VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd12b nd12a nd nd12b VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd12c nd12b nd nd12c VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd12d nd12c nd VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd13a nd nd nd13a VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd13b nd13a nd nd13b VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd13c nd13b nd nd13c VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd13d nd13c nd VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd14a nd nd nd14a VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd14b nd14a nd nd14b VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd14c nd14b nd nd14c VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd14d nd14c nd VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd15a nd nd nd15a VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd15b nd15a nd nd15b VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd15c nd15b nd nd15c VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd15d nd15c nd VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd16a nd nd nd16a VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd16b nd16a nd nd16b VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd16c nd16b nd nd16c VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmnd16d nd16c nd VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u

* sense side
xms1 ms1 VC VDD VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xms2 ms2 VC ms1 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xms3 ms3 VC ms2 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xms4 ms4 VC ms3 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xms5 ms5 VC ms4 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xms6 ms6 VC ms5 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xms7 ms7 VC ms6 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xms8 sense VC ms7 VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* reference sink, a copy of the diode
* the comparator trips where sense meets nd, so the sink runs at the diode's own v_ds even where both sit
* in triode at fast_hot, and leakage of the pair cancels.
xmk1a sense nd k1a VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk1b k1a nd k1b VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk1c k1b nd k1c VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk1d k1c nd VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk2a sense nd k2a VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk2b k2a nd k2b VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk2c k2b nd k2c VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk2d k2c nd VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk3a sense nd k3a VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk3b k3a nd k3b VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk3c k3b nd k3c VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk3d k3c nd VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk4a sense nd k4a VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk4b k4a nd k4b VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk4c k4b nd k4c VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk4d k4c nd VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk5a sense nd k5a VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk5b k5a nd k5b VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk5c k5b nd k5c VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk5d k5c nd VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk6a sense nd k6a VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk6b k6a nd k6b VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk6c k6b nd k6c VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk6d k6c nd VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk7a sense nd k7a VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk7b k7a nd k7b VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk7c k7b nd k7c VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk7d k7c nd VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk8a sense nd k8a VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk8b k8a nd k8b VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk8c k8b nd k8c VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk8d k8c nd VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk9a sense nd k9a VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk9b k9a nd k9b VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk9c k9b nd k9c VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk9d k9c nd VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk10a sense nd k10a VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk10b k10a nd k10b VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk10c k10b nd k10c VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk10d k10c nd VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk11a sense nd k11a VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk11b k11a nd k11b VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk11c k11b nd k11c VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk11d k11c nd VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk12a sense nd k12a VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk12b k12a nd k12b VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk12c k12b nd k12c VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk12d k12c nd VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk13a sense nd k13a VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk13b k13a nd k13b VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk13c k13b nd k13c VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk13d k13c nd VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk14a sense nd k14a VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk14b k14a nd k14b VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk14c k14b nd k14c VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk14d k14c nd VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk15a sense nd k15a VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk15b k15a nd k15b VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk15c k15b nd k15c VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk15d k15c nd VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk16a sense nd k16a VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk16b k16a nd k16b VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk16c k16b nd k16c VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u
xmk16d k16c nd VSS VSS sg13_lv_nmos w=0.3u l=8u as=0.09p ad=0.09p ps=2.2u pd=2.2u

* comparator, sense against nd
xmtu1 t1 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ four units of tail
xmtc1 tail PC t1 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u
xmtu2 t2 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u
xmtc2 tail PC t2 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u
xmtu3 t3 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u
xmtc3 tail PC t3 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u
xmtu4 t4 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u
xmtc4 tail PC t4 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u
xmps pd sense tail VDD sg13_lv_pmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ small gate on the slow sense node
xmpr pg nd tail VDD sg13_lv_pmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmld pd pd VSS VSS sg13_lv_nmos w=0.15u l=16u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ 133 na/sq at 1.25 na
xmlo pg pd VSS VSS sg13_lv_nmos w=0.15u l=16u as=0.045p ad=0.045p ps=0.9u pd=0.9u

* clamps
* once tripped, sense and pg rise only to about one pmos threshold, so both return within the start pulse.
* left free, they reached the rail and held out high for 8 us after start fell.
xmcs VSS VSS sense VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmcg VSS VSS pg VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* gain stage
* 16 x 0.15/1 leaks under a tenth of its load at fast_hot with pg at vss, and adds little gate to pg
xmg1 gain pg gs1 VSS sg13_lv_nmos w=0.15u l=1u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmg2 gs1 pg gs2 VSS sg13_lv_nmos w=0.15u l=1u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmg3 gs2 pg gs3 VSS sg13_lv_nmos w=0.15u l=1u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmg4 gs3 pg gs4 VSS sg13_lv_nmos w=0.15u l=1u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmg5 gs4 pg gs5 VSS sg13_lv_nmos w=0.15u l=1u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmg6 gs5 pg gs6 VSS sg13_lv_nmos w=0.15u l=1u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmg7 gs6 pg gs7 VSS sg13_lv_nmos w=0.15u l=1u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmg8 gs7 pg gs8 VSS sg13_lv_nmos w=0.15u l=1u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmg9 gs8 pg gs9 VSS sg13_lv_nmos w=0.15u l=1u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmg10 gs9 pg gs10 VSS sg13_lv_nmos w=0.15u l=1u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmg11 gs10 pg gs11 VSS sg13_lv_nmos w=0.15u l=1u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmg12 gs11 pg gs12 VSS sg13_lv_nmos w=0.15u l=1u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmg13 gs12 pg gs13 VSS sg13_lv_nmos w=0.15u l=1u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmg14 gs13 pg gs14 VSS sg13_lv_nmos w=0.15u l=1u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmg15 gs14 pg gs15 VSS sg13_lv_nmos w=0.15u l=1u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmg16 gs15 pg VSS VSS sg13_lv_nmos w=0.15u l=1u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmgu1 g1 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ four units of load
xmgc1 gain PC g1 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u
xmgu2 g2 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u
xmgc2 gain PC g2 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u
xmgu3 g3 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u
xmgc3 gain PC g3 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u
xmgu4 g4 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u
xmgc4 gain PC g4 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u

* hysteresis, acting only once out is high
* the tap always runs into its own column string. A copy of that string sits on nd and steals from the
* reference diode once its gate is switched onto hys, so the trip stays at vbot and only the return moves.
* Steering the copy's drain instead shared its parked node onto nd and threw the trigger back.
xmh1 HYS HYS h1 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ pixel device, four in series as one column string
xmh2 h1 HYS h2 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmh3 h2 HYS h3 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmh4 h3 HYS VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc1 nd hg c1 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ copy of the string, its off leak the same at every code
xmc2 c1 hg c2 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc3 c2 hg c3 VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmc4 c3 hg VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmhp hg hyson HYS VSS sg13_lv_nmos w=0.15u l=1u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmhz hg OUTB VSS VSS sg13_lv_nmos w=0.15u l=1u as=0.045p ad=0.045p ps=0.9u pd=0.9u
* hyson follows outb, so the copy turns on only after out has crossed half rail
xmyn hyson OUTB VSS VSS sg13_lv_nmos w=0.15u l=2u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmyp hyson OUTB VDD VDD sg13_lv_pmos w=0.15u l=2u as=0.045p ad=0.045p ps=0.9u pd=0.9u

* latch, one unit onto the sense node once out is high
* the sink stops at the trip, which leaves vc at the balance point, and without this the trigger hovered there
* with its output near mid-rail and its crowbar current pulling the rail, and c_d with it, back across the trip.
xmlu la1 PB VDD VDD sg13_lv_pmos w=1.25u l=4u as=0.375p ad=0.375p ps=3.1u pd=3.1u
xmlc la2 PC la1 VDD sg13_lv_pmos w=1.25u l=1u as=0.375p ad=0.375p ps=3.1u pd=3.1u
xmls sense OUTB la2 VDD sg13_lv_pmos w=0.15u l=5u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ long, its off leak is a thousandth of the reference

* output inverters
xmon OUT gain VSS VSS sg13_lv_nmos w=0.15u l=2u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ long against crowbar on the slow gain node
xmop OUT gain VDD VDD sg13_lv_pmos w=0.15u l=2u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xmobn OUTB OUT VSS VSS sg13_lv_nmos w=0.15u l=2u as=0.045p ad=0.045p ps=0.9u pd=0.9u $ long against crowbar on the rail that c_d is tied to
xmobp OUTB OUT VDD VDD sg13_lv_pmos w=0.15u l=2u as=0.045p ad=0.045p ps=0.9u pd=0.9u

cwire_sense sense VSS 10f
cwire_gain gain VSS 5f
cwire_nd nd VSS 5f
cwire_pg pg VSS 2f
cwire_hg hg VSS 2f
cwire_OUT OUT VSS 2f

.ends cist
