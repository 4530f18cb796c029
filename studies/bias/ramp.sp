supply ramp of the bias testbench with the constant-gm reference, with and without its start-up device

* SUPPLY BYPASS
* As the netlist has it: 20 pF of MIM in series with about 2 ohm of rppd.
.subckt supply_bypass VDD VSS
XCBYP_1 VDD bypass cap_cmim w=47.09u l=47.09u
XCBYP_2 VDD bypass cap_cmim w=47.09u l=47.09u
XCBYP_3 VDD bypass cap_cmim w=47.09u l=47.09u
XCBYP_4 VDD bypass cap_cmim w=47.09u l=47.09u
XCBYP_5 VDD bypass cap_cmim w=47.09u l=47.09u
XCBYP_6 VDD bypass cap_cmim w=47.09u l=47.09u
XRBYP bypass VSS VSS rppd w=100u l=0.51u b=0
.ends supply_bypass

* BENCHES
xstartup_reference vdd_startup 0 bias_startup bias_cgm
xstartup vdd_startup 0 bias_startup bias_bench
xstartup_bypass vdd_startup 0 supply_bypass
xremoved_reference vdd_removed 0 bias_removed bias_cgm_removed
xremoved vdd_removed 0 bias_removed bias_bench
xremoved_bypass vdd_removed 0 supply_bypass

* SOURCES
* 0 to vdd in 1 us through 1 nH and 0.2 ohm.
vstartup feed_startup 0 pwl(0 0 1u {vdd})
lstartup feed_startup coil_startup 1n
rstartup coil_startup vdd_startup 0.2
vremoved feed_removed 0 pwl(0 0 1u {vdd})
lremoved feed_removed coil_removed 1n
rremoved coil_removed vdd_removed 0.2

.control
* RAMP
tran 2n 3u

* FIGURES
meas tran startup_end find i(vstartup) at=3u
meas tran removed_end find i(vremoved) at=3u
let startup_ramp_idd_ma = -1e3 * startup_end
let removed_ramp_idd_ma = -1e3 * removed_end
print startup_ramp_idd_ma removed_ramp_idd_ma
.endc
.end
