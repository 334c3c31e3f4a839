# drawing helpers that the leaf cells' scripts source

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {text layer x1 y1 x2 y2 {index ""}} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $text c $layer
    if {$index ne ""} {port make $index}
}

# draws a device once and returns its cell, so that copies can be placed by origin
proc device {type args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type sample {*}$args
    set cell [instance list celldef sample]
    select cell sample
    delete
    return $cell
}

proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}
