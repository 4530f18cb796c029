* two spirals of LNA10G's classes, for em/pair.tcl's tests
.subckt block A B C VSS
XLG A mid VSS inductor2 w=8u s=5u d=169.47u nr_r=2 lead_a=40u lead_b=61u ls=1.45599e-09
XLM mid B VSS inductor2 w=8u s=5u d=243.24u nr_r=2 lead_a=40u lead_b=61u ls=2.23077e-09
XLTANK B C VSS inductor2 w=8u s=5u d=117.92u nr_r=2 lead_a=40u lead_b=61u ls=9.61616e-10
.ends block
