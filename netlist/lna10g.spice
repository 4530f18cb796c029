* lna10g: tuned cascode LNA, written by `fortank size designs/lna10g.tcl`

.subckt lna10g RFIN RFOUT WIDE VDD VSS

* INPUT MATCH
XCCOUP_1 gate_in RFIN cap_cmim w=25.77u l=25.77u
XLG gate1 gate_in VSS inductor2 w=8u s=5u d=169.36u nr_r=2 lead_a=40u lead_b=61u ls=1.45487e-09 rs=4.33896 cp=8.40926e-15 cps=4.44122e-15 ca=5.1084e-14 cb=5.52202e-14 csa=1.05962e-14 csb=1.05962e-14 rsa=4971.82 rsb=4971.82
XLS source1 VSS VSS inductor2 w=5u s=2.1u d=78.94u nr_r=1 lead_a=40u lead_b=44.75u ls=2.05416e-10 rs=1.57126 cp=7.20914e-16 cps=1.67498e-15 ca=1.42121e-14 cb=1.58985e-14 csa=1.87642e-15 csb=1.87642e-15 rsa=28076 rsb=28076

* CASCODE
XM1 drain1 gate1 source1 VSS sg13_lv_nmos w=96u l=0.13u ng=48
XM2 drain2 gate2 drain1 VSS sg13_lv_nmos w=96u l=0.13u ng=48

* BIAS
XRREF VDD bias VSS rppd w=1u l=7.63u b=0
XMB bias bias VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XRBIAS bias gate1 VSS rppd w=1u l=19.18u b=0

* CASCODE GATE FEED AND BYPASS
XRCAS VDD gate2 VSS rppd w=1u l=7.51u b=0
XCCAS_1 gate2 VSS cap_cmim w=36.46u l=36.46u

* TANK
* Ctank returns to VDD across Ltank and Rtank in series, and M3 shorts
* Rtank while WIDE is low.
XLTANK drain2 tank VSS inductor2 w=8u s=5u d=117.92u nr_r=2 lead_a=40u lead_b=61u ls=9.61616e-10 rs=3.28431 cp=5.9628e-15 cps=4.15522e-15 ca=3.87052e-14 cb=4.28413e-14 csa=6.06632e-15 csb=6.06632e-15 rsa=8684.42 rsb=8684.42
XRTANK tank VDD VSS rppd w=29u l=0.53u b=0
XM3 tank WIDE VDD VDD sg13_lv_pmos w=1000u l=0.13u ng=500
XCTANK_1 drain2 VDD cap_cmim w=10.94u l=10.94u

* OUTPUT MATCH
XCM1_1 drain2 match cap_cmim w=25.77u l=25.77u
XLM match VSS VSS inductor2 w=8u s=5u d=243.08u nr_r=2 lead_a=40u lead_b=61u ls=2.22901e-09 rs=5.85052 cp=1.1873e-14 cps=4.23763e-15 ca=6.88256e-14 cb=7.29618e-14 csa=1.92771e-14 csb=1.92771e-14 rsa=2732.9 rsb=2732.9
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
