* damclk start-up: every node at 0 V, the supply ramps up over 2 us, EN goes high and low again
* during the ramp and rises for good at 3 us; cycles are counted from that edge until the
* frequency stays within 0.5% of its final value, at the nominal code

.include ../spice/damclk_phase.spice
.include ../spice/damclk.spice
.include fixture.spice
.param code=51

Vdd vdd 0 pwl(0 0 2u {vdd})
Vdrv vdrv 0 pwl(0 0 2u {vdd})
Vref vref_src 0 0.6
Rref vref_src vref 10k
Ven en_src 0 pwl(0 0 0.8u 0 0.802u {vdd} 1.3u {vdd} 1.302u 0 3u 0 3.002u {vdd})
xfix vdd vdrv vref en_src clk damclk_fixture

.control
* The run goes on for twenty-eight cycles after the filter bypass ends, counted at the mean
* period of the bypass, so that sixteen periods after the settling can show whether the frequency
* still moves. The first stop comes before the saves, so that delete counts it as entry 1.
stop when time > 4u
save v(clk) v(xfix.xdut.byp)
tran 1n 120u 0 1n uic
delete 1
stop when v(xfix.xdut.byp) < 0.5
resume
let t_bypass = time[length(time) - 1]
let t_end = t_bypass + (t_bypass - 3u)*28/16
delete 4
stop when time > $&t_end
resume
wrdata clk.txt v(clk)
.endc
.end
