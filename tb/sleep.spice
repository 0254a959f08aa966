* sleep: analog supply current in power-down, dark
.param iavg=0 cnt=0
.param treset=20n tpd=1 pd_final=1 tstop=300n
.include $ROOT/tb/top_rig.spice
vlight light 0 0
.save v(outp) v(outn) v(ready) i(vdd)

.control
tran 50p 300n 0 100p
meas tran supply avg i(vdd) from=200e-9 to=300e-9
let ipd_ua = -supply * 1e6
print ipd_ua
.endc
.end
