# Corner table: name, model card, supply (nominal or droop), temperature in C
#
# The nominal supply is the nom_voltage of the kit's TT library of the cell's
# flavour; droop is 10 % below it.

set corners {
    tt              7nm_TT  nominal  25
    tt_droop        7nm_TT  droop    25
    tt_cold         7nm_TT  nominal -40
    tt_hot          7nm_TT  nominal 125
    tt_droop_cold   7nm_TT  droop   -40
    tt_droop_hot    7nm_TT  droop   125
    ss              7nm_SS  nominal  25
    ss_droop        7nm_SS  droop    25
    ss_cold         7nm_SS  nominal -40
    ss_hot          7nm_SS  nominal 125
    ss_droop_cold   7nm_SS  droop   -40
    ss_droop_hot    7nm_SS  droop   125
    ff              7nm_FF  nominal  25
    ff_droop        7nm_FF  droop    25
    ff_cold         7nm_FF  nominal -40
    ff_hot          7nm_FF  nominal 125
    ff_droop_cold   7nm_FF  droop   -40
    ff_droop_hot    7nm_FF  droop   125
}

set droop_fraction 0.10
