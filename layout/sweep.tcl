# sweep cells of the primitives, named from their parameters
proc sweep_name {prefix parameters keys} {
    set name $prefix
    foreach {key letter} $keys {
        append name _$letter[string map {. p { } x} [dict get $parameters $key]]
    }
    if {[dict exists $parameters dummies] && [dict get $parameters dummies] ne "1"} {
        append name _d[dict get $parameters dummies]
    }
    if {[dict exists $parameters ring]} {
        switch -- [dict get $parameters ring] {
            0 {append name _open}
            dnw {append name _dnw}
        }
    }
    return $name
}

set sweep {}
foreach parameters {
    {kind ptap width 1 height 1 ring 0.29}
    {kind ntap width 20 height 8 ring 1}
    {kind dnw width 4 height 4 ring 0.29}
} {
    lappend sweep guardring [sweep_name gr $parameters {kind {} width w height h ring r}] $parameters
}
foreach parameters {
    {device n w 0.42 l 0.5 fingers 2 rows 1}
    {device p w 0.42 l 0.5 fingers 2 rows 2 ring 0}
    {device p w 4 l 2 fingers 4 rows 2}
    {device n w 2 l 1 fingers 2 rows 2 ring dnw}
    {device p w 14 l 12.245 fingers 14 rows 2 dummies 1 ring 1}
    {device n w 16.455 l 9.8 fingers 2 rows 2 dummies 1 ring 0}
    {device p w 13.74 l 0.795 fingers 14 rows 1 dummies 3 ring 0}
    {device n w 19.525 l 1.965 fingers 14 rows 2 dummies 3 ring 0}
} {
    lappend sweep diffpair [sweep_name dp $parameters {device {} w w l l fingers f rows r}] $parameters
}
foreach parameters {
    {device n w 0.42 l 0.5 cascode_w 0.42 cascode_l 0.5 ratio {1 1}}
    {device p w 0.42 l 0.5 cascode_w 0.42 cascode_l 0.5 ratio {1 1} dummies 0 ring 0}
    {device n w 2 l 2 cascode_w 2 cascode_l 1 ratio {1 4 1}}
    {device p w 3 l 2 cascode_w 6 cascode_l 6 ratio {1 2 3}}
    {device n w 20 l 20 cascode_w 10 cascode_l 4 ratio {2 4} dummies 2 ring 0}
    {device p w 10 l 4 cascode_w 20 cascode_l 0.5 ratio {1 8} dummies 4}
} {
    lappend sweep mirror [sweep_name cm $parameters {device {} w w l l cascode_w cw cascode_l cl ratio m}] $parameters
}
foreach parameters {
    {width 0.35 length 0.51 units 2 taps 1 dummies 0}
    {width 0.35 length 50 units 16 taps {9 10}}
    {width 1.41 length 8 units 6 taps {1 3 5}}
    {width 5.73 length 100 units 3 taps {1 2} dummies 2}
} {
    lappend sweep ladder [sweep_name lad $parameters {width w length l units u taps t}] $parameters
}
foreach parameters {
    {w 1 l 1 counts {1 1} ring 0}
    {w 1 l 1 counts {4 2 1 1} ring 1}
    {w 3 l 3 counts {2 2 1} ring 0}
    {w 2 l 6 counts {9 3} ring 0}
    {w 5 l 5 counts {8 4 2 1 1} ring 1}
    {w 20 l 20 counts {2 1} ring 1}
} {
    lappend sweep mimarray [sweep_name mim $parameters {w w l l counts c}] $parameters
}
foreach parameters {
    {device n w 0.42 l 0.5 count 1}
    {device p w 0.42 l 0.5 count 1 dummies 0 ring 0}
    {device n w 1 l 0.5 count 4}
    {device p w 2 l 1 count 6 dummies 2}
    {device n w 20 l 20 count 2 ring 0}
    {device p w 20 l 20 count 2 dummies 0}
    {device p w 5 l 0.5 count 32 dummies 4 ring 0}
} {
    lappend sweep units [sweep_name un $parameters {device {} w w l l count c}] $parameters
}
foreach parameters {
    {device n w 0.42 l 0.5 series 1 parallel 1 dummies 0 ring 0}
    {device p w 0.42 l 0.5 series 2 parallel 2}
    {device n w 1 l 4 series 8 parallel 16}
    {device p w 2 l 2 series 8 parallel 8}
    {device n w 1 l 4 series 8 parallel 16 ring 0}
    {device p w 10.17 l 10.465 series 13 parallel 28 dummies 2 ring 0}
    {device p w 20 l 20 series 3 parallel 2 dummies 4}
    {device n w 0.6 l 4 series 16 parallel 32 dummies 2}
} {
    lappend sweep stack [sweep_name st $parameters {device {} w w l l series s parallel p}] $parameters
}
