.subckt bias_cgm VDD VSS OUT

* BETA MULTIPLIER
XMN1 ngate ngate VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMN2 pgate ngate degen VSS sg13_lv_nmos w=16u l=0.13u ng=8
XRS degen VSS VSS rppd w=1u l=10.2u b=0
XMP1 pgate pgate VDD VDD sg13_lv_pmos w=32u l=1u ng=16
XMP2 ngate pgate VDD VDD sg13_lv_pmos w=32u l=1u ng=16

* OUTPUT
XMP3 OUT pgate VDD VDD sg13_lv_pmos w=128u l=1u ng=64

* START-UP
* While the gate line is low the long PMOS holds sense high, and XMS3 pulls
* the PMOS gate line down into it. Once the loop is live XMS2 holds sense
* near VSS, so XMS3 is off with its gate below its source.
XMS1 sense VSS VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1
XMS2 sense ngate VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMS3 pgate sense ngate VSS sg13_lv_nmos w=1u l=0.13u ng=1

.ends bias_cgm
