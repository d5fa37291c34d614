* damclk whole circuit at the nominal trim code: frequency, supply current, period against 2RC

.include ../spice/damclk_phase.spice
.include ../spice/damclk.spice
.include fixture.spice
.param code=51 ten=20n

Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vref vref_src 0 0.6
Rref vref_src vref 10k
Ven en_src 0 pwl(0 0 {ten} 0 {ten+2n} {vdd})
xfix vdd vdrv vref en_src clk damclk_fixture

* this corner's own string at the code, and its own ramp node
Vstr str_ref 0 0.6
xref vdrv vref str_ref damclk_rc_reference

.control
* RUN
* The run stops when the filter bypass ends and goes on for ten more cycles, counted at the
* mean period of the bypass, so that every corner ends with eight periods in normal operation.
* The stop is set before the saves, so that it is entry 1 of the list that delete counts.
stop when v(xfix.xdut.byp) < 0.5
save @Vdd[i] v(clk) v(xfix.xdut.vth) v(xfix.xdut.byp) v(xref.xramp.ramp) i(Vstr)
tran 1n 80u 0 1n
let t_bypass = time[length(time) - 1]
let t_end = t_bypass + (t_bypass - 20n)*10/16
delete 1
stop when time > $&t_end
resume

meas tran t_lo when v(xref.xramp.ramp)=0.1 rise=1
meas tran t_hi when v(xref.xramp.ramp)=0.5 rise=1
let cnode_pf = 4.9e-6*(t_hi-t_lo)/0.4*1e12
meas tran istr avg i(Vstr) from=0.5u to=1u
let rstr_kohm = 0.6/(-istr)/1e3
let vth_v = v(xfix.xdut.vth)[length(time) - 1]
echo "vth_v = $&vth_v"
wrdata clk.txt v(clk) @Vdd[i]
echo "$&rstr_kohm $&cnode_pf" > rc.txt
.endc
.end
