damclk comparator: delay, reset fall, noise, supply current, pair headroom

* The ramp rises about 1.2 mV/ns at the slow, low-supply corner and 0.9 mV/ns elsewhere.
.param slope={vdd < 1.7 ? 1.2e6 : 0.9e6} vinn=0.5 vfloor=0.4 vstart=0.1 vpeak=0.8 vlow=0.067
.param tramp1=1u tpeak1={tramp1 + (vpeak - vstart)/slope} treset1=2u
.param tramp2=2.5u tpeak2={tramp2 + (vpeak - vlow)/slope} treset2=3.5u
.param tbyp=0.5u toff=4.5u

Vdd vdd 0 {vdd}
Vblock vdd vdd_cmp 0

* BIAS CURRENT
* A PMOS mirror stands in for damclk_vi_mirror, so IB rises to VDD and stops while ENI is low.
Iref pref 0 dc 0.25u ac 1n
Xpref pref pref vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
Xpout ib pref vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* INPUTS
* Source resistors are kept out of .noise, so noise_nv is the comparator alone.
Vinn inn_src 0 {vinn}
Rinn inn_src inn 10k noisy=0
Cinn inn 0 10p
Vinp inp_src 0 dc {vstart} ac 1 pwl(0 {vstart} {tramp1} {vstart} {tpeak1} {vpeak} {treset1} {vpeak} {treset1 + 3n} {vlow}
+ {tramp2} {vlow} {tpeak2} {vpeak} {treset2} {vpeak} {treset2 + 3n} {vlow})
Rinp inp_src inp 1k noisy=0
Veni eni_src 0 pwl(0 {vdd} {toff} {vdd} {toff + 1n} 0)
Reni eni_src eni 1k

* The tail filter is bypassed at first and again while ENI is low, as the phase logic does.
* The DC value keeps the filter in circuit for the operating points, noise and AC.
Vbyp byp_src 0 dc 0 pwl(0 {vdd} {tbyp} {vdd} {tbyp + 1n} 0 {toff} 0 {toff + 1n} {vdd})
Rbyp byp_src byp 1k

* COMPARATOR
xcmp vdd_cmp 0 inp inn ib eni byp byp out rdy damclk_cmp

* LOAD
* The toggle flip-flop of the phase logic, fed from the bench supply, and a short wire.
xflop out flop_d eni 0 0 vdd vdd flop_q flop_d sky130_fd_sc_hd__dfrbp_1
Cwire out 0 2f

* The model's own vdsat needs --schematic, so the pair's Vdsat is taken as 2 n UT with n = 1.5,
* which reads above the model's value at every corner.
Bvdsat vdsat 0 v=2*1.5*8.617e-5*(temper + 273.15)
Rvdsat vdsat 0 1meg noisy=0

.csparam vdd_v={vdd} vinn_v={vinn} vfloor_v={vfloor} treset1_v={treset1} treset2_v={treset2} toff_v={toff}

.control
set num_threads=1
option sparse
save v(inp) v(inn) v(out) i(vblock) v(xcmp.gain) v(xcmp.stage1) v(xcmp.tail) v(xcmp.mirror) v(vdsat)
let half = vdd_v/2

* DELAY, RESET AND SUPPLY CURRENT
tran 0.1n 5.5u 0 0.5n
meas tran cross1 when v(inp)=v(inn) rise=1
meas tran rise1 when v(out)=$&half rise=1
meas tran cross2 when v(inp)=v(inn) rise=2
meas tran rise2 when v(out)=$&half rise=2
meas tran fall1 when v(out)=$&half fall=1
meas tran fall2 when v(out)=$&half fall=2
meas tran irun avg i(vblock) from=0.5u to=$&toff_v
meas tran ioff avg i(vblock) from=5u to=5.5u
let above = half + 0.2
let below = half - 0.2
meas tran above1 when v(xcmp.gain)=$&above fall=1
meas tran below1 when v(xcmp.gain)=$&below fall=1
meas tran above2 when v(xcmp.gain)=$&above fall=2
meas tran below2 when v(xcmp.gain)=$&below fall=2
let delay1 = rise1 - cross1
let delay2 = rise2 - cross2
let fall_1 = fall1 - treset1_v
let fall_2 = fall2 - treset2_v
let delay_ns = 1e9*(delay1 gt delay2 ? delay1 : delay2)
let fall_ns = 1e9*(fall_1 gt fall_2 ? fall_1 : fall_2)
let idd_ua = 1e6*irun
let idd_off_ua = 1e6*ioff
let slope_1 = 1e-9*0.4/(below1 - above1)
let slope_2 = 1e-9*0.4/(below2 - above2)
let out_slope_v_per_ns = slope_1 lt slope_2 ? slope_1 : slope_2
echo "delay_ns = $&delay_ns"
echo "fall_ns = $&fall_ns"
echo "idd_ua = $&idd_ua"
echo "idd_off_ua = $&idd_off_ua"
echo "out_slope_v_per_ns = $&out_slope_v_per_ns"

* Every OUT edge is counted, so chatter shows as more than four.
let high = v(out) gt half
let last = length(high) - 1
let steps = abs(high[1,last] - high[0,last - 1])
let edges = mean(steps)*length(steps)
echo "out_edges = $&edges"
print delay1 delay2 fall_1 fall_2

* PAIR HEADROOM
* With the threshold at its floor and the pair balanced, both drains must sit 2 Vdsat below the tail.
alter vinn dc = $&vfloor_v
let start = vfloor_v - 0.05
let stop = vfloor_v + 0.05
dc vinp $&start $&stop 0.1m
meas dc floor_trip when v(xcmp.gain)=$&half cross=1
alter vinp dc = $&floor_trip
op
let vds_diode = v(xcmp.tail) - v(xcmp.mirror)
let vds_out = v(xcmp.tail) - v(xcmp.stage1)
let vds_min = vds_diode lt vds_out ? vds_diode : vds_out
let vds_margin_mv = 1e3*(vds_min - 2*v(vdsat))
print v(xcmp.tail) v(xcmp.mirror) v(xcmp.stage1) v(vdsat)
echo "vds_margin_mv = $&vds_margin_mv"
alter vinn dc = $&vinn_v

* TRIP POINT
* Coarse then fine DC sweeps put INP where the gain stage sits at mid-supply, so both stages are linear.
let start = vinn_v - 0.05
let stop = vinn_v + 0.05
dc vinp $&start $&stop 0.1m
meas dc trip_coarse when v(xcmp.gain)=$&half cross=1
let start = trip_coarse - 0.5m
let stop = trip_coarse + 0.5m
dc vinp $&start $&stop 1u
meas dc trip when v(xcmp.gain)=$&half cross=1
let offset_mv = 1e3*(trip - vinn_v)
echo "offset_mv = $&offset_mv"

* NOISE AT 1 MHZ
alter vinp dc = $&trip
op
print v(xcmp.stage1) v(xcmp.gain)

* The save list would leave the noise plots empty.
delete all
noise v(xcmp.stage1) vinp dec 10 1meg 10meg
setplot previous
let noise_nv = 1e9*inoise_spectrum[0]
echo "noise_nv = $&noise_nv"

* Density at the gain stage output in uV/rtHz. Divided by out_slope_v_per_ns it gives the edge jitter.
noise v(xcmp.gain) vinp dec 10 1meg 10meg
setplot previous
let out_noise_uv = 1e6*onoise_spectrum[0]
echo "out_noise_uv = $&out_noise_uv"

* TAIL FILTER
* IB carries the only other AC source, so the tail gate's roll-off is read against the bias diode.
alter @vinp[acmag] = 0
ac dec 20 10 1meg
let filter_db = vdb(xcmp.tailg) - vdb(xcmp.pbias)
meas ac tail_corner when filter_db=-3.0103 fall=1
let tail_rc_khz = 1e-3*tail_corner
echo "tail_rc_khz = $&tail_rc_khz"
.endc
.end
