* damclk trim range: slowest and fastest codes against the nominal code

.include ../spice/damclk_phase.spice
.include ../spice/damclk.spice
.include fixture.spice
.include warm.spice
.param code=51 vth0=0.55

Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vref vref_src 0 0.6
Rref vref_src vref 10k
Ven en_src 0 {vdd}
xfix vdd vdrv vref en_src clk damclk_fixture

.control
save v(clk) v(xfix.xdut.vth)

* NOMINAL CODE
tran 1n 30u 0 10n
meas tran ta when v(clk)=0.9 rise=1 td=20u
meas tran tb when v(clk)=0.9 rise=9 td=20u
let f_nominal = 8/(tb - ta)
let vth_end = v(xfix.xdut.vth)[length(v(xfix.xdut.vth)) - 1]
alterparam vth0=$&vth_end

* SLOWEST CODE
alterparam code=127
reset
tran 1n 30u 0 10n
meas tran ta when v(clk)=0.9 rise=1 td=18u
meas tran tb when v(clk)=0.9 rise=9 td=18u
let f_slow = 8/(tb - ta)

* FASTEST CODE
alterparam code=0
reset
tran 1n 30u 0 10n
meas tran ta when v(clk)=0.9 rise=1 td=18u
meas tran tb when v(clk)=0.9 rise=9 td=18u
let f_fast = 8/(tb - ta)

let down_pct = 100*(1 - f_slow/f_nominal)
let up_pct = 100*(f_fast/f_nominal - 1)
let f_nominal_mhz = f_nominal/1e6
echo "f_nominal_mhz = $&f_nominal_mhz"
echo "down_pct = $&down_pct"
echo "up_pct = $&up_pct"
.endc
.end
