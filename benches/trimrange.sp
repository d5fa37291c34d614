* damclk trim range: slowest and fastest codes against the nominal code, in one run with the
* code changed on the fly; each code is timed over five periods, from 8 us after its change

.include ../spice/damclk_phase.spice
.include ../spice/damclk.spice
.include fixture.spice
.param code=51 vth0=0.50
.csparam vdd_v={vdd}

Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vref vref_src 0 0.6
Rref vref_src vref 10k
Ven en_src 0 pwl(0 0 20n 0 22n {vdd})
xfix vdd vdrv vref en_src clk damclk_fixture
.ic v(xfix.xdut.vth)={vth0} v(xfix.xdut.vg)=0

.control
save v(clk)
let half = vdd_v/2

* NOMINAL CODE
stop when time > 20u
tran 1n 56u 0 1n
meas tran ta when v(clk)=$&half rise=1 td=12u
meas tran tb when v(clk)=$&half rise=6 td=12u
let f_nominal = 5/(tb - ta)

* SLOWEST CODE
foreach bit 0 1 2 3 4 5 6
  alter v.xfix.vt$bit dc=$&vdd_v
end
delete 2
stop when time > 40u
resume
meas tran ta when v(clk)=$&half rise=1 td=30u
meas tran tb when v(clk)=$&half rise=6 td=30u
let f_slow = 5/(tb - ta)

* FASTEST CODE
foreach bit 0 1 2 3 4 5 6
  alter v.xfix.vt$bit dc=0
end
delete 3
resume
meas tran ta when v(clk)=$&half rise=1 td=48u
meas tran tb when v(clk)=$&half rise=6 td=48u
let f_fast = 5/(tb - ta)

let down_pct = 100*(1 - f_slow/f_nominal)
let up_pct = 100*(f_fast/f_nominal - 1)
let f_nominal_mhz = f_nominal/1e6
echo "f_nominal_mhz = $&f_nominal_mhz"
echo "down_pct = $&down_pct"
echo "up_pct = $&up_pct"
.endc
.end
