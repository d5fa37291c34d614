* damclk temperature drift at the nominal code: -20 C and 85 C against 27 C

.include ../spice/damclk_phase.spice
.include ../spice/damclk.spice
.include fixture.spice
.param code=51

Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vref vref_src 0 0.6
Rref vref_src vref 10k
Ven en_src 0 pwl(0 0 20n 0 22n {vdd})
xfix vdd vdrv vref en_src clk damclk_fixture

.control

* Each temperature is a start from EN that runs until the filter bypass ends and then for eleven
* cycles more, counted at the mean period of the bypass.
* 27 C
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
set f_room = "$&f"

* -20 C
option temp=-20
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
meas tran ta when v(clk)=0.9 rise=1 td=$&t_from
meas tran tb when v(clk)=0.9 rise=7 td=$&t_from
let f = 6/(tb - ta)
set f_cold = "$&f"
let cold_pct = 100*($f_cold/$f_room - 1)
echo "freq_pct = $&cold_pct"

* 85 C
option temp=85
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
meas tran ta when v(clk)=0.9 rise=1 td=$&t_from
meas tran tb when v(clk)=0.9 rise=7 td=$&t_from
let f = 6/(tb - ta)
set f_hot = "$&f"
let hot_pct = 100*($f_hot/$f_room - 1)
echo "freq_pct = $&hot_pct"
.endc
.end
