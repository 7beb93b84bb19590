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

# constraint: {D slew, CLK slew} pairs (ps) of each setup and hold table, by
# cell, drawn from the same means. Each table has a pair in the last
# interval of both axes, and the four tables together reach every interval
# of both. The first pair of setup rise and of hold fall lies in the first
# interval of both axes, where a fault check rebuilds the nearest grid point.
dict set unseen constraint DFFHQNx1 [dict create \
    setup_rising {
        rise_constraint {{7.072 7.072} {28.288 226.272} {226.272 56.568} {113.136 14.144}}
        fall_constraint {{14.144 28.288} {56.568 226.272} {226.272 7.072} {7.072 113.136}}
    } \
    hold_rising {
        rise_constraint {{28.288 14.144} {226.272 113.136} {113.136 226.272} {56.568 7.072}}
        fall_constraint {{7.072 7.072} {14.144 226.272} {226.272 28.288} {113.136 56.568}}
    }]

# playback: {slew S net NET} cases (ps, fF, kOhm) of the CCS playback, by
# cell, each driving pin D of a second flop of the same cell. The slews are
# the same interval means. The lumped loads are the geometric means of
# neighbouring CCS loads (0.72, 1.44, 5.76, 23.04 and 46.08 fF), that is
# 1.018, 2.88, 11.52 and 32.58 fF, and one pair lies in the last interval
# of each axis. The pi and line totals (4.5, 17, 10 and 20 fF) lie between
# stored loads. The last net puts 0.1 fF at the driver pin and 10 fF behind
# 5 kOhm, which is meant to let the driver pin run ahead of the lightest
# stored curve, so the playback must refuse it.
dict set unseen playback DFFHQNx1 {
    {slew 7.072 net {kind lumped c 1.018}}
    {slew 14.144 net {kind lumped c 11.52}}
    {slew 28.288 net {kind lumped c 32.58}}
    {slew 56.568 net {kind lumped c 2.88}}
    {slew 113.136 net {kind lumped c 11.52}}
    {slew 226.272 net {kind lumped c 1.018}}
    {slew 28.288 net {kind pi cnear 2.0 r 0.3 cfar 2.5}}
    {slew 113.136 net {kind pi cnear 5.0 r 1.0 cfar 12.0}}
    {slew 14.144 net {kind line r 1.0 c 10 sections 10}}
    {slew 56.568 net {kind line r 2.0 c 20 sections 10}}
    {slew 28.288 net {kind pi cnear 0.1 r 5.0 cfar 10} expect out_of_range}
}
