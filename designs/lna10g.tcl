# LNA10G: single-stage cascode LNA at 10 GHz, 50 ohm in and out.

name lna10g
kit ihp-sg13g2
limits signoff/lna10g.limits.toml

# TARGETS
centre 10e9
band 9e9 11e9
source 50
load 50
inductor_q 10
current 4.35e-3
bandwidth_ratio 1.3

# DEVICES
# Every transistor is drawn in 2 um fingers at the shortest gate.
finger 2e-6
length 0.13e-6
input_fingers 48
cascode_fingers 48
mirror_fingers 2
switch_fingers 600

# PASSIVES
rbias 5e3
ccoup 2e-12
ltank 1.0e-9
cblock 1e-12
lead 40e-6

# SUPPLY AND CASCODE GATE BYPASS
cbypass 20e-12
rbypass 2
rcascode 2e3
ccascode 2e-12

# BANDWIDTH SWITCH
# M3's finger count and Rtank (under REFINED) were set by the sp bench on
# our extraction with wire resistance, where the bandwidth ratio is least at
# ss and ff, 125 C, 1.08 V, and switch_wiring is the drawn wiring of M3's
# narrow-mode path read off that extraction (note "Layout of LNA10G",
# section Extraction).
rswitch 10000
switch_wiring 0.72

# BIAS
# A beta multiplier feeds Mb (studies/bias). M1's current at the sizing point
# is set lower than with Rref, so that the supply current stays under 7.5 mA
# at ff, 125 C, 1.32 V.
reference beta

# REFINED
# Written by `fortank refine build/studies/bias_refine/beta/lna10g.tcl`.
lgate 1.50977e-09
lsource 2.72837e-10
ctank 1.38325e-13
# Set on our extraction (section BANDWIDTH SWITCH), not by the refinement.
rtank 21
