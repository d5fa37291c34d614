* damclk: 1 MHz trimmed relaxation oscillator

.subckt damclk VDD VSS VREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 CLK

* TRIM COMPLEMENTS
xtb0 TRIM0 VSS VSS VDD VDD tb0 sky130_fd_sc_hd__inv_1
xtb1 TRIM1 VSS VSS VDD VDD tb1 sky130_fd_sc_hd__inv_1
xtb2 TRIM2 VSS VSS VDD VDD tb2 sky130_fd_sc_hd__inv_1
xtb3 TRIM3 VSS VSS VDD VDD tb3 sky130_fd_sc_hd__inv_1
xtb4 TRIM4 VSS VSS VDD VDD tb4 sky130_fd_sc_hd__inv_1
xtb5 TRIM5 VSS VSS VDD VDD tb5 sky130_fd_sc_hd__inv_1
xtb6 TRIM6 VSS VSS VDD VDD tb6 sky130_fd_sc_hd__inv_1

* V-TO-I CONVERTER
xres VDD VSS str degp dego TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 damclk_trim_res
xviota VDD VSS VREF str gate ib_vi damclk_vi_ota
xmirror VDD VSS env envb byp gate str degp dego ichg ib_vi ib_cmp ib_int VREF vok fast
+ damclk_vi_mirror

* RAMPS
xrampa VSS ichg VREF vg cmpin rst_a steer_a track_a bref_a dump_a mux_a damclk_ramp
xrampb VSS ichg VREF vg cmpin rst_b steer_b track_b bref_b dump_b mux_b damclk_ramp

* THRESHOLD LOOP
xcmp VDD VSS cmpin vth ib_cmp env byp boost cmp rdy damclk_cmp
xiota VDD VSS VSS vg vo ib_int damclk_integ_ota
xinteg VDD VSS vg vo vth VREF enib byp fast damclk_integ

* PHASE LOGIC
xphase VDD VSS EN vok rdy cmp env envb eni enib byp boost fast CLK
+ rst_a steer_a track_a bref_a dump_a mux_a
+ rst_b steer_b track_b bref_b dump_b mux_b damclk_phase
.ends damclk
