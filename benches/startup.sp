* damclk start-up: cycles from enable to within 0.5% of the final frequency, at the nominal code,
* with VREF settled first, and with EN already high while VREF rises

.include ../spice/damclk_phase.spice
.include ../spice/damclk.spice
.include fixture.spice
.param code=51 ten=2u tref=0 late=0

Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vref vref_src 0 pwl(0 {0.6*(1 - late)} {tref} {0.6*(1 - late)} {tref + 2u} 0.6)
Rref vref_src vref 10k
Ven en_src 0 pwl(0 0 {ten} 0 {ten + 2n} {vdd})
xfix vdd vdrv vref en_src clk damclk_fixture

.control
save v(clk)

* EN AFTER VREF
tran 1n 100u 0 10n
wrdata clk_en.txt v(clk)

* EN BEFORE VREF
* EN rises at 0.5 us with VREF still at 0 V; VREF ramps up from 2 us to 4 us
alterparam ten=0.5u
alterparam tref=2u
alterparam late=1
reset
tran 1n 100u 0 10n
wrdata clk_vref.txt v(clk)
.endc
.end
