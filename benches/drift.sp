* damclk temperature drift at the nominal code: -20 C and 85 C against 27 C

.include ../spice/damclk_phase.spice
.include ../spice/damclk.spice
.include fixture.spice
.param code=51 vth0=0.50

Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vref vref_src 0 0.6
Rref vref_src vref 10k
Ven en_src 0 pwl(0 0 20n 0 22n {vdd})
xfix vdd vdrv vref en_src clk damclk_fixture

* each run starts from the threshold that the run before it settled to
.ic v(xfix.xdut.vth)={vth0} v(xfix.xdut.vg)=0

.control
save v(clk) v(xfix.xdut.vth)

* 27 C
tran 1n 25u 0 1n
meas tran ta when v(clk)=0.9 rise=1 td=16u
meas tran tb when v(clk)=0.9 rise=8 td=16u
let f_room = 7/(tb - ta)
let vth_end = v(xfix.xdut.vth)[length(v(xfix.xdut.vth)) - 1]
set f_room = "$&f_room"
alterparam vth0=$&vth_end

* -20 C
* reset restores the deck's temperature, so the option comes after it
reset
option temp=-20
tran 1n 25u 0 1n
meas tran ta when v(clk)=0.9 rise=1 td=16u
meas tran tb when v(clk)=0.9 rise=8 td=16u
let f_cold = 7/(tb - ta)
let cold_pct = 100*(f_cold/$f_room - 1)
echo "freq_pct = $&cold_pct"

* 85 C
reset
option temp=85
tran 1n 25u 0 1n
meas tran ta when v(clk)=0.9 rise=1 td=16u
meas tran tb when v(clk)=0.9 rise=8 td=16u
let f_hot = 7/(tb - ta)
let hot_pct = 100*(f_hot/$f_room - 1)
echo "freq_pct = $&hot_pct"
.endc
.end
