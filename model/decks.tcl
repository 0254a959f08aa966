source [file join [file dirname [info script]] fit.tcl]

namespace eval decks {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable osdi [file join $root build model tia.osdi]
    # the sequencer's wait count of the wake runs: the longest wait, where the settle row binds
    variable cnt 15
    # pd edge and windows of the wake runs (as tb/wake.spice: pd falls at 100 ns, 500 ns run)
    variable tpd 100e-9
    variable sleep_window {50e-9 99e-9}
    variable awake_window {400e-9 499e-9}
    # the model's input resistance (ohm)
    variable rin 10
}

# the rig's pole in front of the model: the photodiode's junction capacitance (tb/photodiode.spice)
# through its series resistance and the model's input resistance
proc decks::rig_pole {} {
    variable root
    variable rin
    set text [slurp [file join $root tb photodiode.spice]]
    if {![regexp -line {^cjunction\s+\S+\s+\S+\s+(\S+)f\s*$} $text -> femto]
            || ![regexp -line {^rseries\s+\S+\s+\S+\s+(\S+)\s*$} $text -> ohms]} {
        error "cannot read the junction capacitance and series resistance of tb/photodiode.spice"
    }
    return [expr {1.0 / (2 * acos(-1) * $femto * 1e-15 * ($ohms + $rin))}]
}

# FILES

proc decks::slurp {path} {
    set file [open $path r]
    set text [read $file]
    close $file
    return $text
}

proc decks::spit {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# a project file with $ROOT and $PDK_ROOT made absolute, and each .include of a project file
# put in its place (ngspice sees no $ROOT)
proc decks::inline {path} {
    variable root
    set text [string map [list {$ROOT} $root {$PDK_ROOT} $::env(PDK_ROOT)] [slurp $path]]
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\.include\s+(\S+)\s*$} $line -> included]
                && [string match "$root/*" $included]} {
            append out "* from [string range $included [string length $root/] end]\n"
            append out [inline $included]
        } else {
            append out $line\n
        }
    }
    return $out
}

proc decks::measure {name} {
    variable root
    return [inline [file join $root tb measure $name.control]]
}

# .spiceinit as signoff writes it for its own runs: the kit's OSDI models, one thread
proc decks::spiceinit {dir} {
    variable root
    set osdi_dir [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set text "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
    foreach name {mosvar psp103 psp103_nqs r3_cmc} {
        append text "osdi [file join $osdi_dir $name.osdi]\n"
    }
    append text "setcs sourcepath = ( \$sourcepath '$root' )\n"
    spit [file join $dir .spiceinit] $text
}

# TRANSISTOR DECKS
# Each returns the deck's text; header and netlist are signoff's files for the corner.

proc decks::head {title header netlist iavg} {
    set text "* $title\n.include $header\n"
    if {$netlist ne ""} {
        append text ".include $netlist\n"
    }
    append text ".param iavg=$iavg\n"
    return $text
}

proc decks::transistor_ac {header netlist iavg} {
    variable root
    set text [head "ac of the receiver at iavg = $iavg" $header $netlist $iavg]
    append text [inline [file join $root tb analog_rig.spice]]
    append text "vlight light 0 dc {iavg*1e6} ac 1\n"
    append text [ac_control]
    append text ".end\n"
    return $text
}

proc decks::transistor_noise {header netlist iavg} {
    variable root
    set text [head "noise of the receiver at iavg = $iavg" $header $netlist $iavg]
    append text ".option sparse\n"
    append text [inline [file join $root tb analog_rig.spice]]
    append text "vlight light 0 dc {iavg*1e6} ac 1\n"
    append text [noise_control]
    append text ".end\n"
    return $text
}

proc decks::transistor_wake {header netlist iavg} {
    variable root
    variable cnt
    variable tpd
    set text [head "wake of the receiver at iavg = $iavg, cnt = $cnt" $header $netlist $iavg]
    append text ".param cnt=$cnt treset=20n tpd=[format %g $tpd] pd_final=0\n"
    append text [inline [file join $root tb top_rig.spice]]
    append text "vlight light 0 {iavg*1e6}\n"
    append text "vprobe_iavg probe_iavg 0 {iavg}\n"
    append text ".save v(outp) v(outn) v(in) i(vdd) v(probe_iavg)\n"
    append text [wake_control]
    append text ".end\n"
    return $text
}

# MODEL DECKS
# The model takes the place of tia_top (analog core and sequencer) in the same loads, with the
# photodiode of the rigs; pd is driven as in tb/top_rig.spice. params is a dict of model parameters.

proc decks::model_card {params} {
    variable rin
    set card ".model tia_fit tia rin=$rin"
    foreach {name value} $params {
        append card " $name=[format %.8g $value]"
    }
    return $card\n
}

proc decks::model_rig {params pd_source} {
    variable root
    set text [model_card $params]
    append text [inline [file join $root tb photodiode.spice]]
    append text "vdd vdd 0 {vdd}\n"
    append text "vcathode cathode 0 {vdd}\n"
    append text "xphoto in cathode light photodiode\n"
    append text "ndut in outp outn vdd 0 pd tia_fit\n"
    append text "$pd_source\n"
    append text "rpd pd_source pd 1k\n"
    append text "xload_p outp 0 cap_cmim w=8.1u l=8.1u\n"
    append text "xload_n outn 0 cap_cmim w=8.1u l=8.1u\n"
    return $text
}

proc decks::osdi_control {} {
    variable osdi
    return ".control\npre_osdi $osdi\n.endc\n"
}

proc decks::model_ac {header params iavg} {
    set text [head "ac of the model at iavg = $iavg" $header "" $iavg]
    append text [osdi_control]
    append text [model_rig $params "vpd pd_source 0 0"]
    append text "vlight light 0 dc {iavg*1e6} ac 1\n"
    append text [ac_control]
    append text ".end\n"
    return $text
}

proc decks::model_noise {header params iavg} {
    set text [head "noise of the model at iavg = $iavg" $header "" $iavg]
    append text ".option sparse\n"
    append text [osdi_control]
    append text [model_rig $params "vpd pd_source 0 0"]
    append text "vlight light 0 dc {iavg*1e6} ac 1\n"
    append text [noise_control]
    append text ".end\n"
    return $text
}

proc decks::model_wake {header params iavg} {
    variable tpd
    set text [head "wake of the model at iavg = $iavg" $header "" $iavg]
    append text [osdi_control]
    set edge [format %g $tpd]
    append text [model_rig $params "vpd pd_source 0 pwl(0 {vddd} $edge {vddd} [format %g [expr {$tpd + 100e-12}]] 0)"]
    append text "vlight light 0 {iavg*1e6}\n"
    append text "vprobe_iavg probe_iavg 0 {iavg}\n"
    append text ".save v(outp) v(outn) v(in) i(vdd) v(probe_iavg)\n"
    append text [wake_control]
    append text ".end\n"
    return $text
}

# CONTROL SECTIONS, the same for the transistors and the model

# op levels, then the ac measures of tb/ac.spice; zt.txt holds frequency and zt in dB
proc decks::ac_control {} {
    set text ".control\nop\nlet vcm_awake = (v(outp) + v(outn)) / 2\nlet vin_awake = v(in)\n"
    append text "print vcm_awake vin_awake\nac dec 100 10e6 20e9\n.endc\n"
    append text [measure response]
    append text [measure ac]
    append text ".control\nwrdata zt.txt zt_db\n.endc\n"
    return $text
}

# the noise measure of tb/noise.spice; inoise.txt holds the input-referred density (A/sqrt(Hz))
proc decks::noise_control {} {
    set text [measure noise]
    append text ".control\nsetplot noise1\nwrdata inoise.txt inoise_spectrum\n.endc\n"
    return $text
}

# settle as in tb/wake.spice, supply current asleep and awake from the transient, the output
# common mode asleep; wake.txt holds the differential output and the supply current
proc decks::wake_control {} {
    variable tpd
    variable sleep_window
    variable awake_window
    set text ".control\ntran 20p 500n 0 50p\n"
    append text "let pd_edge = [format %g [expr {$tpd + 50e-12}]]\n"
    append text "let difference = v(outp) - v(outn)\n"
    append text "let awake_floor = 0.5 * 631 * v(probe_iavg)\[0\]\n.endc\n"
    append text [measure settle]
    append text ".control\nprint settle_ns final\n"
    lassign $sleep_window from to
    append text "let window_start = $from\nlet window_stop = $to\n.endc\n"
    append text [measure supply_current]
    append text ".control\nlet idd_sleep_ua = ipd_ua\nunlet supply_current\nunlet ipd_ua\n"
    lassign $awake_window from to
    append text "let window_start = $from\nlet window_stop = $to\n.endc\n"
    append text [measure supply_current]
    append text ".control\nlet idd_awake_ua = ipd_ua\n"
    lassign $sleep_window from to
    append text "meas tran outp_sleep avg v(outp) from=$from to=$to\n"
    append text "meas tran outn_sleep avg v(outn) from=$from to=$to\n"
    append text "let vcm_sleep = (outp_sleep + outn_sleep) / 2\n"
    append text "print idd_sleep_ua idd_awake_ua vcm_sleep\n"
    append text "let idd = -i(vdd)\n"
    append text "wrdata wake.txt difference idd\n.endc\n"
    return $text
}

# FIT AT ONE CORNER
# The transistor runs at one average photocurrent and the parameters fitted from them. Returns
# a dict: params (the model card's), and ac, noise and wake (the figures of each run). The fitted
# parameters are also written to fit_TAG.txt in dir, for the record.

proc decks::fitted {dir header netlist vddd iavg tag} {
    variable tpd
    set ac [run $dir t_ac_$tag [transistor_ac $header $netlist $iavg] \
        {zt100_dbohm bw_mhz vcm_awake vin_awake}]
    set noise [run $dir t_noise_$tag [transistor_noise $header $netlist $iavg] {in_rms_na}]
    set wake [run $dir t_wake_$tag [transistor_wake $header $netlist $iavg] \
        {settle_ns idd_sleep_ua idd_awake_ua vcm_sleep}]

    set ac_fit [fit::ac [file join $dir t_ac_$tag zt.txt] [rig_pole]]
    set noise_fit [fit::noise [file join $dir t_noise_$tag inoise.txt]]
    set wake_fit [fit::wake [file join $dir t_wake_$tag wake.txt] [expr {$tpd + 50e-12}]]
    set params [dict create \
        zt0 [dict get $ac_fit zt0] fp1 [dict get $ac_fit fp1] fp2 [dict get $ac_fit fp2] \
        in_white [dict get $noise_fit in_white] in_flicker [dict get $noise_fit in_flicker] \
        vpd [expr {$vddd / 2.0}] vpd_width [expr {$vddd / 50.0}] \
        tau1 [dict get $wake_fit tau1] tau2 [dict get $wake_fit tau2] \
        idd_awake [expr {[dict get $wake idd_awake_ua] * 1e-6}] \
        idd_sleep [expr {max(0.0, [dict get $wake idd_sleep_ua] * 1e-6)}] \
        vin [dict get $ac vin_awake] vcm [dict get $ac vcm_awake] \
        vcm_sleep [dict get $wake vcm_sleep]]

    set record "* model parameters fitted at $::env(SIGNOFF_CORNER), iavg = $iavg\n"
    foreach {name value} $params {
        append record "$name = [format %.8g $value]\n"
    }
    spit [file join $dir fit_$tag.txt] $record
    return [dict create params $params ac $ac noise $noise wake $wake noise_fit $noise_fit]
}

# RUNS

# runs deck text in its own folder under dir; returns the dict of figures "name = value" that
# it printed. Fails on an ngspice error, a non-number, or a wanted figure that is missing.
proc decks::run {dir name text wanted} {
    set folder [file join $dir $name]
    file mkdir $folder
    spiceinit $folder

    # ngspice lowercases every netlist line, the d_cosim image path too, so each image is
    # linked into the run folder under a lowercase name
    set index 0
    while {[regexp {sim_args=\["(/[^"]+)"\]} $text -> image]} {
        if {![file readable $image]} {
            error "$name: no co-simulation image $image"
        }
        set link cosim[incr index].vvp
        file delete [file join $folder $link]
        file link -symbolic [file join $folder $link] $image
        set text [string map [list "sim_args=\[\"$image\"\]" "sim_args=\[\"./$link\"\]"] $text]
    }
    spit [file join $folder run.sp] $text
    set log [file join $folder run.log]
    set status [catch {exec sh -c "cd '$folder' && ngspice -b run.sp > run.log 2>&1"} message]
    set output [slurp $log]
    if {$status} {
        error "$name: ngspice failed ($message), see $log"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b} $line]
                || [regexp -nocase {timestep too small|simulation\(s\) aborted|no such vector|can't find|unable to open|mismatched xspice} $line]} {
            error "$name: ngspice reported '$line', see $log"
        }
    }
    set figures [dict create]
    foreach {all key value} [regexp -all -inline -line {^(\w+)\s*=\s*(\S+)\s*$} $output] {
        dict set figures $key $value
    }
    foreach key $wanted {
        if {![dict exists $figures $key] || ![string is double -strict [dict get $figures $key]]
                || [string match -nocase *nan* [dict get $figures $key]]} {
            error "$name: no $key, see $log"
        }
    }
    return $figures
}
