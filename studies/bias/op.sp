bias testbench of LNA10G, today's rppd reference against the constant-gm reference

* BENCHES
xrppd_reference vdd_rppd 0 mb_rppd bias_rppd
xrppd vdd_rppd 0 mb_rppd bias_bench
xcgm_reference vdd_cgm 0 mb_cgm bias_cgm
xcgm vdd_cgm 0 mb_cgm bias_bench

* SOURCES
vrppd vdd_rppd 0 {vdd}
vcgm vdd_cgm 0 {vdd}

.control
* OPERATING POINT
op

* FIGURES
let rppd_id1_ma = 1e3 * @n.xrppd.xm1.nsg13_lv_nmos[ids]
let rppd_gm1_ms = 1e3 * @n.xrppd.xm1.nsg13_lv_nmos[gm]
let rppd_idd_ma = -1e3 * i(vrppd)
let rppd_ib_ua = 1e6 * @n.xrppd.xmb.nsg13_lv_nmos[ids]
let cgm_id1_ma = 1e3 * @n.xcgm.xm1.nsg13_lv_nmos[ids]
let cgm_gm1_ms = 1e3 * @n.xcgm.xm1.nsg13_lv_nmos[gm]
let cgm_idd_ma = -1e3 * i(vcgm)
let cgm_ib_ua = 1e6 * @n.xcgm.xmb.nsg13_lv_nmos[ids]
let cgm_sense_v = v(xcgm_reference.sense)
print rppd_id1_ma rppd_gm1_ms rppd_idd_ma rppd_ib_ua
print cgm_id1_ma cgm_gm1_ms cgm_idd_ma cgm_ib_ua cgm_sense_v
.endc
.end
