* RESISTOR REFERENCE
.subckt bias_rppd VDD VSS OUT
XRREF VDD OUT VSS rppd w=1u l=7.89u b=0
.ends bias_rppd

* BIAS BENCH
* Mb, Rbias, M1 and M2 as the netlist has them. rsource stands for the DC
* resistance of Ls and rload for Ltank and Rtank in series.
.subckt bias_bench VDD VSS BIAS
XMB BIAS BIAS VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XRBIAS BIAS gate1 VSS rppd w=1u l=19.18u b=0
XM1 drain1 gate1 source1 VSS sg13_lv_nmos w=96u l=0.13u ng=48
XM2 drain2 gate2 drain1 VSS sg13_lv_nmos w=96u l=0.13u ng=48
XRCAS VDD gate2 VSS rppd w=1u l=7.51u b=0
XCCAS gate2 VSS cap_cmim w=36.46u l=36.46u
rsource source1 VSS 1
rload drain2 VDD 22
.ends bias_bench
