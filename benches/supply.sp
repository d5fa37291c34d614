* damclk supply shift: frequency at 1.62 V and 1.98 V against 1.8 V, trim code held

.include ../spice/damclk_phase.spice
.include ../spice/damclk.spice
.include fixture.spice
.include warm.spice
.param code=51 vth0=0.55 vset=1.8

* the supply is set by the bench, not by the corner
Vdd vdd 0 {vset + 0}
Vdrv vdrv 0 {vset + 0}
Vref vref_src 0 0.6
Rref vref_src vref 10k
Ven en_src 0 {vset + 0}
xfix vdd vdrv vref en_src clk damclk_fixture

.control
save v(clk) v(xfix.xdut.vth)

* 1.8 V
tran 1n 40u 0 10n
meas tran ta when v(clk)=0.9 rise=1 td=30u
meas tran tb when v(clk)=0.9 rise=9 td=30u
let f_nominal = 8/(tb - ta)
let vth_end = v(xfix.xdut.vth)[length(v(xfix.xdut.vth)) - 1]
alterparam vth0=$&vth_end

* 1.62 V
alterparam vset=1.62
reset
tran 1n 30u 0 10n
meas tran ta when v(clk)=0.81 rise=1 td=20u
meas tran tb when v(clk)=0.81 rise=9 td=20u
let f_low = 8/(tb - ta)

* 1.98 V
alterparam vset=1.98
reset
tran 1n 30u 0 10n
meas tran ta when v(clk)=0.99 rise=1 td=20u
meas tran tb when v(clk)=0.99 rise=9 td=20u
let f_high = 8/(tb - ta)

let low_pct = 100*(f_low/f_nominal - 1)
let high_pct = 100*(f_high/f_nominal - 1)
echo "low_pct = $&low_pct"
echo "high_pct = $&high_pct"
if abs(low_pct) > abs(high_pct)
  echo "shift_pct = $&low_pct"
else
  echo "shift_pct = $&high_pct"
end
.endc
.end
