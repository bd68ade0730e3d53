package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench lib measure.tcl]

proc close_to {expected actual} {
    expr {[string is double -strict $actual] && abs($actual - $expected) <= 1e-9 * abs($expected) + 1e-12}
}
customMatch close close_to

# BAND EDGE MARGIN
# Slow band 320 and 900 MHz, fast band 374 and 985 MHz: margins 20, 50, 32 and 23.125%.
set edges {{320e6 max 400e6} {900e6 min 600e6} {374e6 max 550e6} {985e6 min 800e6}}

test band_edge_margin-1 {least of four, the first edge} -body {
    measure::band_edge_margin $edges
} -match close -result 20.0

test band_edge_margin-2 {the same edges in reverse order} -body {
    measure::band_edge_margin [lreverse $edges]
} -match close -result 20.0

test band_edge_margin-3 {least at an upper edge, in both orders} -body {
    set edges {{300e6 max 400e6} {660e6 min 600e6} {500e6 max 550e6} {880e6 min 800e6}}
    list [measure::band_edge_margin $edges] [measure::band_edge_margin [lreverse $edges]]
} -result {9.090909090909092 9.090909090909092}

test band_edge_margin-4 {an edge past its limit is negative} -body {
    measure::band_edge_margin {{420e6 max 400e6} {900e6 min 600e6} {374e6 max 550e6} {760e6 min 800e6}}
} -match close -result -5.0

test band_edge_margin-5 {a max limit is not read as a min} -body {
    measure::band_edge_margin {{380e6 max 400e6}}
} -match close -result 5.0

test band_edge_margin-6 {a min limit is not read as a max} -body {
    measure::band_edge_margin {{630e6 min 600e6}}
} -match close -result 5.0

test band_edge_margin-7 {an edge that did not oscillate} -body {
    measure::band_edge_margin {{320e6 max 400e6} {{} min 600e6} {374e6 max 550e6} {985e6 min 800e6}}
} -returnCodes error -match glob -result {band_edge_margin: edge at 600e6*}

test band_edge_margin-8 {nan} -body {
    measure::band_edge_margin {{nan max 400e6}}
} -returnCodes error -match glob -result {band_edge_margin: *not a number*}

test band_edge_margin-9 {an edge without its limit} -body {
    measure::band_edge_margin {{320e6 max}}
} -returnCodes error -match glob -result {band_edge_margin: *not a frequency, a kind and a limit}

test band_edge_margin-10 {no edges} -body {
    measure::band_edge_margin {}
} -returnCodes error -result {band_edge_margin: no edges}

test band_edge_margin-11 {unknown kind} -body {
    measure::band_edge_margin {{320e6 below 400e6}}
} -returnCodes error -match glob -result {band_edge_margin: kind must be*}

cleanupTests
