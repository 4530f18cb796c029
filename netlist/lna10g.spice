* lna10g: tuned cascode LNA, written by `fortank size designs/lna10g.tcl`
* The coupling of its spirals is in lna10g.coupling.spice, for a deck's top level.

.subckt lna10g RFIN RFOUT WIDE VDD VSS

* INPUT MATCH
XCCOUP_1 gate_in RFIN cap_cmim w=25.77u l=25.77u
XLG gate1 gate_in VSS inductor2 w=5u s=2.1u d=84.39u nr_r=3 lead_a=40u lead_b=58.95u ls=1.45659e-09 rdc=2.61296 rskin=229.331 lskin=5.47489e-10 cp=7.90461e-15 cps=6.90502e-15 ca=3.60656e-14 cb=3.68682e-14 csa=1.56657e-15 csb=1.60143e-15 rsa=19947.2 rsb=19513 cga=4.735e-16 cgb=4.735e-16
XLS source1 VSS VSS inductor2 w=5u s=2.1u d=72.55u nr_r=1 lead_a=40u lead_b=44.75u ls=1.86078e-10 rdc=0.780389 rskin=18.4268 lskin=5.86543e-11 cp=7.08737e-16 cps=2.22121e-15 ca=1.39774e-14 cb=1.44704e-14 csa=1.36542e-15 csb=1.41358e-15 rsa=22400.1 rsb=21636.9 cga=4.22e-16 cgb=4.22e-16

* CASCODE
XM1 drain1 gate1 source1 VSS sg13_lv_nmos w=96u l=0.13u ng=48
XM2 drain2 gate2 drain1 VSS sg13_lv_nmos w=96u l=0.13u ng=48

* BIAS
XRREF VDD bias VSS rppd w=1u l=7.97u b=0
XMB bias bias VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XRBIAS bias gate1 VSS rppd w=1u l=19.18u b=0

* CASCODE GATE FEED AND BYPASS
XRCAS VDD gate2 VSS rppd w=1u l=7.51u b=0
XCCAS_1 gate2 VSS cap_cmim w=36.46u l=36.46u

* TANK
* Ctank returns to VDD across Ltank and Rtank in series, and M3 shorts
* Rtank while WIDE is low.
XLTANK drain2 tank VSS inductor2 w=8u s=5u d=120.47u nr_r=2 lead_a=40u lead_b=61u ls=9.51379e-10 rdc=1.48291 rskin=3.49646 lskin=6.12126e-11 cp=6.08483e-15 cps=6.91762e-15 ca=4.05764e-14 cb=4.21964e-14 csa=2.08537e-15 csb=2.16863e-15 rsa=15671.2 rsb=15069.6 cga=6.12e-16 cgb=6.12e-16
XRTANK tank VDD VSS rppd w=28u l=0.51u b=0
XM3 tank WIDE VDD VDD sg13_lv_pmos w=1000u l=0.13u ng=500
XCTANK_1 drain2 VDD cap_cmim w=9.83u l=9.83u

* OUTPUT MATCH
XCM1_1 drain2 match cap_cmim w=5.6u l=5.6u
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
