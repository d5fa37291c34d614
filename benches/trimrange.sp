* damclk trim range: slowest and fastest codes against the nominal code; each code is a start
* from EN, timed over six periods that begin two cycles after the filter bypass ends

.include ../spice/damclk_phase.spice
.include ../spice/damclk.spice
.include fixture.spice
.param code=51
.csparam vdd_v={vdd}

Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vref vref_src 0 0.6
Rref vref_src vref 10k
Ven en_src 0 pwl(0 0 20n 0 22n {vdd})
xfix vdd vdrv vref en_src clk damclk_fixture

.control
let half = vdd_v/2
set half = "$&half"

* Each code runs until the filter bypass ends and then for eleven cycles more, counted at the
* mean period of the bypass. Every transient starts from EN low, so each code has its own start.
* NOMINAL CODE
alter v.xfix.vt0 dc=$&vdd_v
alter v.xfix.vt1 dc=$&vdd_v
alter v.xfix.vt2 dc=0
alter v.xfix.vt3 dc=0
alter v.xfix.vt4 dc=$&vdd_v
alter v.xfix.vt5 dc=$&vdd_v
alter v.xfix.vt6 dc=0
* the first stop comes before the saves, so that delete counts it as entry 1
stop when v(xfix.xdut.byp) < 0.5
save v(clk) v(xfix.xdut.byp)
tran 1n 90u 0 1n
let t_bypass = time[length(time) - 1]
let t_from = t_bypass + (t_bypass - 20n)*2.5/16
let t_end = t_bypass + (t_bypass - 20n)*11/16
delete 1
stop when time > $&t_end
resume
delete 4
let ta = 0
let tb = 0
meas tran ta when v(clk)=$half rise=1 td=$&t_from
meas tran tb when v(clk)=$half rise=7 td=$&t_from
let f = 6/(tb - ta)
set f_nominal = "$&f"

* SLOWEST CODE
alter v.xfix.vt0 dc=$&vdd_v
alter v.xfix.vt1 dc=$&vdd_v
alter v.xfix.vt2 dc=$&vdd_v
alter v.xfix.vt3 dc=$&vdd_v
alter v.xfix.vt4 dc=$&vdd_v
alter v.xfix.vt5 dc=$&vdd_v
alter v.xfix.vt6 dc=$&vdd_v
stop when v(xfix.xdut.byp) < 0.5
tran 1n 90u 0 1n
let t_bypass = time[length(time) - 1]
let t_from = t_bypass + (t_bypass - 20n)*2.5/16
let t_end = t_bypass + (t_bypass - 20n)*11/16
delete 5
stop when time > $&t_end
resume
delete 6
let ta = 0
let tb = 0
meas tran ta when v(clk)=$half rise=1 td=$&t_from
meas tran tb when v(clk)=$half rise=7 td=$&t_from
let f = 6/(tb - ta)
set f_slow = "$&f"

* FASTEST CODE
alter v.xfix.vt0 dc=0
alter v.xfix.vt1 dc=0
alter v.xfix.vt2 dc=0
alter v.xfix.vt3 dc=0
alter v.xfix.vt4 dc=0
alter v.xfix.vt5 dc=0
alter v.xfix.vt6 dc=0
stop when v(xfix.xdut.byp) < 0.5
tran 1n 90u 0 1n
let t_bypass = time[length(time) - 1]
let t_from = t_bypass + (t_bypass - 20n)*2.5/16
let t_end = t_bypass + (t_bypass - 20n)*11/16
delete 7
stop when time > $&t_end
resume
delete 8
let ta = 0
let tb = 0
meas tran ta when v(clk)=$half rise=1 td=$&t_from
meas tran tb when v(clk)=$half rise=7 td=$&t_from
let f = 6/(tb - ta)
set f_fast = "$&f"

let down_pct = 100*(1 - $f_slow/$f_nominal)
let up_pct = 100*($f_fast/$f_nominal - 1)
let f_nominal_mhz = $f_nominal/1e6
echo "f_nominal_mhz = $&f_nominal_mhz"
echo "down_pct = $&down_pct"
echo "up_pct = $&up_pct"
.endc
.end
