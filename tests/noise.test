#----------------------------------------------------------------------
# noise.test  known answers for scripts/noise.tcl
#----------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::test

set here   [file dirname [file normalize [info script]]]
set cases  [file join $here cases]
set script [file join $here .. scripts noise.tcl]
source $script

# |a - b| within rel of |b|
proc near {a b rel} {
    expr {abs($a - $b) <= $rel * abs($b)}
}

#----------------------------------------------------------------------
# figures
#----------------------------------------------------------------------
# noise_known: kT 4e-21, gain 2, Cf 0.5 pF, Csar 2 pF, noise gain 4.
# Island: a reset switch with idid 0.3 mV and junction shot noise ibs
# 0.4 mV at the integrator (0.5 pF) and a per-device total of 0.9 mV,
# which is not the sum: 0.3 mV x 0.5/0.5/2 = 150 uV, 200 uV excluded.
# Hold: OTA idid 0.12 mV, flicker 0.05 mV (written twice, once zero),
# gate shot noise 0.3 mV; SAR track switch 0.02 mV; bottom-plate switch
# 0.06 mV; below 1 kHz OTA flicker 0.01 mV at the summing node, times 4.
# Hold sqrt(0.12^2 + 0.05^2 + 0.06^2 + 0.04^2) mV / 2 = 74.330 uV; OTA
# 68.007 uV, flicker sqrt(0.05^2 + 0.04^2)/2 = 32.016 uV, white 60 uV;
# SAR sqrt(2 kT/Csar)/2 = 31.623 uV; total 170.367 uV. n: 1.44e-8 V^2
# over 2 kT/(beta CL), beta 1/4, CL 2 pF + 0.5 pF x 0.75: 1.06875.
test noise-1.0 {known answer: total 170.367 uV} -body {
    set f [noise::figures [file join $cases noise_known]]
    near [dict get $f vin_uvrms] 170.367 1e-5
} -result 1

test noise-1.1 {island from mechanisms, leakage apart} -body {
    set f [noise::figures [file join $cases noise_known]]
    list [near [dict get $f island_uv] 150 1e-9] \
        [near [dict get $f island_leak_excluded_uv] 200 1e-9]
} -result {1 1}

test noise-1.2 {hold: track switch apart, below 1 kHz times the noise gain} -body {
    set f [noise::figures [file join $cases noise_known]]
    list [near [dict get $f hold_uv] 74.3303 1e-5] \
        [near [dict get $f hold_below_1k_uv] 20 1e-9] \
        [near [dict get $f sar_track_run_uv] 10 1e-9]
} -result {1 1 1}

test noise-1.3 {OTA share, flicker and excess factor} -body {
    set f [noise::figures [file join $cases noise_known]]
    list [near [dict get $f hold_ota_uv] 68.0074 1e-5] \
        [near [dict get $f hold_ota_flicker_uv] 32.0156 1e-5] \
        [near [dict get $f hold_ota_white_uv] 60 1e-9] \
        [near [dict get $f ota_n] 1.06875 1e-5]
} -result {1 1 1 1}

test noise-1.4 {SAR kT/C and the device sums cover the totals} -body {
    set f [noise::figures [file join $cases noise_known]]
    list [near [dict get $f sar_uv] 31.6228 1e-5] \
        [near [dict get $f island_device_cover] 1 1e-6] \
        [near [dict get $f hold_device_cover] 1 1e-6]
} -result {1 1 1}

#----------------------------------------------------------------------
# missing runs
#----------------------------------------------------------------------
test noise-2.0 {no run folder: refused} -body {
    noise::figures [file join $cases no_such_noise_run]
} -returnCodes error -match glob -result {noise::read_terms: no such file:*}

::tcltest::cleanupTests
