# sweep cells of the primitives, named from their parameters
proc sweep_name {prefix parameters keys} {
    set name $prefix
    foreach {key letter} $keys {
        append name _$letter[string map {. p} [dict get $parameters $key]]
    }
    return $name
}

set sweep {}
foreach parameters {
    {kind ptap width 4 height 4}
    {kind ntap width 4 height 4}
    {kind dnw width 4 height 4}
} {
    lappend sweep guardring [sweep_name gr $parameters {kind {} width w height h}] $parameters
}
foreach parameters {
    {device n w 0.42 l 0.5 fingers 2 rows 1}
    {device p w 0.42 l 0.5 fingers 2 rows 2}
    {device p w 2 l 1 fingers 4 rows 1}
    {device p w 4 l 2 fingers 4 rows 2}
    {device n w 4 l 2 fingers 8 rows 2}
} {
    lappend sweep diffpair [sweep_name dp $parameters {device {} w w l l fingers f rows r}] $parameters
}
