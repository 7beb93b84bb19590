* Linear capacitors in place of DFFHQNx1, for the hand check of the pin
* capacitance: same sources, sections and probe as decks/DFFHQNx1.sp

.param vdd=@vdd@ tstop=2n cload=0.72f tmax=0.5p
.param c1=10n c2=11n c3=12n c4=13n c5=14n c6=15n
.param rc1=6.25p rc2=6.25p rc3=6.25p rc4=6.25p rc5=6.25p rc6=6.25p
.param d1=10n d2=11n d3=12n d4=13n
.param rd1=6.25p rd2=6.25p rd3=6.25p rd4=6.25p
.temp @temp@
.options klu

vvdd VDD 0 pwl(0 0 20p {vdd})
vvss VSS 0 0
vclk CLK 0 pwl(0 0 {c1} 0 {c1+rc1} {vdd} {c2} {vdd} {c2+rc2} 0
+ {c3} 0 {c3+rc3} {vdd} {c4} {vdd} {c4+rc4} 0 {c5} 0 {c5+rc5} {vdd} {c6} {vdd} {c6+rc6} 0)
vd D 0 pwl(0 0 {d1} 0 {d1+rd1} {vdd} {d2} {vdd} {d2+rd2} 0
+ {d3} 0 {d3+rd3} {vdd} {d4} {vdd} {d4+rd4} 0)

cd D 0 1f
cclk CLK 0 1f
rqn QN 0 1meg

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
alterparam rc1=@rc1@
alterparam rc2=@rc2@
alterparam rc3=@rc3@
alterparam rc4=@rc4@
alterparam rc5=@rc5@
alterparam rc6=@rc6@
alterparam d1=@d1@
alterparam d2=@d2@
alterparam d3=@d3@
alterparam d4=@d4@
alterparam rd1=@rd1@
alterparam rd2=@rd2@
alterparam rd3=@rd3@
alterparam rd4=@rd4@
reset
option minbreak=1e-18
run

*@ driver
* One clock edge per output edge; @edge@ is fall or rise of QN, the window
* runs from the start of the clock ramp to the end of settling
meas tran m_in_@edge@ when v(CLK)=@vin@ rise=1 td=@start@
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
