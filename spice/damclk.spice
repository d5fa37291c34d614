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

* WIRE LOADS
* Estimated routing between the blocks, before the top cell is drawn: about 150 um of metal 2
* from a block to its neighbour (20 fF at some 0.14 fF/um with fringe) and about 250 um for a
* net that reaches both ramps or most blocks (35 fF).
Cw_str str VSS 20f
Cw_degp degp VSS 20f
Cw_dego dego VSS 20f
Cw_gate gate VSS 20f
Cw_ib_vi ib_vi VSS 20f
Cw_ib_cmp ib_cmp VSS 20f
Cw_ib_int ib_int VSS 20f
Cw_vok vok VSS 20f
Cw_ichg ichg VSS 35f
Cw_vg vg VSS 35f
Cw_cmpin cmpin VSS 35f
Cw_vth vth VSS 20f
Cw_vo vo VSS 20f
Cw_cmp cmp VSS 20f
Cw_rdy rdy VSS 20f
Cw_env env VSS 35f
Cw_envb envb VSS 35f
Cw_eni eni VSS 35f
Cw_enib enib VSS 35f
Cw_byp byp VSS 35f
Cw_boost boost VSS 20f
Cw_fast fast VSS 35f
Cw_rst_a rst_a VSS 35f
Cw_steer_a steer_a VSS 35f
Cw_track_a track_a VSS 35f
Cw_bref_a bref_a VSS 35f
Cw_dump_a dump_a VSS 35f
Cw_mux_a mux_a VSS 35f
Cw_rst_b rst_b VSS 35f
Cw_steer_b steer_b VSS 35f
Cw_track_b track_b VSS 35f
Cw_bref_b bref_b VSS 35f
Cw_dump_b dump_b VSS 35f
Cw_mux_b mux_b VSS 35f
Cw_tb0 tb0 VSS 20f
Cw_tb1 tb1 VSS 20f
Cw_tb2 tb2 VSS 20f
Cw_tb3 tb3 VSS 20f
Cw_tb4 tb4 VSS 20f
Cw_tb5 tb5 VSS 20f
Cw_tb6 tb6 VSS 20f
Cw_clk CLK VSS 20f
.ends damclk
