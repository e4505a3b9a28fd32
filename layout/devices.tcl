source build/layout/sizes.tcl
file mkdir build/layout/devices

# The generator reads every key, so the sizes are merged into its defaults.
# Its own guard ring is left off because cells.py draws the rings.
proc draw_device {cell kind {options {}}} {
    global sizes
    set device sky130_fd_pr__${kind}_g5v0d10v5
    set parameters [dict merge [sky130::${device}_defaults] [dict create \
        w $sizes($cell,$kind,finger_um) \
        l $sizes($cell,$kind,l_um) \
        nf $sizes($cell,$kind,fingers) \
        m 1 guard 0 topc 1 botc 0] $options]

    load ${cell}_${kind} -silent
    box values 0 0 0 0
    sky130::${device}_draw $parameters
    gds write build/layout/devices/${cell}_${kind}.gds
}

draw_device tgate nfet
draw_device tgate pfet

# The logic cells are wired by cells.py from the li up, so their devices get no mcon or met1.
foreach cell {inv33 nand2 nand3 nor2 break_delay schmitt33} {
    foreach kind {nfet pfet} {
        draw_device $cell $kind {viasrc 0 viadrn 0 viagate 0}
    }
}
quit -noprompt
