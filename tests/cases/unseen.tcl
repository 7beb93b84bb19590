# Unseen points of the gates in lib/compare.tcl. No table is built from them.
#
# receiver: input slews (ps) of each pin's C1 and C2 check, by cell. Each is
# the geometric mean of two neighbouring values of the kit's 7-slew index
# (5 to 320 ps), rounded so that its full-swing ramp (slew / 0.8 between the
# 10 % and 90 % thresholds) lies on the 0.01 ps print-step grid: the means
# 7.071, 14.142, 28.284, 56.569, 113.137 and 226.274 ps, the last in the
# 160 to 320 ps interval.

set unseen [dict create]

dict set unseen receiver DFFHQNx1 [dict create \
    D {7.072 14.144 28.288 56.568 113.136 226.272} \
    CLK {7.072 14.144 28.288 56.568 113.136 226.272}]
