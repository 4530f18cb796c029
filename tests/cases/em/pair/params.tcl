# two spirals of LNA10G's classes 40 um apart, for em/pair.tcl's tests
set params [dict create]
dict set params floorplan {device {0 0 10 10} size {600 300} clearance 30 lg {x 120 y 150 angle 90 side west} lm {x 420 y 150 angle 270 side east} ltank {x 300 y 400 angle 0 side north}}
