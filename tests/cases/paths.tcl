# Timed path cases: a launching flop's CLK to QN arc drives the net into D
# of a capturing flop of the same cell, both clocked by one clock. Nets are
# in fF and kOhm, clock slews in ps.
#
# The nets are the playback gate's two pi nets and two lines, and one
# longer line of 25 fF whose total with the receiver lies in the last
# interval of the CCS loads (23.04 to 46.08 fF). A 3 kOhm 30 fF line gave
# the data pin a 330 ps rise at tt, past its 320 ps max_transition, so the
# longer line has 2 kOhm. At ss_droop_hot every load over about 20 fF takes
# the data pin past 320 ps. Clock slews 20 and 160 ps are on the kit's
# 7-slew index, 56.568 ps lies between 40 and 80 ps.
#
# The capturing flop's QN drives an output port loaded with capture_load
# (fF), off the load index and with no parasitics, so that its CLK to QN
# arc is a plain lookup of the written table. The first case's slew lies
# off the slew index, so that lookup is checked between points of both
# axes.

set paths [dict create]

dict set paths DFFHQNx1 capture_load 3.0
dict set paths DFFHQNx1 cases {
    {slew 56.568 net {kind pi cnear 2.0 r 0.3 cfar 2.5}}
    {slew 56.568 net {kind pi cnear 5.0 r 1.0 cfar 12.0}}
    {slew 56.568 net {kind line r 1.0 c 10 sections 10}}
    {slew 56.568 net {kind line r 2.0 c 15 sections 10}}
    {slew 56.568 net {kind line r 2.0 c 25 sections 10}}
    {slew 20 net {kind pi cnear 2.0 r 0.3 cfar 2.5}}
    {slew 20 net {kind pi cnear 5.0 r 1.0 cfar 12.0}}
    {slew 20 net {kind line r 1.0 c 10 sections 10}}
    {slew 20 net {kind line r 2.0 c 15 sections 10}}
    {slew 20 net {kind line r 2.0 c 25 sections 10}}
    {slew 160 net {kind pi cnear 2.0 r 0.3 cfar 2.5}}
    {slew 160 net {kind pi cnear 5.0 r 1.0 cfar 12.0}}
    {slew 160 net {kind line r 1.0 c 10 sections 10}}
    {slew 160 net {kind line r 2.0 c 15 sections 10}}
    {slew 160 net {kind line r 2.0 c 25 sections 10}}
}

# Wire delays that miss 10 % or 2 ps of ngspice's and are listed, by
# corner, case and data edge, with the error measured by make unseen at
# 0d2a1da (outside CI, with the vectors that keep their run's slew). On this line ccs_ceff puts the driver pin early
# and the wire late by about as much, while the arrival at D stays within
# 2 %. A listed wire delay that passes fails the gate, so the list must
# shrink when the model does better.
dict set paths DFFHQNx1 wire_misses {
    tt path_s56.568_line_2.0_25_10 rise {+4.22 ps against 29.91 ps}
    tt path_s20_line_2.0_25_10 rise {+4.21 ps against 29.91 ps}
    tt path_s160_line_2.0_25_10 rise {+4.22 ps against 29.91 ps}
    ss_droop_hot path_s56.568_line_2.0_25_10 rise {+3.28 ps against 29.78 ps}
    ss_droop_hot path_s20_line_2.0_25_10 rise {+3.28 ps against 29.78 ps}
    ss_droop_hot path_s160_line_2.0_25_10 rise {+3.28 ps against 29.78 ps}
}

