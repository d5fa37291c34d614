* damclk_phase: toggle, ordered switch phases, enable, filter-bypass counter and fast-filter span

.subckt damclk_phase VDD VSS EN VOK RDY CMP ENV ENVB ENI ENIB BYP BOOST FAST CLK
+ RST_A STEER_A TRACK_A BREF_A DUMP_A MUX_A
+ RST_B STEER_B TRACK_B BREF_B DUMP_B MUX_B

* ENABLE
* EN is held off until VREF is up, else an early EN can leave the loop with no comparator edge.
* ENV starts the converter and the comparator's bias, and the ramps wait for the comparator's
* RDY, because at ss cold the converter starts late and a first ramp that runs past a slewing
* comparator hands its mirror charge to the next ramp and the clock stops.
xen EN VOK VSS VSS VDD VDD ENV sky130_fd_sc_hd__and2_1
xenvb ENV VSS VSS VDD VDD ENVB sky130_fd_sc_hd__inv_1
xeni ENV RDY VSS VSS VDD VDD ENI sky130_fd_sc_hd__and2_1
xenb ENI VSS VSS VDD VDD ENIB sky130_fd_sc_hd__inv_1

* TOGGLE
* The next state comes from the end of the delay chain, not from Q_N. A second comparator edge
* before the chain has caught up (a glitch while the mux changes ramps) then leaves the state alone.
xtog CMP next ENI VSS VSS VDD VDD q qn sky130_fd_sc_hd__dfrbp_1
xnext d9 VSS VSS VDD VDD next sky130_fd_sc_hd__inv_1
xclk q VSS VSS VDD VDD CLK sky130_fd_sc_hd__buf_2

* DELAY CHAIN
xd0 q VSS VSS VDD VDD d0 sky130_fd_sc_hd__buf_1
xd1 d0 VSS VSS VDD VDD d1 sky130_fd_sc_hd__dlygate4sd3_1
xd2 d1 VSS VSS VDD VDD d2 sky130_fd_sc_hd__dlygate4sd3_1
xd3 d2 VSS VSS VDD VDD d3 sky130_fd_sc_hd__dlygate4sd3_1
xd4 d3 VSS VSS VDD VDD d4 sky130_fd_sc_hd__dlygate4sd3_1
xd5 d4 VSS VSS VDD VDD d5 sky130_fd_sc_hd__dlygate4sd3_1

* SETTLING GAP
* Cs must settle to the stopped ramp through its two short switches before the sample. It also
* follows the VREF node, which relaxes slowly after the ramp stops, because Cs feeds it about
* 0.6 uA while the ramp runs. About 140 ns at ss cold holds both under 0.1 mV. Two RC stages with
* an inversion between them give every edge one rising and one falling crossing, so both ramps
* get the same gap. The capacitors are small and the resistors long, because every stage charges
* its capacitor once a period from VDD (a 20x20 MIM would draw 1.5 uA a stage). The receivers are delay
* gates, whose small input stage draws about half the crowbar current of an inv_1 on the slow edge.
xrgap1 d5 gap1 VSS sky130_fd_pr__res_high_po_0p35 L=1000 mult=1 m=1
xcgap1 gap1 VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xgap1 gap1 VSS VSS VDD VDD gap1d sky130_fd_sc_hd__dlygate4sd3_1
xgap1n gap1d VSS VSS VDD VDD gap1n sky130_fd_sc_hd__inv_1
xrgap2 gap1n gap2 VSS sky130_fd_pr__res_high_po_0p35 L=1000 mult=1 m=1
xcgap2 gap2 VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xgap2 gap2 VSS VSS VDD VDD gap2d sky130_fd_sc_hd__dlygate4sd3_1
xd6 gap2d VSS VSS VDD VDD d6 sky130_fd_sc_hd__inv_1
xd7 d6 VSS VSS VDD VDD d7 sky130_fd_sc_hd__dlygate4sd3_1
xd8 d7 VSS VSS VDD VDD d8 sky130_fd_sc_hd__dlygate4sd3_1
xd9 d8 VSS VSS VDD VDD d9 sky130_fd_sc_hd__dlygate4sd3_1

* RAMP A PHASES
* start: reset open t2, mux t3, steer t5, Cs joins t7
* stop: mux off t0, steer off t4, gap, bottom off VREF t6, track off t7, dump t8, reset t9
* Steering breaks before it makes, because an overlap shorts the two timing capacitors through
* their switches. The charge that the mirror puts on its own drain in the gap reaches the new ramp.
* The mux joins the new ramp only after its reset has opened, so that the charge held on the
* comparator gate at the last peak goes onto the ramp and not to ground through the reset.
* The bottom plate opens first, so the sample is taken there and the track switch's channel
* charge goes to the ramp. The new ramp's Cs joins only after that, because it draws about
* 0.25 pC from VREF and would pull the stopping ramp's Cs off while it still tracks. Cs holds no
* charge when it joins, so the period does not depend on when it does.
xmuxa d0 d3 VSS VSS VDD VDD MUX_A sky130_fd_sc_hd__and2_1
xdumpa d0 d8 VSS VSS VDD VDD DUMP_A sky130_fd_sc_hd__nor2_1
xrsta d2 d9 ENI VSS VSS VDD VDD RST_A sky130_fd_sc_hd__o21ai_1
xbrefa d6 d7 VSS VSS VDD VDD BREF_A sky130_fd_sc_hd__and2_1
xtracka d7 VSS VSS VDD VDD TRACK_A sky130_fd_sc_hd__buf_1
xsteera d4 d5 VSS VSS VDD VDD STEER_A sky130_fd_sc_hd__and2_1

* RAMP B PHASES
* the same sequence on the complement of the chain
xmuxb d0 d3 VSS VSS VDD VDD MUX_B sky130_fd_sc_hd__nor2_1
xdumpb d0 d8 VSS VSS VDD VDD DUMP_B sky130_fd_sc_hd__and2_1
xrstb0 d2 d9 VSS VSS VDD VDD rstb_n sky130_fd_sc_hd__nand2_1
xrstb rstb_n ENI VSS VSS VDD VDD RST_B sky130_fd_sc_hd__nand2_1
xbrefb d6 d7 VSS VSS VDD VDD BREF_B sky130_fd_sc_hd__nor2_1
xtrackb d7 VSS VSS VDD VDD TRACK_B sky130_fd_sc_hd__inv_1
xsteerb d4 d5 VSS VSS VDD VDD STEER_B sky130_fd_sc_hd__nor2_1

* BYPASS COUNTER
* Sixteen clock periods after enable the gate filter comes in. The counter's clock stops once
* the fast-filter span ends, since nothing reads the count after that.
xcnt q done2n VSS VSS VDD VDD cnt sky130_fd_sc_hd__and2_1
xc0 cnt c0n ENI VSS VSS VDD VDD c0 c0n sky130_fd_sc_hd__dfrbp_1
xc1 c0n c1n ENI VSS VSS VDD VDD c1 c1n sky130_fd_sc_hd__dfrbp_1
xc2 c1n c2n ENI VSS VSS VDD VDD c2 c2n sky130_fd_sc_hd__dfrbp_1
xc3 c2n c3n ENI VSS VSS VDD VDD c3 c3n sky130_fd_sc_hd__dfrbp_1
xdone c3n ENI ENI VSS VSS VDD VDD done BYP sky130_fd_sc_hd__dfrbp_1

* COMPARATOR BIAS BOOST
* while the counter is held and for the first four cycles, so that the comparator's tail gate
* settles onto its own diode through the shorted filter for the rest of the bypass
xboost BYP c2n c3n VSS VSS VDD VDD BOOST sky130_fd_sc_hd__and3_1

* FAST FILTER
* For the next sixteen cycles the gate filter runs at a fifth of its resistance, so that Cf
* follows the step that the end of the vi_ota tail boost gives the gate. done2 sets at cycle 32.
xdone2 c3n done ENI VSS VSS VDD VDD done2 done2n sky130_fd_sc_hd__dfrbp_1
xfast done done2n VSS VSS VDD VDD FAST sky130_fd_sc_hd__and2_1
.ends damclk_phase
