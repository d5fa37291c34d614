* warm start: the loop begins at the threshold vth0 with the ramps empty, the toggle low and the
* filter bypass already over, so a run needs only about twenty cycles to settle
.ic v(xfix.xdut.vth)={vth0} v(xfix.xdut.vg)=0 v(xfix.xdut.xrampa.ramp)=0 v(xfix.xdut.xrampb.ramp)=0
+ v(xfix.xdut.xphase.q)=0 v(xfix.xdut.xphase.done)={vdd}
