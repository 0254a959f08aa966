* Two-pole RC network with a known answer for model/fit.tcl: the photocurrent (1 V of light is
* 1 uA) into R1 || C1, a unity buffer, then R2 into C2. Zt = R1 / ((1 + jf/fp1) (1 + jf/fp2)),
* fp1 = 1 / (2 pi R1 C1), fp2 = 1 / (2 pi R2 C2): 1000 ohm (60 dBohm), 1 GHz and 3 GHz.
.param r1=1000 fp1=1e9 r2=100 fp2=3e9
.param c1={1 / (6.283185307179586 * fp1 * r1)} c2={1 / (6.283185307179586 * fp2 * r2)}
vlight light 0 dc 0 ac 1
glight 0 n1 light 0 1u
r1 n1 0 {r1}
c1 n1 0 {c1}
ebuffer n2 0 n1 0 1
r2 n2 outp {r2}
c2 outp 0 {c2}
vn outn 0 0

.control
ac dec 100 10e6 20e9
.endc
.include $ROOT/tb/measure/response.control
.control
wrdata zt.txt zt_db
.endc
.end
