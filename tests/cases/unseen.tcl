# Unseen points of the gates in lib/receiver_gate.tcl, lib/constraint_gate.tcl
# and lib/playback_gate.tcl. No table is built from them.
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

# DFFHQNx3 and DFFLQNx2 have the same 5 to 320 ps index on every table in
# the three flavours, so the same means.
dict set unseen receiver DFFHQNx3 [dict create \
    D {7.072 14.144 28.288 56.568 113.136 226.272} \
    CLK {7.072 14.144 28.288 56.568 113.136 226.272}]
dict set unseen receiver DFFLQNx2 [dict create \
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

# DFFHQNx3 and DFFLQNx2 take the same means in other pairings. DFFLQNx2
# captures on the falling clock edge, so its tables are those of
# setup_falling and hold_falling.
dict set unseen constraint DFFHQNx3 [dict create \
    setup_rising {
        rise_constraint {{7.072 7.072} {56.568 226.272} {226.272 14.144} {14.144 113.136}}
        fall_constraint {{28.288 56.568} {226.272 226.272} {113.136 7.072} {7.072 28.288}}
    } \
    hold_rising {
        rise_constraint {{14.144 28.288} {226.272 56.568} {56.568 226.272} {113.136 14.144}}
        fall_constraint {{7.072 7.072} {28.288 226.272} {226.272 113.136} {56.568 14.144}}
    }]

dict set unseen constraint DFFLQNx2 [dict create \
    setup_falling {
        rise_constraint {{7.072 7.072} {113.136 226.272} {226.272 28.288} {28.288 14.144}}
        fall_constraint {{56.568 113.136} {226.272 7.072} {14.144 226.272} {7.072 56.568}}
    } \
    hold_falling {
        rise_constraint {{113.136 28.288} {226.272 14.144} {28.288 226.272} {14.144 7.072}}
        fall_constraint {{7.072 7.072} {56.568 226.272} {226.272 56.568} {14.144 113.136}}
    }]

# playback: {slew S net NET} cases (ps, fF, kOhm) of the CCS playback, by
# cell, each driving the data pin of a second flop of the same cell. The
# slews are the same interval means. A lumped load is set so that with the
# receiver's C1 (0.41 to 0.49 fF at tt) it sits near the geometric mean of
# two neighbouring CCS loads (0.72, 1.44, 5.76, 23.04 and 46.08 fF), that
# is 1.018, 2.88, 11.52 and 32.58 fF, less 0.45 fF. One lumped pair lies in
# the last interval of each axis. The one in the last load interval has no
# receiver and is judged at the driver pin, because any load there gives
# the data pin a slew past its 320 ps max_transition at ss_droop_hot (354
# ps on the rise at 23.04 fF). The pi and line totals (4.5, 17, 10 and
# 15 fF) lie between stored loads with their receiver. The out-of-range
# net puts 0.01 fF at the driver pin and 10 fF behind 20 kOhm, so the
# driver pin runs ahead of the lightest stored curve and the playback must
# refuse it. The net with 0.1 fF behind 5 kOhm was that net until the
# playback put the cell's driver capacitance (about 0.5 fF at tt) on
# the pin. It now lies on the edge of the stored range (played back on one
# flavour, refused on another), so it is neither judged nor out of range.
dict set unseen playback DFFHQNx1 {
    {slew 7.072 net {kind lumped c 0.57}}
    {slew 14.144 net {kind lumped c 11.07}}
    {slew 28.288 net {kind lumped c 32.13} receiver none}
    {slew 56.568 net {kind lumped c 2.43}}
    {slew 113.136 net {kind lumped c 11.07}}
    {slew 226.272 net {kind lumped c 0.57}}
    {slew 28.288 net {kind pi cnear 2.0 r 0.3 cfar 2.5}}
    {slew 113.136 net {kind pi cnear 5.0 r 1.0 cfar 12.0}}
    {slew 14.144 net {kind line r 1.0 c 10 sections 10}}
    {slew 56.568 net {kind line r 2.0 c 15 sections 10}}
    {slew 28.288 net {kind pi cnear 0.01 r 20.0 cfar 10} expect out_of_range}
    {slew 14.144 net {kind pi cnear 2.0 r 4.0 cfar 20} receiver none}
}

# DFFHQNx3 and DFFLQNx2 store CCS loads of 1.44, 2.88, 11.52, 46.08 and
# 92.16 fF, so their lumped loads are the means 2.036, 5.76, 23.04 and
# 65.17 fF less 0.45 fF for the receiver's C1 (0.40 to 0.62 fF at tt over
# the three flavours). The pi and line nets are DFFHQNx1's scaled to a grid
# of twice its loads, capacitors doubled and resistors halved, for totals
# of 9, 34, 20 and 30 fF. The out-of-range net is DFFHQNx1's, whose 0.01 fF
# lies further still below the lightest stored load here.
#
# The 64.72 fF case of DFFHQNx3 has no receiver because it gives the data
# pin 348 ps on the rise at ss_droop_hot, past its 320 ps max_transition
# (R flavour; 46.08 fF gives 257 ps).
#
# The last net shields the driver pin strongly (4 fF at the pin, 40 fF
# behind 2 kOhm), where the driver pin runs off every stored curve. Its D
# slew at tt is 258 to 283 ps over the flavours of DFFHQNx3. On DFFLQNx2
# (336.75 ps on the rise, R flavour, at tt) and on DFFHQNx1 with the net
# scaled to its loads (335 ps) the data pin's slew is past max_transition,
# so there the net is judged at the driver pin alone.
set shielded {slew 14.144 net {kind pi cnear 4.0 r 2.0 cfar 40}}
dict set unseen playback DFFHQNx3 {
    {slew 7.072 net {kind lumped c 1.59}}
    {slew 14.144 net {kind lumped c 22.59}}
    {slew 28.288 net {kind lumped c 64.72} receiver none}
    {slew 56.568 net {kind lumped c 5.31}}
    {slew 113.136 net {kind lumped c 22.59}}
    {slew 226.272 net {kind lumped c 1.59}}
    {slew 28.288 net {kind pi cnear 4.0 r 0.15 cfar 5.0}}
    {slew 113.136 net {kind pi cnear 10.0 r 0.5 cfar 24.0}}
    {slew 14.144 net {kind line r 0.5 c 20 sections 10}}
    {slew 56.568 net {kind line r 1.0 c 30 sections 10}}
    {slew 28.288 net {kind pi cnear 0.01 r 20.0 cfar 10} expect out_of_range}
}

# DFFLQNx2 has DFFHQNx3's grids, so it takes the same cases. Its case in
# the last load interval has no receiver because any load there gives D a
# slew past its 320 ps max_transition at ss_droop_hot (R flavour, 362 ps
# on the rise at 46.08 fF).
dict set unseen playback DFFLQNx2 [concat [dict get $unseen playback DFFHQNx3] \
    [list [dict replace $shielded receiver none]]]
dict set unseen playback DFFHQNx3 [concat [dict get $unseen playback DFFHQNx3] [list $shielded]]
unset shielded
