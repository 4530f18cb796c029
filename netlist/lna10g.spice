* lna10g: tuned cascode LNA, written by `fortank size designs/lna10g.tcl`
* The coupling of its spirals is in lna10g.coupling.spice, for a deck's top level.

.subckt lna10g RFIN RFOUT WIDE VDD VSS

* INPUT MATCH
XCCOUP_1 gate_in RFIN cap_cmim w=29.01u l=29.01u
XLG gate1 gate_in VSS inductor2 w=5u s=2.1u d=84.28u nr_r=3 lead_a=40u lead_b=58.95u ls=1.45445e-09 rdc=2.61052 rskin=229.074 lskin=5.46873e-10 cp=7.89595e-15 cps=6.89898e-15 ca=3.60331e-14 cb=3.68367e-14 csa=1.56653e-15 csb=1.60147e-15 rsa=19947.8 rsb=19512.6 cga=4.735e-16 cgb=4.735e-16
XLS source1 VSS VSS inductor2 w=5u s=2.1u d=99.52u nr_r=1 lead_a=40u lead_b=44.75u ls=2.59966e-10 rdc=0.977001 rskin=22.5321 lskin=7.17218e-11 cp=7.50568e-16 cps=2.89116e-15 ca=1.75628e-14 cb=1.7902e-14 csa=1.37621e-15 csb=1.40279e-15 rsa=22224.5 rsb=21803.3 cga=4.22e-16 cgb=4.22e-16

* CASCODE
XM1 drain1 gate1 source1 VSS sg13_lv_nmos w=96u l=0.13u ng=48
XM2 drain2 gate2 drain1 VSS sg13_lv_nmos w=96u l=0.13u ng=48

* BIAS
XRREF VDD bias VSS rppd w=1u l=7.89u b=0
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
XRTANK tank VDD VSS rppd w=10u l=0.52u b=0
XRSW WIDE gate3 VSS rppd w=1u l=38.64u b=0
XM3 tank gate3 VDD VDD sg13_lv_pmos w=1250u l=0.13u ng=625
XCTANK_1 drain2 VDD cap_cmim w=9.57u l=9.57u

* OUTPUT MATCH
XCM1_1 drain2 match cap_cmim w=5.49u l=5.49u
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
