* headroom: supply drop below the corner's vdd that the receiver takes unchanged
.param iavg=5e-6
.include $ROOT/tb/analog_rig.spice
vlight light 0 dc {iavg*1e6} ac 1

.control
op
* least VDS - VDSAT of the signal path at the corner's vdd, read from the schematic's devices
let least = 10
let margin = abs(@n.xdut.xfront.xm1a.nsg13_lv_nmos[vds]) - abs(@n.xdut.xfront.xm1a.nsg13_lv_nmos[vdss])
let least = (least + margin - abs(least - margin)) / 2
let margin = abs(@n.xdut.xfront.xm1b.nsg13_lv_nmos[vds]) - abs(@n.xdut.xfront.xm1b.nsg13_lv_nmos[vdss])
let least = (least + margin - abs(least - margin)) / 2
let margin = abs(@n.xdut.xfront.xm2a.nsg13_lv_nmos[vds]) - abs(@n.xdut.xfront.xm2a.nsg13_lv_nmos[vdss])
let least = (least + margin - abs(least - margin)) / 2
let margin = abs(@n.xdut.xfront.xm2b.nsg13_lv_nmos[vds]) - abs(@n.xdut.xfront.xm2b.nsg13_lv_nmos[vdss])
let least = (least + margin - abs(least - margin)) / 2
let margin = abs(@n.xdut.xfront.xm3a.nsg13_lv_nmos[vds]) - abs(@n.xdut.xfront.xm3a.nsg13_lv_nmos[vdss])
let least = (least + margin - abs(least - margin)) / 2
let margin = abs(@n.xdut.xfront.xm3b.nsg13_lv_nmos[vds]) - abs(@n.xdut.xfront.xm3b.nsg13_lv_nmos[vdss])
let least = (least + margin - abs(least - margin)) / 2
let margin = abs(@n.xdut.xfront.xm4a.nsg13_lv_nmos[vds]) - abs(@n.xdut.xfront.xm4a.nsg13_lv_nmos[vdss])
let least = (least + margin - abs(least - margin)) / 2
let margin = abs(@n.xdut.xfront.xm4b.nsg13_lv_nmos[vds]) - abs(@n.xdut.xfront.xm4b.nsg13_lv_nmos[vdss])
let least = (least + margin - abs(least - margin)) / 2
let margin = abs(@n.xdut.xfront.xm1r.nsg13_lv_nmos[vds]) - abs(@n.xdut.xfront.xm1r.nsg13_lv_nmos[vdss])
let least = (least + margin - abs(least - margin)) / 2
let margin = abs(@n.xdut.xfront.xm2r.nsg13_lv_nmos[vds]) - abs(@n.xdut.xfront.xm2r.nsg13_lv_nmos[vdss])
let least = (least + margin - abs(least - margin)) / 2
let margin = abs(@n.xdut.xfront.xm3r.nsg13_lv_nmos[vds]) - abs(@n.xdut.xfront.xm3r.nsg13_lv_nmos[vdss])
let least = (least + margin - abs(least - margin)) / 2
let margin = abs(@n.xdut.xfront.xm4r.nsg13_lv_nmos[vds]) - abs(@n.xdut.xfront.xm4r.nsg13_lv_nmos[vdss])
let least = (least + margin - abs(least - margin)) / 2
let margin = abs(@n.xdut.xfront.xm5a.nsg13_lv_pmos[vds]) - abs(@n.xdut.xfront.xm5a.nsg13_lv_pmos[vdss])
let least = (least + margin - abs(least - margin)) / 2
let margin = abs(@n.xdut.xfront.xm5b.nsg13_lv_pmos[vds]) - abs(@n.xdut.xfront.xm5b.nsg13_lv_pmos[vdss])
let least = (least + margin - abs(least - margin)) / 2
let margin = abs(@n.xdut.xfront.xm6a.nsg13_lv_pmos[vds]) - abs(@n.xdut.xfront.xm6a.nsg13_lv_pmos[vdss])
let least = (least + margin - abs(least - margin)) / 2
let margin = abs(@n.xdut.xfront.xm6b.nsg13_lv_pmos[vds]) - abs(@n.xdut.xfront.xm6b.nsg13_lv_pmos[vdss])
let least = (least + margin - abs(least - margin)) / 2
let margin = abs(@n.xdut.xfront.xm7a.nsg13_lv_pmos[vds]) - abs(@n.xdut.xfront.xm7a.nsg13_lv_pmos[vdss])
let least = (least + margin - abs(least - margin)) / 2
let margin = abs(@n.xdut.xfront.xm7b.nsg13_lv_pmos[vds]) - abs(@n.xdut.xfront.xm7b.nsg13_lv_pmos[vdss])
let least = (least + margin - abs(least - margin)) / 2
let margin = abs(@n.xdut.xfront.xm5r.nsg13_lv_pmos[vds]) - abs(@n.xdut.xfront.xm5r.nsg13_lv_pmos[vdss])
let least = (least + margin - abs(least - margin)) / 2
let margin = abs(@n.xdut.xfront.xm6r.nsg13_lv_pmos[vds]) - abs(@n.xdut.xfront.xm6r.nsg13_lv_pmos[vdss])
let least = (least + margin - abs(least - margin)) / 2
let margin = abs(@n.xdut.xfront.xm7r.nsg13_lv_pmos[vds]) - abs(@n.xdut.xfront.xm7r.nsg13_lv_pmos[vdss])
let least = (least + margin - abs(least - margin)) / 2
let margin = abs(@n.xdut.xgain.xm1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xgain.xm1.nsg13_lv_pmos[vdss])
let least = (least + margin - abs(least - margin)) / 2
let margin = abs(@n.xdut.xgain.xm2.nsg13_lv_pmos[vds]) - abs(@n.xdut.xgain.xm2.nsg13_lv_pmos[vdss])
let least = (least + margin - abs(least - margin)) / 2
let margin = abs(@n.xdut.xbuf.xm1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbuf.xm1.nsg13_lv_pmos[vdss])
let least = (least + margin - abs(least - margin)) / 2
let margin = abs(@n.xdut.xbuf.xm2.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbuf.xm2.nsg13_lv_pmos[vdss])
let least = (least + margin - abs(least - margin)) / 2
let margin = abs(@n.xdut.xbuf.xm3.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbuf.xm3.nsg13_lv_pmos[vdss])
let least = (least + margin - abs(least - margin)) / 2
let margin = abs(@n.xdut.xbuf.xm4.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbuf.xm4.nsg13_lv_pmos[vdss])
let least = (least + margin - abs(least - margin)) / 2
let vdsat_margin_mv = least * 1e3
print vdsat_margin_mv

let nominal = v(vdd)
set nominal = "$&nominal"
set margin = 0
set held = 1
set step = 0

* 0, 25, 50, 75 and 100 mV below the corner's vdd
while $step < 5
  let supply = $nominal - 0.025 * $step
  alter vdd dc = supply
  ac dec 50 10e6 20e9
  let zt_db = db((v(outp) - v(outn)) / 1e-6)
  meas ac zt100 find zt_db at=100e6
  let relative = zt_db - zt100
  meas ac f3db when relative=-3 fall=1 from=100e6
  meas ac peak max relative from=100e6 to=20e9
  if $step = 0
    set zt_ref = "$&zt100"
    set bw_ref = "$&f3db"
    set peak_ref = "$&peak"
  else
    let zt_ok = abs(zt100 - $zt_ref) <= 1
    let bw_ok = abs(f3db - $bw_ref) <= 0.1 * $bw_ref
    let peak_ok = abs(peak - $peak_ref) <= 0.5
    if zt_ok & bw_ok & peak_ok & $held
      let held_mv = 25 * $step
      set margin = "$&held_mv"
    else
      set held = 0
    end
  end
  let step1 = $step + 1
  set step = "$&step1"
end
let margin_mv = $margin
print margin_mv
.endc
.end
