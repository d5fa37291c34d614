* damclk supply shift: frequency at 1.62 V and 1.98 V against 1.8 V, trim code held, in one
* run with the supply stepped; each level is timed over its last eight cycles, about 30 cycles
* after its step

.include ../spice/damclk_phase.spice
.include ../spice/damclk.spice
.include fixture.spice
.param code=51 vth0=0.50

* the corner's supply starts the run and the bench steps it to the three levels
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vref vref_src 0 0.6
Rref vref_src vref 10k
Ven en_src 0 pwl(0 0 20n 0 22n 1.62)
xfix vdd vdrv vref en_src clk damclk_fixture
.ic v(xfix.xdut.vth)={vth0} v(xfix.xdut.vg)=0

.control
save v(clk)

* 1.8 V
alter vdd dc=1.8
alter vdrv dc=1.8
stop when time > 50u
tran 1n 120u 0 1n
meas tran ta when v(clk)=0.9 rise=1 td=39u
meas tran tb when v(clk)=0.9 rise=9 td=39u
let f_nominal = 8/(tb - ta)

* 1.62 V
alter vdd dc=1.62
alter vdrv dc=1.62
delete 2
stop when time > 82u
resume
meas tran ta when v(clk)=0.81 rise=1 td=71u
meas tran tb when v(clk)=0.81 rise=9 td=71u
let f_low = 8/(tb - ta)

* 1.98 V
alter vdd dc=1.98
alter vdrv dc=1.98
delete 3
resume
meas tran ta when v(clk)=0.99 rise=1 td=103u
meas tran tb when v(clk)=0.99 rise=9 td=103u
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
