# Bowdac layout procedures

# Snap to the 5 nm grid and give Magic microns
proc um {value} {
    return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
}

# Paint a box of one or more layers
proc rect {layers x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    foreach layer $layers { paint $layer }
}

# Label a net on a small piece of metal of the top cell, as a port when given its index
proc pin {name layer point {index 0}} {
    lassign $point x y
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    if {$index} {
        select area label
        port make $index
    }
}

# Write the GDS of the top cell, and add EXTBlock over any rppd body, which Magic leaves out
proc write_gds {name} {
    global env
    puts "$name: writing build/$name/$name.gds"
    file mkdir build/$name
    select top cell
    gds write build/$name/${name}_magic.gds
    set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
    exec $python -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
psd = db.Region(top.begin_shapes_rec(layout.layer(14, 0)))
body = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
top.shapes(layout.layer(111, 0)).insert(psd.merged().interacting(body))
layout.write(sys.argv[2])
} build/$name/${name}_magic.gds build/$name/$name.gds
}
