* damclk whole circuit at the nominal trim code: frequency, supply current, period against 2RC

.include ../spice/damclk_phase.spice
.include ../spice/damclk.spice
.include fixture.spice
.param code=51 ten=20n vth0=0.50

Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vref vref_src 0 0.6
Rref vref_src vref 10k
Ven en_src 0 pwl(0 0 {ten} 0 {ten+2n} {vdd})
xfix vdd vdrv vref en_src clk damclk_fixture

* The threshold starts near its settled level, so that the run needs no long settling. The
* preset acts only until EN rises.
.ic v(xfix.xdut.vth)={vth0} v(xfix.xdut.vg)=0

* this corner's own string at the code, and its own ramp node
Vstr str_ref 0 0.6
xref vdrv vref str_ref damclk_rc_reference

.control
save @Vdd[i] v(clk) v(xfix.xdut.vth) v(xref.xramp.ramp) i(Vstr)
tran 1n 26u 0 1n
meas tran t_lo when v(xref.xramp.ramp)=0.1 rise=1
meas tran t_hi when v(xref.xramp.ramp)=0.5 rise=1
let cnode_pf = 4.9e-6*(t_hi-t_lo)/0.4*1e12
meas tran istr avg i(Vstr) from=0.5u to=1u
let rstr_kohm = 0.6/(-istr)/1e3
meas tran vth_v find v(xfix.xdut.vth) at=26u
wrdata clk.txt v(clk) @Vdd[i]
echo "$&rstr_kohm $&cnode_pf" > rc.txt
.endc
.end
