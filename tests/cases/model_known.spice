* The Verilog-A model (build/model/tia.osdi) with a known parameter set, fed by an ideal
* photocurrent (1 V of light is 1 uA) so that no rig pole is added: ac, noise and wake runs
* for model/fit.tcl. pd is low for ac and noise; for the wake it falls at 100 ns.
.model tia_known tia zt0=2000 fp1=0.8e9 fp2=2.5e9 in_white=20e-12 in_flicker=50e-9
+ tau1=40e-9 tau2=40e-9 vpd=0.6 idd_awake=3e-3 idd_sleep=1e-6 vcm=0.8 vcm_sleep=0
vdd vdd 0 1.2
vlight light 0 dc 5 ac 1
glight 0 in light 0 1e-6
* awake for ac and noise (asleep = 0), asleep until 100 ns for the wake
.param asleep=0
vpd pd 0 pwl(0 {asleep} 100n {asleep} 100.1n 0)
ndut in outp outn vdd 0 pd tia_known
.option sparse

.control
pre_osdi $ROOT/build/model/tia.osdi
ac dec 100 10e6 20e9
.endc
.include $ROOT/tb/measure/response.control
.control
wrdata zt.txt zt_db
noise v(outp, outn) vlight dec 20 10e3 1e9 1
setplot noise1
wrdata inoise.txt inoise_spectrum
alterparam asleep=1.2
reset
tran 20p 500n 0 50p
let difference = v(outp) - v(outn)
wrdata wake.txt difference
.endc
.end
