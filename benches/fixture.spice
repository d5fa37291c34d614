* damclk in its bench: pins driven by hd buffers from their own supply, 50 fF on CLK
* the trim code is the global parameter code

.subckt damclk_fixture vdd vdrv vref en_src clk
xben en_src 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_1

* TRIM
Vt0 t0_src 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vt1 t1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 t2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt3 t3_src 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vt4 t4_src 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vt5 t5_src 0 {vdd*(floor(code/32)-2*floor(code/64))}
Vt6 t6_src 0 {vdd*(floor(code/64)-2*floor(code/128))}
xbt0 t0_src 0 0 vdrv vdrv t0 sky130_fd_sc_hd__buf_1
xbt1 t1_src 0 0 vdrv vdrv t1 sky130_fd_sc_hd__buf_1
xbt2 t2_src 0 0 vdrv vdrv t2 sky130_fd_sc_hd__buf_1
xbt3 t3_src 0 0 vdrv vdrv t3 sky130_fd_sc_hd__buf_1
xbt4 t4_src 0 0 vdrv vdrv t4 sky130_fd_sc_hd__buf_1
xbt5 t5_src 0 0 vdrv vdrv t5 sky130_fd_sc_hd__buf_1
xbt6 t6_src 0 0 vdrv vdrv t6 sky130_fd_sc_hd__buf_1

* MACRO
xdut vdd 0 vref en t0 t1 t2 t3 t4 t5 t6 clk damclk
Cclk clk 0 50f
.ends damclk_fixture

* this corner's own string at the same code (STR held at VREF) and a spare ramp charged by a
* known current give the 2RC that the period is compared with
.subckt damclk_rc_reference vdrv vref str
xbtb0 t0 0 0 vdrv vdrv tb0 sky130_fd_sc_hd__inv_1
xbtb1 t1 0 0 vdrv vdrv tb1 sky130_fd_sc_hd__inv_1
xbtb2 t2 0 0 vdrv vdrv tb2 sky130_fd_sc_hd__inv_1
xbtb3 t3 0 0 vdrv vdrv tb3 sky130_fd_sc_hd__inv_1
xbtb4 t4 0 0 vdrv vdrv tb4 sky130_fd_sc_hd__inv_1
xbtb5 t5 0 0 vdrv vdrv tb5 sky130_fd_sc_hd__inv_1
xbtb6 t6 0 0 vdrv vdrv tb6 sky130_fd_sc_hd__inv_1
Vt0 t0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vt4 t4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vt5 t5 0 {vdd*(floor(code/32)-2*floor(code/64))}
Vt6 t6 0 {vdd*(floor(code/64)-2*floor(code/128))}
xstring vdrv 0 str degp dego t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 damclk_trim_res
Rdegp degp 0 1meg
Rdego dego 0 1meg

* RAMP
Iramp vdrv ichg 4.9u
Vrst rst 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
xramp 0 ichg vref 0 cmpin rst vdrv 0 0 0 0 damclk_ramp
.ends damclk_rc_reference
