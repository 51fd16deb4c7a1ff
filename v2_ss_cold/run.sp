* run at ss, 1.08 V, -20 C, res wcs, cap wcs, hbt wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ss
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 method=gear reltol=1e-4 klu
.temp -20
.param vdd=1.08
.param pvdd=3.0
.include "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include cells.spice
.param vdd_on=1
.param period=1302.083n
.param start=3u
Vpvdd pvdd_src 0 pwl(0 0 1u {pvdd})
Rpvdd pvdd_src pvdd 50m
Cpvdd pvdd 0 1u
Vvdd vdd_src 0 pwl(0 0 1u {vdd*vdd_on})
Rvdd vdd_src vdd 1
Vmid mid_src 0 pwl(0 0 1u {pvdd/2})
Rmid mid_src mid 0.1
Vpwm pwm_src 0 pwl(0 0  {start} 0 {start+1n} {vdd} {start+0.5*period} {vdd} {start+0.5*period+1n} 0  {start+1*period} 0 {start+1*period+1n} {vdd} {start+1.5*period} {vdd} {start+1.5*period+1n} 0  {start+2*period} 0 {start+2*period+1n} {vdd} {start+2.5*period} {vdd} {start+2.5*period+1n} 0  {start+3*period} 0 {start+3*period+1n} {vdd} {start+3.5*period} {vdd} {start+3.5*period+1n} 0  {start+4*period} 0 {start+4*period+1n} {vdd} {start+4.5*period} {vdd} {start+4.5*period+1n} 0  {start+5*period} 0 {start+5*period+1n} {vdd} {start+5.5*period} {vdd} {start+5.5*period+1n} 0  {start+6*period} 0 {start+6*period+1n} {vdd} {start+6.1*period} {vdd} {start+6.1*period+1n} 0  {start+7*period} 0 {start+7*period+1n} {vdd} {start+7.1*period} {vdd} {start+7.1*period+1n} 0  {start+8*period} 0 {start+8*period+1n} {vdd} {start+8.9*period} {vdd} {start+8.9*period+1n} 0  {start+9*period} 0 {start+9*period+1n} {vdd} {start+9.9*period} {vdd} {start+9.9*period+1n} 0)
Rpwm pwm_src pwm 1k
Ren vdd en_lv 1k
Xshift pwm cmd cmdb vdd pvdd 0 lvl_shift
Xshift_en en_lv en enb vdd pvdd 0 lvl_shift
Xdrv cmd en gp gn pvdd 0 gate_drv
Xbridge gp gn out pvdd 0 hbridge
Xesdhi1 pvdd out 0 diodevdd_4kv
Xesdhi2 pvdd out 0 diodevdd_4kv
Xesdlo1 pvdd out 0 diodevss_4kv
Xesdlo2 pvdd out 0 diodevss_4kv
XCpad out 0 cap_cmim w=8.2u l=8.2u
Vsense out coil 0
Lcoil coil coil_r 10u
Rcoil coil_r rx 2.41
Rrx rx mid 32

.control
save v(gp) v(gn) v(out) v(pvdd) i(vpvdd)
tran 10n 16.5u
wrdata edges.txt v(gp) v(gn) v(out) v(pvdd)
meas tran ipv avg i(vpvdd) from=4u to=10u
rusage everything
.endc
.end
