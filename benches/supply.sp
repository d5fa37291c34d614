* damclk supply shift: frequency at 1.62 V and 1.98 V against 1.8 V, trim code held; each level
* is a start from EN, timed over six periods that begin two cycles after the filter bypass ends

.include ../spice/damclk_phase.spice
.include ../spice/damclk.spice
.include fixture.spice
.param code=51

* the corner's supply starts the deck and the bench sets the three levels
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vref vref_src 0 0.6
Rref vref_src vref 10k
Ven en_src 0 pwl(0 0 20n 0 22n 1.62)
xfix vdd vdrv vref en_src clk damclk_fixture

.control

* Each level runs until the filter bypass ends and then for eleven cycles more, counted at the
* mean period of the bypass. Every transient starts from EN low, so each level has its own start.
* 1.8 V
alter vdd dc=1.8
alter vdrv dc=1.8
* the first stop comes before the saves, so that delete counts it as entry 1
stop when v(xfix.xdut.byp) < 0.5
save v(clk) v(xfix.xdut.byp)
tran 1n 80u 0 1n
let t_bypass = time[length(time) - 1]
let t_from = t_bypass + (t_bypass - 20n)*2.5/16
let t_end = t_bypass + (t_bypass - 20n)*11/16
delete 1
stop when time > $&t_end
resume
delete 4
let ta = 0
let tb = 0
meas tran ta when v(clk)=0.9 rise=1 td=$&t_from
meas tran tb when v(clk)=0.9 rise=7 td=$&t_from
let f = 6/(tb - ta)
set f_nominal = "$&f"

* 1.62 V
alter vdd dc=1.62
alter vdrv dc=1.62
stop when v(xfix.xdut.byp) < 0.5
tran 1n 80u 0 1n
let t_bypass = time[length(time) - 1]
let t_from = t_bypass + (t_bypass - 20n)*2.5/16
let t_end = t_bypass + (t_bypass - 20n)*11/16
delete 5
stop when time > $&t_end
resume
delete 6
let ta = 0
let tb = 0
meas tran ta when v(clk)=0.81 rise=1 td=$&t_from
meas tran tb when v(clk)=0.81 rise=7 td=$&t_from
let f = 6/(tb - ta)
set f_low = "$&f"

* 1.98 V
alter vdd dc=1.98
alter vdrv dc=1.98
stop when v(xfix.xdut.byp) < 0.5
tran 1n 80u 0 1n
let t_bypass = time[length(time) - 1]
let t_from = t_bypass + (t_bypass - 20n)*2.5/16
let t_end = t_bypass + (t_bypass - 20n)*11/16
delete 7
stop when time > $&t_end
resume
delete 8
let ta = 0
let tb = 0
meas tran ta when v(clk)=0.99 rise=1 td=$&t_from
meas tran tb when v(clk)=0.99 rise=7 td=$&t_from
let f = 6/(tb - ta)
set f_high = "$&f"

let low_pct = 100*($f_low/$f_nominal - 1)
let high_pct = 100*($f_high/$f_nominal - 1)
echo "low_pct = $&low_pct"
echo "high_pct = $&high_pct"
if abs(low_pct) > abs(high_pct)
  echo "shift_pct = $&low_pct"
else
  echo "shift_pct = $&high_pct"
end
.endc
.end
