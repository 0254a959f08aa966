* headroom: supply drop below the corner's vdd that the receiver takes unchanged
.param iavg=5e-6
.include $ROOT/tb/analog_rig.spice
vlight light 0 dc {iavg*1e6} ac 1

.control
op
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
