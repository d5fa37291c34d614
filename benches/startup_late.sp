* damclk start-up with EN high before VREF: EN rises at 0.5 us while VREF is still 0 V, and VREF
* ramps up from 2 us to 4 us; cycles are counted from VREF at 0.6 V

.include ../spice/damclk_phase.spice
.include ../spice/damclk.spice
.include fixture.spice
.param code=51

Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vref vref_src 0 pwl(0 0 2u 0 4u 0.6)
Rref vref_src vref 10k
Ven en_src 0 pwl(0 0 0.5u 0 0.502u {vdd})
xfix vdd vdrv vref en_src clk damclk_fixture

.control
save v(clk)
tran 1n 112u 0 1n
wrdata clk.txt v(clk)
.endc
.end
