#!/usr/bin/env tclsh
# Run by signoff at each corner (bench model of signoff/tia.toml); exits 1 when a run, measure
# or fit fails. Each figure is the worst of 5 and 50 uA, zt_dbohm the least.

set here [file dirname [file normalize [info script]]]
source [file join $here decks.tcl]

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: run this bench from signoff"
    }
    return $::env($name)
}

proc main {} {
    set dir [need SIGNOFF_DIR]
    set header [need SIGNOFF_HEADER]
    set netlist [need SIGNOFF_NETLIST]
    set vddd [need SIGNOFF_VDDD]
    foreach path [list $header $netlist $decks::osdi] {
        if {![file readable $path]} {
            error "no $path (the model is built by make model)"
        }
    }
    set results [dict create]

    foreach iavg {5e-6 50e-6} {
        set tag [expr {$iavg < 10e-6 ? "5ua" : "50ua"}]

        set fitted [decks::fitted $dir $header $netlist $vddd $iavg $tag]
        set params [dict get $fitted params]
        set t_ac [dict get $fitted ac]
        set t_noise [dict get $fitted noise]
        set t_wake [dict get $fitted wake]

        # MODEL
        set m_ac [decks::run $dir m_ac_$tag [decks::model_ac $header $params $iavg] {zt100_dbohm bw_mhz}]
        set m_noise [decks::run $dir m_noise_$tag [decks::model_noise $header $params $iavg] {in_rms_na}]
        set m_wake [decks::run $dir m_wake_$tag [decks::model_wake $header $params $iavg] \
            {settle_ns idd_sleep_ua idd_awake_ua}]

        # the shape: the two poles against the transistors over the band
        lassign [fit::read_columns [file join $dir t_ac_$tag zt.txt]] t_freqs t_db
        lassign [fit::read_columns [file join $dir m_ac_$tag zt.txt]] m_freqs m_db
        set band_error 0.0
        foreach f $t_freqs t $t_db m $m_db {
            if {$f > [dict get $t_ac bw_mhz] * 1e6} break
            set band_error [expr {max($band_error, abs($m - $t))}]
        }
        dict set results $tag zt_band [list 0 $band_error]

        foreach {key transistors model} [list \
                zt [dict get $t_ac zt100_dbohm] [dict get $m_ac zt100_dbohm] \
                bw [dict get $t_ac bw_mhz] [dict get $m_ac bw_mhz] \
                noise [dict get $t_noise in_rms_na] [dict get $m_noise in_rms_na] \
                settle [dict get $t_wake settle_ns] [dict get $m_wake settle_ns] \
                idd_awake [dict get $t_wake idd_awake_ua] [dict get $m_wake idd_awake_ua] \
                idd_sleep [dict get $t_wake idd_sleep_ua] [dict get $m_wake idd_sleep_ua]] {
            dict set results $tag $key [list $transistors $model]
        }
    }

    # FIGURES
    set zt_error 0.0
    set zt_least inf
    set zt_band_error 0.0
    set bw_error 0.0
    set noise_error 0.0
    set settle_error 0.0
    set idd_awake_error 0.0
    set idd_sleep_error 0.0
    dict for {tag by_key} $results {
        lassign [dict get $by_key zt] t m
        set zt_error [expr {max($zt_error, abs($m - $t))}]
        set zt_least [expr {min($zt_least, $m)}]
        set zt_band_error [expr {max($zt_band_error, [lindex [dict get $by_key zt_band] 1])}]
        foreach {key variable} {bw bw_error noise noise_error idd_awake idd_awake_error} {
            lassign [dict get $by_key $key] t m
            set $variable [expr {max([set $variable], 100.0 * abs($m / $t - 1.0))}]
        }
        lassign [dict get $by_key settle] t m
        set settle_error [expr {max($settle_error, abs($m - $t))}]
        # asleep the current is nA: its error is taken against 1 nA at least
        lassign [dict get $by_key idd_sleep] t m
        set idd_sleep_error [expr {max($idd_sleep_error, 100.0 * abs($m - $t) / max(abs($t), 1e-3))}]
        foreach key {zt bw noise settle idd_awake idd_sleep} {
            lassign [dict get $by_key $key] t m
            puts "${key}_transistors_$tag = [format %.6g $t]"
            puts "${key}_model_$tag = [format %.6g $m]"
        }
    }
    puts "zt_error_db = [format %.6g $zt_error]"
    puts "zt_dbohm = [format %.6g $zt_least]"
    puts "zt_band_error_db = [format %.6g $zt_band_error]"
    puts "bw_error_pct = [format %.6g $bw_error]"
    puts "noise_error_pct = [format %.6g $noise_error]"
    puts "settle_error_ns = [format %.6g $settle_error]"
    puts "idd_awake_error_pct = [format %.6g $idd_awake_error]"
    puts "idd_sleep_error_pct = [format %.6g $idd_sleep_error]"
}

if {[catch main message]} {
    puts stderr "model bench: $message"
    exit 1
}
