package require tcltest

namespace eval faults_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $faults_test::root tests helpers.tcl]

# a copy of the library and its scripts with one fault patch applied
proc faults_test::patched_copy {patch} {
    variable root
    set copy [file join $root build tests faults [file rootname [file tail $patch]]]
    file delete -force $copy
    file mkdir $copy
    foreach folder {lathecells layout checks} {
        file copy [file join $root $folder] $copy
    }
    exec patch -p1 -d $copy -i [file join $root $patch]
    set rc [pdk_root]/sky130A/libs.tech/magic/sky130A.magicrc
    set here [pwd]
    cd $copy
    try {
        exec magic -dnull -noconsole -rcfile $rc layout/primitives.tcl < /dev/null >& primitives.out
    } finally {
        cd $here
    }
    return $copy
}

proc faults_test::centroid {copy cell} {
    set output [lindex [run_check $copy [file join $copy checks centroid.tcl] build/mag/$cell.mag] 1]
    if {![regexp {A minus B (-?[0-9.]+), (-?[0-9.]+) grid steps} $output -> dx dy]} {
        error "no centroid line in: $output"
    }
    return [list [expr {round($dx)}] [expr {round($dy)}]]
}

# The finger pitch is L + 0.29 um, 158 steps of 5 nm at L = 0.5 um, and AABB puts the
# centroid of A two pitches left of that of B. Two rows of AA over BB sit one row pitch
# apart with a tap strip between them, w + 2 x 0.235 + 3.61 = 4.5 um or 900 steps for the
# pfet at w = 0.42 um.
tcltest::test aabb-hand "the AABB fault moves the centroids by the distances that the pitches give" -body {
    set copy [faults_test::patched_copy tests/faults/centroid_aabb.patch]
    list [faults_test::centroid $copy dp_n_w0p42_l0p5_f2_r1] [faults_test::centroid $copy dp_p_w0p42_l0p5_f2_r2_open]
} -result {{-316 0} {0 -900}}

# the cells as built, copied into a scratch folder so that the check writes nothing into the project
tcltest::test aabb-unpatched "the pairs as built have equal centroids" -body {
    set copy [file join $faults_test::root build tests faults unpatched]
    file delete -force $copy
    file mkdir [file join $copy build mag]
    file copy [file join $faults_test::root checks] $copy
    foreach cell {dp_n_w0p42_l0p5_f2_r1 dp_p_w0p42_l0p5_f2_r2_open} {
        file copy [file join $faults_test::root build mag $cell.mag] [file join $copy build mag]
    }
    list [faults_test::centroid $copy dp_n_w0p42_l0p5_f2_r1] [faults_test::centroid $copy dp_p_w0p42_l0p5_f2_r2_open]
} -result {{0 0} {0 0}}

tcltest::cleanupTests
