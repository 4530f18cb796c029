* lna10g: tuned cascode LNA, written by `fortank size designs/lna10g.tcl`
* The coupling of its spirals is in lna10g.coupling.spice, for a deck's top level.

.subckt lna10g RFIN RFOUT WIDE VDD VSS

* INPUT MATCH
XCCOUP_1 gate_in RFIN cap_cmim w=36.46u l=36.46u
XLG gate1 gate_in VSS inductor2 w=5u s=2.1u d=81u nr_r=3 lead_a=40u lead_b=58.95u ls=1.39159e-09 rdc=2.53878 rskin=221.517 lskin=5.28832e-10 cp=7.64112e-15 cps=6.72118e-15 ca=3.50753e-14 cb=3.59117e-14 csa=1.56533e-15 csb=1.60267e-15 rsa=19963 rsb=19498 cga=4.735e-16 cgb=4.735e-16
XLS source1 VSS VSS inductor2 w=5u s=2.1u d=103.64u nr_r=1 lead_a=40u lead_b=44.75u ls=2.71751e-10 rdc=1.00705 rskin=23.0779 lskin=7.34591e-11 cp=7.55202e-16 cps=2.99067e-15 ca=1.81083e-14 cb=1.84288e-14 csa=1.37731e-15 csb=1.40169e-15 rsa=22206.7 rsb=21820.5 cga=4.22e-16 cgb=4.22e-16

* CASCODE
XM1 drain1 gate1 source1 VSS sg13_lv_nmos w=96u l=0.13u ng=48
XM2 drain2 gate2 drain1 VSS sg13_lv_nmos w=96u l=0.13u ng=48

* BIAS
* BETA MULTIPLIER
XMN1 ngate ngate VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMN2 pgate ngate degen VSS sg13_lv_nmos w=16u l=0.13u ng=8
XMP1 pgate pgate VDD VDD sg13_lv_pmos w=32u l=1u ng=16
XMP2 ngate pgate VDD VDD sg13_lv_pmos w=32u l=1u ng=16
XMP3 bias pgate VDD VDD sg13_lv_pmos w=128u l=1u ng=64
XRS degen VSS VSS rppd w=1u l=10.31u b=0
* START-UP
XMS1 sense VSS VDD VDD sg13_lv_pmos w=1u l=10u ng=1
XMS2 sense ngate VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMS3 pgate sense ngate VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMB bias bias VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XRBIAS bias gate1 VSS rppd w=1u l=19.18u b=0

* CASCODE GATE FEED AND BYPASS
XRCAS VDD gate2 VSS rppd w=1u l=7.51u b=0
XCCAS_1 gate2 VSS cap_cmim w=36.46u l=36.46u

* TANK
* Ctank returns to VDD across Ltank and Rtank in series, and M3 shorts
* Rtank while WIDE is low. M3's gate is fed through Rswitch, so that its
* gate overlap capacitances sit in series across Rtank in wide mode.
XLTANK drain2 tank VSS inductor2 w=8u s=5u d=120.47u nr_r=2 lead_a=40u lead_b=61u ls=9.51379e-10 rdc=1.48291 rskin=3.49646 lskin=6.12126e-11 cp=6.08483e-15 cps=6.91762e-15 ca=4.05764e-14 cb=4.21964e-14 csa=2.08537e-15 csb=2.16863e-15 rsa=15671.2 rsb=15069.6 cga=6.12e-16 cgb=6.12e-16
XRTANK tank VDD VSS rppd w=10u l=0.54u b=0
XRSW WIDE gate3 VSS rppd w=1u l=38.64u b=0
XM3 tank gate3 VDD VDD sg13_lv_pmos w=1200u l=0.13u ng=600
XCTANK_1 drain2 VDD cap_cmim w=9.55u l=9.55u

* OUTPUT MATCH
XCM1_1 drain2 match cap_cmim w=5.65u l=5.65u
XLM match VSS VSS inductor2 w=5u s=2.1u d=88.18u nr_r=3 lead_a=40u lead_b=58.95u ls=1.53005e-09 rdc=2.69585 rskin=238.154 lskin=5.68551e-10 cp=8.19861e-15 cps=7.10996e-15 ca=3.71712e-14 cb=3.79379e-14 csa=1.56783e-15 csb=1.60017e-15 rsa=19931.2 rsb=19528.4 cga=4.735e-16 cgb=4.735e-16
XCM2_1 match RFOUT cap_cmim w=9.65u l=9.65u

* SUPPLY BYPASS
XCBYP_1 VDD bypass cap_cmim w=47.09u l=47.09u
XCBYP_2 VDD bypass cap_cmim w=47.09u l=47.09u
XCBYP_3 VDD bypass cap_cmim w=47.09u l=47.09u
XCBYP_4 VDD bypass cap_cmim w=47.09u l=47.09u
XCBYP_5 VDD bypass cap_cmim w=47.09u l=47.09u
XCBYP_6 VDD bypass cap_cmim w=47.09u l=47.09u
XRBYP bypass VSS VSS rppd w=100u l=0.51u b=0

.ends lna10g
