* DFFLQNx2 characterisation deck, shared by the R, L and SL flavours
*
* CLK and D are PWL sources of alternating edges whose start times c1..c8,
* d1..d6 and ramps rc1..rc8, rd1..rd6 are parameters, so one circuit serves
* every kind of run. D starts low. CLK starts at the level its capturing edge
* leaves, which the build takes from the cell's clocked_on, so c1, c3, c5 and
* c7 capture. An edge that a run does not use is placed after tstop. The
* sections below '*@' lines are the per-point control blocks.
*
* The extracted DFFHQNx1's DC solve fails at 25 C and below, so every run
* starts from zero with uic and a 20 ps supply ramp, and a clock cycle sets
* the state.

.include "@card@"
.include "@netlist@"

.param vdd=@vdd@ tstop=2n cload=0.72f tmax=0.5p
.param c1=10n c2=11n c3=12n c4=13n c5=14n c6=15n c7=16n c8=17n
.param rc1=6.25p rc2=6.25p rc3=6.25p rc4=6.25p rc5=6.25p rc6=6.25p rc7=6.25p rc8=6.25p
.param d1=10n d2=11n d3=12n d4=13n d5=14n d6=15n
.param rd1=6.25p rd2=6.25p rd3=6.25p rd4=6.25p rd5=6.25p rd6=6.25p
.temp @temp@
.options klu

vvdd VDD 0 pwl(0 0 20p {vdd})
vvss VSS 0 0
vclk CLK 0 pwl(0 0 20p @clock_idle@ {c1} @clock_idle@ {c1+rc1} @clock_pulse@ {c2} @clock_pulse@ {c2+rc2} @clock_idle@
+ {c3} @clock_idle@ {c3+rc3} @clock_pulse@ {c4} @clock_pulse@ {c4+rc4} @clock_idle@
+ {c5} @clock_idle@ {c5+rc5} @clock_pulse@ {c6} @clock_pulse@ {c6+rc6} @clock_idle@
+ {c7} @clock_idle@ {c7+rc7} @clock_pulse@ {c8} @clock_pulse@ {c8+rc8} @clock_idle@)
vd D 0 pwl(0 0 {d1} 0 {d1+rd1} {vdd} {d2} {vdd} {d2+rd2} 0
+ {d3} 0 {d3+rd3} {vdd} {d4} {vdd} {d4+rd4} 0 {d5} 0 {d5+rd5} {vdd} {d6} {vdd} {d6+rd6} 0)

xdut VSS VDD CLK D QN @cell@

* Output current probe: the load's current flows through vq
vq QN QL 0
cl QL 0 {cload}

* KLU can stop with 'timestep too small' at the corner of a slow ramp; such
* a point is run again with half the maximum step. Every time above lies on
* the print step's grid.
.tran @tstep@ {tstop} 0 {tmax} uic

*@ stimulus
alterparam tmax=@tmax@
alterparam tstop=@tstop@
alterparam cload=@cload@
alterparam c1=@c1@
alterparam c2=@c2@
alterparam c3=@c3@
alterparam c4=@c4@
alterparam c5=@c5@
alterparam c6=@c6@
alterparam c7=@c7@
alterparam c8=@c8@
alterparam rc1=@rc1@
alterparam rc2=@rc2@
alterparam rc3=@rc3@
alterparam rc4=@rc4@
alterparam rc5=@rc5@
alterparam rc6=@rc6@
alterparam rc7=@rc7@
alterparam rc8=@rc8@
alterparam d1=@d1@
alterparam d2=@d2@
alterparam d3=@d3@
alterparam d4=@d4@
alterparam d5=@d5@
alterparam d6=@d6@
alterparam rd1=@rd1@
alterparam rd2=@rd2@
alterparam rd3=@rd3@
alterparam rd4=@rd4@
alterparam rd5=@rd5@
alterparam rd6=@rd6@
reset
* Breakpoints closer than 1e-18 s are taken as one. After a few ns walked at
* the largest step, rounding can leave the time a few ulps short of a clock
* corner; ngspice then steps across the sliver, cuts the next step to a
* tenth of it and stops with 'timestep too small'. reset restores the
* deck's own options, so it is set after reset.
option minbreak=1e-18
run

*@ driver
* One clock edge per output edge; @edge@ is fall or rise of QN, the window
* runs from the start of the clock ramp to the end of settling
meas tran m_in_@edge@ when v(CLK)=@vin@ @clock_edge@=1 td=@start@
meas tran m_out_@edge@ when v(QN)=@vmid@ @edge@=1 td=@start@
meas tran m_s10_@edge@ when v(QN)=@vlo@ @edge@=1 td=@start@
meas tran m_s90_@edge@ when v(QN)=@vhi@ @edge@=1 td=@start@
meas tran m_q_@edge@ integ i(vq) from=@start@ to=@end@
meas tran m_v0_@edge@ find v(QN) at=@start@
meas tran m_v1_@edge@ find v(QN) at=@end@
let in_@edge@ = m_in_@edge@
let out_@edge@ = m_out_@edge@
let s10_@edge@ = m_s10_@edge@
let s90_@edge@ = m_s90_@edge@
let q_@edge@ = m_q_@edge@
let v0_@edge@ = m_v0_@edge@
let v1_@edge@ = m_v1_@edge@
print in_@edge@ out_@edge@ s10_@edge@ s90_@edge@ q_@edge@ v0_@edge@ v1_@edge@

*@ driver_wave
wrdata @wave@ i(vq) v(QN)

*@ pin
* 50 % crossing of pin @pin@ and its voltage at the window's end; the charge
* is integrated from the pin_wave waveform
meas tran m_in_@edge@ when v(@pin@)=@vmid@ @edge@=1 td=@start@
meas tran m_v1_@edge@ find v(@pin@) at=@end@
let in_@edge@ = m_in_@edge@
let v1_@edge@ = m_v1_@edge@
print in_@edge@ v1_@edge@

*@ pin_wave
* Every input's source current and voltage, from which C1 (charge up to the
* 50 % crossing) and C2 (charge after it) are integrated
wrdata @wave@ i(vclk) v(CLK) i(vd) v(D)

*@ capture
* Clock, data and output of a constraint run; every crossing and level of
* its captures is read from this waveform
wrdata @wave@ v(CLK) v(D) v(QN)

*@ playback
* The driver pin QN and the receiver pin @receiver@ at the end of the net in
* the window of one QN edge: the clock's 50 % crossing, both pins' 10, 50
* and 90 % crossings and both pins at the window's ends
meas tran m_clk_@edge@ when v(CLK)=@vin@ @clock_edge@=1 td=@start@
meas tran m_d10_@edge@ when v(QN)=@vlo@ @edge@=1 td=@start@
meas tran m_d50_@edge@ when v(QN)=@vmid@ @edge@=1 td=@start@
meas tran m_d90_@edge@ when v(QN)=@vhi@ @edge@=1 td=@start@
meas tran m_r10_@edge@ when v(@receiver@)=@vlo@ @edge@=1 td=@start@
meas tran m_r50_@edge@ when v(@receiver@)=@vmid@ @edge@=1 td=@start@
meas tran m_r90_@edge@ when v(@receiver@)=@vhi@ @edge@=1 td=@start@
meas tran m_dv0_@edge@ find v(QN) at=@start@
meas tran m_dv1_@edge@ find v(QN) at=@end@
meas tran m_rv0_@edge@ find v(@receiver@) at=@start@
meas tran m_rv1_@edge@ find v(@receiver@) at=@end@
let clk_@edge@ = m_clk_@edge@
let d10_@edge@ = m_d10_@edge@
let d50_@edge@ = m_d50_@edge@
let d90_@edge@ = m_d90_@edge@
let r10_@edge@ = m_r10_@edge@
let r50_@edge@ = m_r50_@edge@
let r90_@edge@ = m_r90_@edge@
let dv0_@edge@ = m_dv0_@edge@
let dv1_@edge@ = m_dv1_@edge@
let rv0_@edge@ = m_rv0_@edge@
let rv1_@edge@ = m_rv1_@edge@
print clk_@edge@ d10_@edge@ d50_@edge@ d90_@edge@ r10_@edge@ r50_@edge@ r90_@edge@ dv0_@edge@ dv1_@edge@ rv0_@edge@ rv1_@edge@
