* Whole receiver with its sequencer, photodiode, logic drivers and output loads

.include $ROOT/spice/tia_top.spice
.include $ROOT/spice/tia_analog.spice
.include $ROOT/tb/photodiode.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
vcathode cathode 0 {vdd}
xphoto in cathode light photodiode
xdut vdd 0 vddd in outp outn pd clk rst_n cnt3 cnt2 cnt1 cnt0 ready tia_top

* LOGIC DRIVERS
* 125 MHz clock and every logic input through a series resistance, 100 ps edges
* The clock stops low after clock_pulses periods (0 never stops), and pd goes back to sleep
* at tsleep. ngspice keeps the last .param of a name, so a deck sets these two after the
* .include of this file (or by --at), never before it.
.param clock_pulses=0 tsleep={tpd+1}
vclock clock_source 0 pulse(0 {vddd} 1n 100p 100p 3.9n 8n {clock_pulses})
rclock clock_source clk 100
vreset reset_source 0 pwl(0 0 {treset} 0 {treset+100p} {vddd})
rreset reset_source rst_n 1k
vpd pd_source 0 pwl(0 {vddd} {tpd} {vddd} {tpd+100p} {pd_final*vddd}
+ {tsleep} {pd_final*vddd} {tsleep+100p} {vddd})
rpd pd_source pd 1k

* static wait count
vcnt3 cnt3_source 0 {vddd*floor(cnt/8)}
vcnt2 cnt2_source 0 {vddd*(floor(cnt/4)-2*floor(cnt/8))}
vcnt1 cnt1_source 0 {vddd*(floor(cnt/2)-2*floor(cnt/4))}
vcnt0 cnt0_source 0 {vddd*(cnt-2*floor(cnt/2))}
rcnt3 cnt3_source cnt3 1k
rcnt2 cnt2_source cnt2 1k
rcnt1 cnt1_source cnt1 1k
rcnt0 cnt0_source cnt0 1k

* parameters read by the control sections
vprobe_vddd probe_vddd 0 {vddd}

* limiting-amplifier inputs, 100 fF each
xload_p outp 0 cap_cmim w=8.1u l=8.1u
xload_n outn 0 cap_cmim w=8.1u l=8.1u
