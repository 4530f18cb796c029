* lna10g: tuned cascode LNA, written by `fortank size designs/lna10g.tcl`
* The coupling of its spirals is in lna10g.coupling.spice, for a deck's top level.

.subckt lna10g RFIN RFOUT WIDE VDD VSS

* INPUT MATCH
XCCOUP_1 gate_in RFIN cap_cmim w=25.77u l=25.77u
XLG gate1 gate_in VSS inductor2 w=8u s=5u d=169.47u nr_r=2 lead_a=40u lead_b=61u ls=1.45599e-09 rdc=1.92944 rskin=7.78451 lskin=8.30092e-11 cp=8.41453e-15 cps=4.44144e-15 ca=5.11109e-14 cb=5.5247e-14 csa=1.06074e-14 csb=1.06074e-14 rsa=4966.57 rsb=4966.57
XLS source1 VSS VSS inductor2 w=5u s=2.1u d=78.83u nr_r=1 lead_a=40u lead_b=44.75u ls=2.05114e-10 rdc=0.826168 rskin=2.39994 lskin=2.55914e-11 cp=7.20716e-16 cps=1.67451e-15 ca=1.41976e-14 cb=1.5884e-14 csa=1.87172e-15 csb=1.87172e-15 rsa=28146.6 rsb=28146.6

* CASCODE
XM1 drain1 gate1 source1 VSS sg13_lv_nmos w=96u l=0.13u ng=48
XM2 drain2 gate2 drain1 VSS sg13_lv_nmos w=96u l=0.13u ng=48

* BIAS
XRREF VDD bias VSS rppd w=1u l=7.95u b=0
XMB bias bias VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XRBIAS bias gate1 VSS rppd w=1u l=19.18u b=0

* CASCODE GATE FEED AND BYPASS
XRCAS VDD gate2 VSS rppd w=1u l=7.51u b=0
XCCAS_1 gate2 VSS cap_cmim w=36.46u l=36.46u

* TANK
* Ctank returns to VDD across Ltank and Rtank in series, and M3 shorts
* Rtank while WIDE is low.
XLTANK drain2 tank VSS inductor2 w=8u s=5u d=117.92u nr_r=2 lead_a=40u lead_b=61u ls=9.61616e-10 rdc=1.45969 rskin=5.88926 lskin=6.27994e-11 cp=5.9628e-15 cps=4.15522e-15 ca=3.87052e-14 cb=4.28413e-14 csa=6.06632e-15 csb=6.06632e-15 rsa=8684.42 rsb=8684.42
XRTANK tank VDD VSS rppd w=29u l=0.52u b=0
XM3 tank WIDE VDD VDD sg13_lv_pmos w=1000u l=0.13u ng=500
XCTANK_1 drain2 VDD cap_cmim w=10.94u l=10.94u

* OUTPUT MATCH
XCM1_1 drain2 match cap_cmim w=25.77u l=25.77u
XLM match VSS VSS inductor2 w=8u s=5u d=243.24u nr_r=2 lead_a=40u lead_b=61u ls=2.23077e-09 rdc=2.6017 rskin=10.4968 lskin=1.11931e-10 cp=1.18805e-14 cps=4.23647e-15 ca=6.88645e-14 cb=7.30006e-14 csa=1.92989e-14 csb=1.92989e-14 rsa=2729.81 rsb=2729.81
XCM2_1 match RFOUT cap_cmim w=7.62u l=7.62u

* SUPPLY BYPASS
XCBYP_1 VDD bypass cap_cmim w=47.09u l=47.09u
XCBYP_2 VDD bypass cap_cmim w=47.09u l=47.09u
XCBYP_3 VDD bypass cap_cmim w=47.09u l=47.09u
XCBYP_4 VDD bypass cap_cmim w=47.09u l=47.09u
XCBYP_5 VDD bypass cap_cmim w=47.09u l=47.09u
XCBYP_6 VDD bypass cap_cmim w=47.09u l=47.09u
XRBYP bypass VSS VSS rppd w=100u l=0.51u b=0

.ends lna10g
