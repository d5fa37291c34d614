* damclk temperature drift at the nominal code: -20 C and 85 C against 27 C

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

* 27 C
tran 1n 40u 0 10n
meas tran ta when v(clk)=0.9 rise=1 td=30u
meas tran tb when v(clk)=0.9 rise=9 td=30u
let f_room = 8/(tb - ta)
let vth_end = v(xfix.xdut.vth)[length(v(xfix.xdut.vth)) - 1]
alterparam vth0=$&vth_end

* -20 C
* reset restores the deck's temperature, so the option comes after it
reset
option temp=-20
tran 1n 30u 0 10n
meas tran ta when v(clk)=0.9 rise=1 td=20u
meas tran tb when v(clk)=0.9 rise=9 td=20u
let f_cold = 8/(tb - ta)

* 85 C
reset
option temp=85
tran 1n 30u 0 10n
meas tran ta when v(clk)=0.9 rise=1 td=20u
meas tran tb when v(clk)=0.9 rise=9 td=20u
let f_hot = 8/(tb - ta)

let cold_pct = 100*(f_cold/f_room - 1)
let hot_pct = 100*(f_hot/f_room - 1)
echo "freq_pct = $&cold_pct"
echo "freq_pct = $&hot_pct"
.endc
.end
