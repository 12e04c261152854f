# RF rows with a width that is not a number
set rf_finger_w 2.5um
set rf_fingers 64
set rf_end_contacts 1
set rf_contacted_ends 2
proc rf_row {name xc nf} {
    device $name sky130_fd_pr__nfet_01v8 $xc 0 w $::rf_finger_w l 0.18 nf $nf guard 0
}
