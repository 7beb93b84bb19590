# Written by tests/cases/vectors/make_old_reduction.tcl: the 12-point vector
# that the reduction of commit c4ef2ec made from the smooth pulse of
# tests/driver.test at peak time 2 ps, tail 3 ps and 0.05 mA.
set old_pulse {2.0 3.0 0.05}
set old_times {0.00 20.00 20.50 21.00 22.00 23.00 24.00 25.50 27.50 31.00 38.50 400.00}
set old_currents {0.000005 0.000009 0.022236 0.030217 0.026136 0.016541 0.009413 0.003480 0.000751 0.000012 -0.000000 -0.000000}
