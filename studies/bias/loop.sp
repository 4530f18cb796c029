start-up loop of the constant-gm reference, opened at the NMOS gate line

* OPEN LOOPS
* Every copy shares the forced gate line and returns its own Mn1 drain. The
* shunted copies carry 10 Mohm from Mn1's drain to VSS, which stands for
* leakage on the gate line, because without it the model has no dead state.
xstartup vdd 0 out_startup forced returned_startup bias_cgm_open
XMB_STARTUP out_startup out_startup 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
xremoved vdd 0 out_removed forced returned_removed bias_cgm_open_removed
XMB_REMOVED out_removed out_removed 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
xstartup_shunt vdd 0 out_startup_shunt forced returned_startup_shunt bias_cgm_open
XMB_STARTUP_SHUNT out_startup_shunt out_startup_shunt 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
rshunt_startup returned_startup_shunt 0 10meg
xremoved_shunt vdd 0 out_removed_shunt forced returned_removed_shunt bias_cgm_open_removed
XMB_REMOVED_SHUNT out_removed_shunt out_removed_shunt 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
rshunt_removed returned_removed_shunt 0 10meg

* SOURCES
vdd vdd 0 {vdd}
vsweep sweep 0 0
eforce forced 0 sweep 0 {vdd}

.control
* SWEEP
dc vsweep 0 1 2.5m

* FIGURES
set wr_singlescale
set wr_vecnames
wrdata loop.data v(forced) v(returned_startup) v(returned_removed) v(returned_startup_shunt) v(returned_removed_shunt)
let loop_points = length(v(forced))
print loop_points
.endc
.end
