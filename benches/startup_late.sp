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
* The run goes on for twenty-eight cycles after the filter bypass ends, counted at the mean
* period of the bypass, so that sixteen periods after the settling can show whether the frequency
* still moves. The first stop comes before the saves, so that delete counts it as entry 1.
stop when v(xfix.xdut.byp) < 0.5
save v(clk) v(xfix.xdut.byp)
tran 1n 120u 0 1n
let t_bypass = time[length(time) - 1]
let t_end = t_bypass + (t_bypass - 4u)*28/16
delete 1
stop when time > $&t_end
resume
wrdata clk.txt v(clk)
.endc
.end
