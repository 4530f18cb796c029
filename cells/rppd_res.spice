* rppd_res
.subckt rppd_res A B VSS
XR1 A n1 VSS rppd w=1u l=4.6u b=0
XR2 n1 n2 VSS rppd w=1u l=4.6u b=0
XR3 n2 n3 VSS rppd w=1u l=4.6u b=0
XR4 n3 B VSS rppd w=1u l=4.6u b=0
.ends rppd_res
