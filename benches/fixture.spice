* damclk in its bench: EN driven by an hd buffer from its own supply, 50 fF on CLK
* The trim code is the global parameter code. Its bits are static, so they come from sources
* that follow the pins' supply, which keeps 28 idle transistors out of every step of a start.

.subckt damclk_fixture vdd vdrv vref en_src clk
xben en_src 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_1

* TRIM
Et0 t0 0 vdrv 0 {floor(code/1)-2*floor(code/2)}
Et1 t1 0 vdrv 0 {floor(code/2)-2*floor(code/4)}
Et2 t2 0 vdrv 0 {floor(code/4)-2*floor(code/8)}
Et3 t3 0 vdrv 0 {floor(code/8)-2*floor(code/16)}
Et4 t4 0 vdrv 0 {floor(code/16)-2*floor(code/32)}
Et5 t5 0 vdrv 0 {floor(code/32)-2*floor(code/64)}
Et6 t6 0 vdrv 0 {floor(code/64)-2*floor(code/128)}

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
Et0 t0 0 vdrv 0 {floor(code/1)-2*floor(code/2)}
Et1 t1 0 vdrv 0 {floor(code/2)-2*floor(code/4)}
Et2 t2 0 vdrv 0 {floor(code/4)-2*floor(code/8)}
Et3 t3 0 vdrv 0 {floor(code/8)-2*floor(code/16)}
Et4 t4 0 vdrv 0 {floor(code/16)-2*floor(code/32)}
Et5 t5 0 vdrv 0 {floor(code/32)-2*floor(code/64)}
Et6 t6 0 vdrv 0 {floor(code/64)-2*floor(code/128)}
xstring vdrv 0 str degp dego t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 damclk_trim_res
Rdegp degp 0 1meg
Rdego dego 0 1meg

* RAMP
Iramp vdrv ichg 4.9u
Vrst rst 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
xramp 0 ichg vref 0 cmpin rst vdrv 0 0 0 0 damclk_ramp
.ends damclk_rc_reference
