set cell $env(CELL)
cd build/$cell

# Read the GDS only for its extent and then drop it, because the implants that Magic grows on writing reach
# past the saved cell's box, and only the saved cell keeps its ports.
gds read $cell.gds
load $cell
select top cell
set gds_box [box values]
foreach name [cellname list allcells] {
    if {$name ne "(UNNAMED)"} {
        cellname delete $name
    }
}

# saved cell with its ports
load $cell
select top cell
set cell_box [box values]
if {[port first] < 0} {
    error "$cell has no ports"
}

# uses and directions by name
for {set index [port first]} {$index >= 0} {set index [port $index next]} {
    switch -glob [port $index name] {
        vdd {port $index use power; port $index class inout}
        vss {port $index use ground; port $index class inout}
        drn_* - out {port $index use signal; port $index class output}
        default {port $index use signal; port $index class input}
    }
}

# size over both boxes
# The suffix i gives the values in internal units, which the property would otherwise take as lambda.
set outline {}
foreach pick {min min max max} ours $cell_box theirs $gds_box {
    lappend outline [tcl::mathfunc::$pick $ours $theirs]i
}
property FIXED_BBOX $outline

# Write every shape rather than use -hide, because -hide covers whole layers and buries the ports
# that lie inside the block, such as the trim lines, under the obstruction of the layer above.
lef write $cell.lef
quit -noprompt
