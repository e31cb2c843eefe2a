load mim_unit -force
units microns
snap internal

box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xc w 30 l 30 nx 1 ny 1

# the generator puts the cell's corner at the box: capm from 0.2 to 30.2 um, the bottom
# plate's contact strip at x 31.36 to 31.84 um
foreach {name layer left bottom right top} {
        top metal4 14.2 14.2 16.2 16.2
        bot metal4 31.4 14.2 31.8 16.2} {
    box $left $bottom $right $top
    label $name center $layer
    port make
}

box 0 0 0 0
writeall force
quit -noprompt
