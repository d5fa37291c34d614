damclk ramp pair and phase logic: Cs settling against the stopped ramp at the bottom-plate sample

.include ../spice/damclk_phase.spice
.param ichg=4.9u vtrip=0.6

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vref vref_src 0 0.6
Rref vref_src vref 10k
Ven en_src 0 pwl(0 0 20n 0 22n {vdd})
Ren en_src en 1k
Vok vok_src 0 {vdd}
Rok vok_src vok 1k

* CHARGING CURRENT
* A plain pfet_01v8 mirror stands in for damclk_vi_mirror, so ICHG rises towards VDD while
* neither steering switch is closed, as the cascoded mirror's drain does.
Iset pset 0 {ichg}
Xpset pset pset vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
Xpout ichg pset vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

* COMPARATOR
* Behavioural: a steep tanh at the trip level, buffered by an hd cell for a real edge.
Bcmp cmp_raw 0 V = {vdd}*0.5*(1 + tanh((v(cmpin) - {vtrip})/2m))
xcmpbuf cmp_raw 0 0 vdd vdd cmp sky130_fd_sc_hd__buf_1

* DEVICE UNDER TEST
xrampa 0 ichg vref vg cmpin rst_a steer_a track_a bref_a dump_a mux_a damclk_ramp
xrampb 0 ichg vref vg cmpin rst_b steer_b track_b bref_b dump_b mux_b damclk_ramp
xphase vdd 0 en vok vdd cmp env envb eni enib byp boost fast clk
+ rst_a steer_a track_a bref_a dump_a mux_a
+ rst_b steer_b track_b bref_b dump_b mux_b damclk_phase

* LOADS
* VREF carries the vi_ota's 45x45 decoupling MIM. VG is the integrator's virtual ground near
* 0 V, held here by a source. CMPIN carries the comparator's input pair.
XCdec vref 0 sky130_fd_pr__cap_mim_m3_1 W=45 L=45 MF=1
Vvg vg_src 0 0
Rvg vg_src vg 1k
Ccmp cmpin 0 140f
Cclk clk 0 50f

.csparam vdd_v={vdd}

.control
set num_threads=1
option reltol=1e-5
save v(vref) v(steer_a) v(steer_b) v(bref_a) v(bref_b)
+ v(xrampa.ramp) v(xrampa.cstop) v(xrampa.csbot) v(xrampb.ramp) v(xrampb.cstop) v(xrampb.csbot)
tran 0.1n 4u 0 0.2n

* SAMPLE ERROR
* The error is the ramp against VREF less the voltage across Cs, so it holds the drop across
* both switches and not the VREF node's own excursion. The sample instant is the stopping
* ramp's BREF gate falling through 90% of VDD, before the switch opens, so the channel charge
* of the opening switch is left out.
let err_a = (v(xrampa.ramp) - v(vref)) - (v(xrampa.cstop) - v(xrampa.csbot))
let err_b = (v(xrampb.ramp) - v(vref)) - (v(xrampb.cstop) - v(xrampb.csbot))
let vopen = 0.9*vdd_v
let vmid = 0.5*vdd_v

* Ramp B stops first. Three stops of each ramp are read.
meas tran tsb1 when v(bref_b)=$&vopen fall=1
meas tran tsb2 when v(bref_b)=$&vopen fall=2
meas tran tsb3 when v(bref_b)=$&vopen fall=3
meas tran tsa1 when v(bref_a)=$&vopen fall=1
meas tran tsa2 when v(bref_a)=$&vopen fall=2
meas tran tsa3 when v(bref_a)=$&vopen fall=3
meas tran eb1 find err_b at=tsb1
meas tran eb2 find err_b at=tsb2
meas tran eb3 find err_b at=tsb3
meas tran ea1 find err_a at=tsa1
meas tran ea2 find err_a at=tsa2
meas tran ea3 find err_a at=tsa3
let errs = abs(vector(6))
let errs[0] = abs(eb1)
let errs[1] = abs(eb2)
let errs[2] = abs(eb3)
let errs[3] = abs(ea1)
let errs[4] = abs(ea2)
let errs[5] = abs(ea3)
let track_lag_mv = 1e3*vecmax(errs)

* GAP AND TIME CONSTANT
* The gap runs from the steering gate at mid-supply to the sample instant, and the shorter of the
* two ramps' gaps is printed. The time constant is the lag while the ramp rises, divided by its slope.
meas tran tstopb when v(steer_b)=$&vmid fall=2
meas tran tstopa when v(steer_a)=$&vmid fall=2
let gapb = tsb2 - tstopb
let gapa = tsa2 - tstopa
let gap_ns = 1e9*(gapa lt gapb ? gapa : gapb)
meas tran tlo when v(xrampa.ramp)=0.3 rise=2
meas tran thi when v(xrampa.ramp)=0.5 rise=2
meas tran lag find err_a at=thi
let slope = 0.2/(thi - tlo)
let tau_ns = 1e9*lag/slope

* VREF NODE AT THE SAMPLE
meas tran vrefb find v(vref) at=tsb2
meas tran vrefa find v(vref) at=tsa2
let devb = abs(vrefb - 0.6)
let deva = abs(vrefa - 0.6)
let vref_dev_mv = 1e3*(deva gt devb ? deva : devb)

echo "track_lag_mv = $&track_lag_mv"
echo "gap_ns = $&gap_ns"
echo "tau_ns = $&tau_ns"
echo "vref_dev_mv = $&vref_dev_mv"
.endc
.end
